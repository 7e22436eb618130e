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

Every figure below comes from one run of `.ci/run` on a clean clone of commit d28e114 with the locked limits beside it and an empty HOME (2026-12-23, 33 minutes on eight cores, 197.0 CPU-minutes by bash's `times`, lock check passed). Its verdicts are SIGNOFF OPEN for `signoff/rubtsense.toml` and for the three drawn cells' configurations, with every open item in `signoff/pending`. ptat_ring, comp_bias and comp_ring are simulated from their Magic extraction and the regulator from its schematic, so signoff labels every row "schematic": a row counts as drawn only when every cell of its bench is. The conversion control is RTL through d_cosim, and the logic's current comes from its synthesised netlist as kit transistors. No figure comes from a model. Corners are tt (3.3 V, 27 °C), slow (ss, 3.0 V, -40 °C) and fast (ff, 3.6 V, 120 °C).

| Row | Limit | Bench | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Residual after two-point trim, -40 to 120 °C | ±2.0 °C | trim | 0.94 | 1.39 | 1.65 | extracted oscillators | met |
| Shift from VDDA 3.0 to 3.6 V at -40 and 120 °C | ≤ 1.0 °C | supply | 0.066 | 0.070 | 0.048 | extracted oscillators | met |
| Rejection of VDDA at 1 MHz | ≥ 20 dB | regulator_ac | 37.3 | 37.9 | 36.8 | schematic | met |
| Loop phase margin | ≥ 45° | regulator_ac | 82.0 | 83.6 | 80.2 | schematic | met |
| Step of 100 mV on VDDA in an n = 16 conversion | ≤ 1.0 °C | conversion | 0.14 | 0.17 | 0.14 | extracted oscillators | met |
| Active supply current, mean over the counting window | ≤ 200 uA | conversion | 170.3 | | | extracted oscillators, synthesised logic | met, typical corner only |
| n = 16 conversion, code against unquantized ratio | ≤ 2 LSB | conversion | 0.21 (code 109, ratio 109.21) | 0.31 (78, 78.31) | 0.16 (155, 155.16) | extracted oscillators | met |
| Highest VREG from START to DONE | ≤ 1.32 V | conversion | 1.2015 | 1.2013 | 1.2483 | extracted oscillators | met |
| VREG at the end of the settle count against the loop's own VREG | ≤ 1 mV | conversion | 0.194 | 0.122 | 0.015 | extracted oscillators | met |
| PTAT period at -40, 27 and 120 °C | 10 to 40 ns | rings | 18.7 to 27.0 | 21.5 to 31.0 | 16.3 to 23.6 | extracted oscillators | met |
| PTAT over compensation period at 27 °C | ≥ 3 | rings | 6.83 | 5.73 | 8.12 | extracted oscillators | met |
| Shift from VDDD 1.08 to 1.32 V at 27 °C (own row) | ≤ 0.3 °C | supply | 0.054 | 0.024 | 0.127 | extracted oscillators | met |
| Smallest compensation period, -40 to 120 °C (own row) | ≥ 2.0 ns | trim | 3.22 | 4.38 | 2.35 | extracted oscillators | met |
| Whole-circuit ratio against a free-running run at the window's VREG (own row) | ≤ 0.3 °C | conversion | 0.027 | 0.002 | 0.001 | extracted oscillators | met |
| Residual at tt (stretch) | ±1.0 °C | trim | 0.94 | | | extracted oscillators | met |
| Residual, 20 mismatch samples at tt (stretch) | 3σ ≤ 2.0 °C | trim | 1.22 | | | extracted oscillators | met |
| ptat_ring, comp_bias and comp_ring in their own configurations | DRC, LVS, row | drc, lvs, rings | | | | extracted | DRC 0 and LVS match; rows pending (tool) |
| Resolution at n = 1024, 27 °C | ≤ 0.1 °C | model | | | | | not built |
| Model against transistors at -40, 27 and 120 °C | ≤ 0.5 °C | model | | | | | not built |
| Logic bench, reset test, routing and slack | | logic, reset, flow | | | | | not built |

The supply current at tt is 117.8 uA from VDDA and the ring buffers on VDDD over the quiet conversion's window, and 52.5 uA for the logic. By block at tt: the regulator, the two rings and the network draw 110.7 uA from VDDA in the free-running rings run of the same CI (the compensation ring drew about 52 uA and the network 7.6 uA in a run of the ten-stage schematic from a stiff 1.2 V source, `doc/comp_bias.rst`), and the logic's own run splits into 6.8 uA for the CLK domain, 8.1 uA for PTAT_CLK, 23.1 uA for COMP_CLK and 14.5 uA for the ripple stages (`doc/logic.rst`). The logic's run is made at tt only, where the specification sets the limit.

Other figures of the same run (tt, slow, fast): T_comp's coefficient at 27 °C is 162, 202 and 247 ppm/K (trim), d ln R / d VREG at 27 °C is 0.80, 0.94 and 0.68 per volt (rings), and the regulator's line error from 3.0 to 3.6 V is 0.031, 0.037 and 0.049 mV on the loop's own VREG (supply). The planted regulator fault (M2 of the OTA pair at minimum length) was caught in the same run: supply_shift read 4.19 to 5.53 °C over the corners.

The drawn cells' areas are 1241.6 µm² (ptat_ring, 77.6 by 16.0 µm), 108.0 µm² (comp_bias, 14.6 by 7.4 µm) and 2214 µm² (comp_ring, 54.0 by 41.0 µm), 3564 µm² for the drawn core. Their own configurations run the rings bench with all three cells extracted and the regulator from its schematic, and give the same figures as the table. signoff judges those rows on a drawn circuit only when the regulator is drawn too, so they stand in `signoff/pending` with a reason that starts with 'tool:'.

The free-running runs hold the compensation ring's bias lines at their operating-point level through the ring's start, so they measure the settled periods that a conversion sees after its settle count, and the whole-circuit ratio now agrees with them within 0.03 °C (`doc/benches.rst`). CI took 33 minutes against the 30 aimed at, and 197.0 of the 200 CPU-minutes allowed. The longest run is the fast corner's conversion bench (24 minutes while the other benches share the cores), and the planted regulator fault adds about 4 minutes after it.

## Status

The whole circuit is built as transistors: the regulator from its xschem schematic, and ptat_ring, comp_bias and comp_ring drawn in Magic and simulated from their extraction (`doc/layout.rst`). The conversion control is RTL in the whole-circuit runs (d_cosim), and its supply current comes from the control synthesised by Yosys onto sg13g2_stdcell, run as kit transistors over the counting window. `signoff/pending` lists every row that is not met and every part that is not built (the real-number model, the logic bench, reset test and flow, the planted model and logic faults, the one-point trim), each with its reason. CI prints that list at the end of every run.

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
