# rubtsense

rubtsense is an on-die temperature sensor IP for a CMOS image sensor on IHP SG13G2. It converts die temperature into the ratio of two oscillator periods: a PTAT ring whose period rises with temperature, and a curvature-compensation oscillator whose period follows the PTAT period divided by absolute temperature. The logic holds the PTAT ring for n periods (n = 16 or 1024) and counts the compensation oscillator during that pulse, so the code is n times the ratio. A two-point trim at -40 and 80 °C maps the ratio to degrees over -40 to 120 °C.

Both oscillators and the compensation network run from VREG, a local 1.2 V rail made by a low-dropout regulator from the shared 3.0 to 3.6 V analog rail VDDA. The conversion control runs on VDDD from sg13g2_stdcell.

```
VDDA, VREF ──► regulator ──VREG──┬──► ptat_ring ─────────────── PTAT_CLK ─┐
                  ▲              ├──► comp_bias ─BIASP,BIASN─► comp_ring ─ COMP_CLK ─┤
                  │ REG_EN       │                  ▲ COMP_RUN                        │
                  │              │     ▲ PTAT_RUN   │                                 ▼
CLK, RST_N, START, NSEL ──► rubtsense_ctrl (VDDD, sg13g2_stdcell) ──► DONE, ERR, CODE[15:0]
```

## Results

RESULTS_RUN

| Row | Limit | Bench | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|---|
RESULTS_TABLE

RESULTS_NOTES

## Status

The whole circuit is built as transistors: the regulator from its xschem schematic, and ptat_ring, comp_bias and comp_ring drawn in Magic and simulated from their extraction (`doc/layout.rst`). The conversion control is RTL in the whole-circuit runs (d_cosim), and its supply current comes from the control synthesised by Yosys onto sg13g2_stdcell, run as kit transistors over the counting window. `signoff/pending` lists every row that is not met and every part that is not built (the real-number model, the logic bench, reset test and flow, the planted circuit and logic faults, the one-point trim), each with its reason. CI prints that list at the end of every run.

## Set-up

The project needs these tools on PATH: ngspice 45 (with its `vlnggen` script), xschem, Magic, KLayout, Yosys, Verilator, Icarus Verilog, GNU make, Python 3.11, and `signoff`, the sign-off command that judges every row of the specification. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. The IHP SG13G2 PDK must be installed under `$PDK_ROOT`.

The commands:

- `make` netlists the xschem cells, draws the Magic layouts (`make layout`), synthesises the control (`make logic`), builds the Verilator model for d_cosim and a Python virtual environment under `build/`, and runs the conversion bench at the typical corner.
- `make check` is the test command: pytest, then `signoff run` on every configuration in `signoff/`, then the pending list. `.ci/run` calls it, works with an empty HOME, and prints its own CPU time at the end.
- `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges beyond the three corners, outside CI (`doc/crossings.rst`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: regulator, ptat_ring, comp_bias, comp_ring |
| `layout/` | Magic scripts that draw ptat_ring, comp_bias and comp_ring |
| `spice/` | hand-written levels above them: comp_osc, rubtsense_analog and rubtsense |
| `rtl/` | conversion control and its d_cosim wrapper |
| `flow/` | Yosys script and cell map of the synthesised control |
| `benches/` | ngspice decks: the free-running rings, the regulator's AC loop and the conversion |
| `rubtsense/` | measurement code, the free-running search and the command benches (Python) |
| `tests/` | pytest tests, the RTL testbench, planted faults, and cases written by the project in `tests/cases/` |
| `signoff/` | the locked limits, the project's configurations and the pending list |
| `crossings/` | the configuration of the crossings run outside CI |
| `doc/` | design notes: regulator, oscillators and network, layouts, logic, benches, crossings, design review, failures |
