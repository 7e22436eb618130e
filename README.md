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

RESULTS_TABLE

## Status

This is the first cut of the whole circuit: every analog block as schematic transistors, the conversion control in RTL, and a bench for each transistor row of the specification. Nothing is drawn yet. `signoff/pending` lists every row that is not met and every part that is not built (the real-number model, the logic bench, reset test and flow, the layouts and the extracted runs, the planted faults), each with its reason. CI prints that list at the end of every run.

## Set-up

The project needs these tools on PATH: ngspice 45 (with its `vlnggen` script), xschem, Verilator, Icarus Verilog, GNU make, Python 3.11, and `signoff`, the sign-off command that judges every row of the specification. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. The IHP SG13G2 PDK must be installed under `$PDK_ROOT`.

Two commands do the set-up and the checks:

- `make` netlists the xschem cells, builds the Verilator model for d_cosim and a Python virtual environment under `build/`, and runs one n = 16 conversion at the typical corner and 27 °C, printing CODE, the unquantized ratio and the run folder.
- `make check` is the test command: pytest, then `signoff run` on every configuration in `signoff/`, then the pending list. `.ci/run` calls it and also works with an empty HOME.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: regulator, ptat_ring, comp_bias, comp_ring |
| `spice/` | hand-written levels above them: comp_osc, rubtsense_analog, rubtsense, and the logic's clocked load |
| `rtl/` | conversion control and its d_cosim wrapper |
| `benches/` | ngspice decks of the deck benches |
| `rubtsense/` | measurement code and the command benches (Python) |
| `tests/` | pytest tests, the RTL testbench, and cases written by the project in `tests/cases/` |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `doc/` | design notes: regulator, oscillators and network, logic, benches, design review, failures |
