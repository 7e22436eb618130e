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

Every figure below comes from one run of `.ci/run` on a clean clone of commit f96a62c with the locked limits beside it and an empty HOME (2026-12-23, 39 minutes on eight cores, 203.4 CPU-minutes by bash's `times`, lock check passed). Its verdicts are SIGNOFF PASS for `signoff/rubtsense.toml` and SIGNOFF OPEN for the three drawn cells' configurations, whose only open items are the 'tool:' rows of `signoff/pending`. ptat_ring, comp_bias and comp_ring are simulated from their Magic extraction and the regulator from its schematic, so signoff labels every transistor row "schematic": a row counts as drawn only when every cell of its bench is. The conversion control is RTL through d_cosim in the whole-circuit runs, and its current comes from the routed netlist as kit transistors. Resolution and agreement come from the real-number model. Corners are tt (3.3 V, 27 °C), slow (ss, 3.0 V, -40 °C) and fast (ff, 3.6 V, 120 °C).

| Row | Limit | Bench | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|---|
| Residual after two-point trim, -40 to 120 °C | ±2.0 °C | trim | 0.99 | 1.31 | 1.63 | extracted oscillators | met |
| Shift from VDDA 3.0 to 3.6 V at -40 and 120 °C | ≤ 1.0 °C | supply | 0.074 | 0.052 | 0.018 | extracted oscillators | met |
| Rejection of VDDA at 1 MHz | ≥ 20 dB | regulator_ac | 37.3 | 37.9 | 36.8 | schematic | met |
| Loop phase margin | ≥ 45° | regulator_ac | 82.0 | 83.6 | 80.2 | schematic | met |
| Step of 100 mV on VDDA in an n = 16 conversion | ≤ 1.0 °C | conversion | 0.14 | 0.17 | 0.14 | extracted oscillators | met |
| Resolution at n = 1024, 27 °C | ≤ 0.1 °C | model | 0.065 | 0.076 | 0.056 | model | met |
| Active supply current, mean over the counting window | ≤ 200 uA | conversion | 173.3 | | | extracted oscillators, routed logic | met, typical corner only |
| Model against transistors, n = 16 ratio at -40, 27 and 120 °C | ≤ 0.5 °C | model | 0.12 | 0.30 | 0.069 | model against extracted oscillators | met |
| PTAT period at -40, 27 and 120 °C | 10 to 40 ns | rings | 18.7 to 27.0 | 21.5 to 31.0 | 16.3 to 23.6 | extracted oscillators | met |
| PTAT over compensation period at 27 °C | ≥ 3 | rings | 6.83 | 5.73 | 8.12 | extracted oscillators | met |
| n = 16 code against unquantized ratio, typical corner | ≤ 2 LSB | conversion | 0.21 (code 109, ratio 109.21) | | | extracted oscillators | met |
| n = 16 code against unquantized ratio, every corner | ≤ 2 LSB | conversion | 0.21 | 0.31 (78, 78.31) | 0.16 (155, 155.16) | extracted oscillators | met |
| VREG at the end of the settle count against the loop's own VREG | ≤ 1 mV | conversion | 0.168 | 0.300 | 0.181 | extracted oscillators | met |
| Highest VREG from START to DONE | ≤ 1.32 V | conversion | 1.2015 | 1.2013 | 1.2483 | extracted oscillators | met |
| Failed checks of the logic testbench (955 checks) | 0 | logic | 0 | | | RTL with the model | met |
| Outputs unknown after reset, RTL and synthesised netlist | 0 | reset | 0 | | | Icarus | met |
| Violations after detailed routing | 0 | flow | 0 | | | routed control | met |
| Worst setup or hold slack, 5 % derate | ≥ 0 ns | flow | | 0.277 (hold; setup 0.529) | 0.117 (hold; setup 0.801) | routed control, kit Liberty | met |
| Residual at tt (stretch) | ±1.0 °C | trim | 0.99 | | | extracted oscillators | met |
| Residual, 20 mismatch samples at tt (stretch) | 3σ ≤ 2.0 °C | trim | 1.25 (mean ± 3σ from 0.63 to 1.25) | | | extracted oscillators | met |
| Shift from VDDD 1.08 to 1.32 V at 27 °C (own row) | ≤ 0.3 °C | supply | 0.098 | 0.010 | 0.092 | extracted oscillators | met |
| Whole-circuit ratio against a free-running run at the window's VREG (own row) | ≤ 0.3 °C | conversion | 0.079 | 0.0001 | 0.041 | extracted oscillators | met |
| Smallest compensation period, -40 to 120 °C (own row) | ≥ 2.0 ns | trim | 3.22 | 4.38 | 2.35 | extracted oscillators | met |
| ptat_ring, comp_bias and comp_ring in their own configurations | DRC, LVS, rows | drc, lvs, rings | | | | extracted | DRC 0 and LVS match; rows pending (tool) |

The flow's slack is timed at the kit's slow and fast Liberty corners, which signoff files under tt. The supply current at tt is 117.8 uA for the regulator, rings, network and their buffers over the quiet conversion's window, and 55.5 uA for the routed control in its own transistor run over the same window. In the free-running rings run the regulator, both rings and the network draw 110.8 uA from VDDA at tt and 27 °C. `doc/datasheet.rst` gives the same figures with their minimum, typical and maximum, the supply current by block, the model's laws and the plots, all generated by `make datasheet` from this run.

Other figures of the same run (tt, slow, fast): T_comp's coefficient at 27 °C is 170, 209 and 248 ppm/K (trim), d ln R / d VREG at 40 °C is 0.78, 0.90 and 0.67 per volt and the regulator's settling time constant 0.37, 0.52 and 0.26 µs (model), and the regulator's line error from 3.0 to 3.6 V is 0.042, 0.009 and 0.113 mV on the loop's own VREG (supply).

The four planted faults were caught in the same run. In `signoff/rubtsense.toml`: M2 of the OTA's input pair left at the minimum length of 0.45 µm (`tests/faults/regulator_short_input.patch`) read a supply shift of 4.16, 5.61 and 4.81 °C; the compensation ring's node capacitors drawn at 2.3 µm a side (`comp_ring_node_caps.patch`) moved the model's resolution to 0.079, 0.112 and 0.093 °C, over the limit at slow; and the gate length read from the synchronised NSEL instead of the n latched at START (`nsel_live_gate.patch`) gave 9 failed checks of the logic testbench. In `signoff/ptat_ring.toml` a missing Via1 at the PTAT ring's NAND input (`ptat_ring_missing_via.patch`) failed LVS.

The drawn cells' areas in that run were 1241.6 µm² (ptat_ring, 77.6 by 16.0 µm), 108.0 µm² (comp_bias, 14.6 by 7.4 µm) and 2214 µm² (comp_ring, 54.0 by 41.0 µm), 3564 µm² for the drawn core. The routed control's cells take 4728 µm² at 39 % utilisation (flow log). The regulator has since been drawn too (18520 µm², 88.3 by 209.3 µm) and comp_bias redrawn common-centroid (155.4 µm², 21.0 by 7.4 µm), so every leaf is simulated from its extraction. The four drawn cells' own configurations then pass with their rows judged on the drawn circuit (`doc/layout.rst`). The table above and the rest of this section are from the CI run before that change.

CI took 39 minutes against the 30 aimed at, and 203.4 CPU-minutes against the 200 that a 2-core machine allows, so both stand unmet in `signoff/pending`. A second run of `.ci/run` on a clean clone of 4ecc84d gave the same figures and verdicts in 39.5 minutes and 207.5 CPU-minutes. The longest run is the fast corner's conversion bench, whose quiet and stepped conversions take about 20 minutes each on a core of their own, and the planted faults run after the spec group. Runs of CI that started the three conversions at once took 28.5 and 29.2 minutes but 211.0 and 213.5 CPU-minutes (`doc/benches.rst`, `doc/failures.rst`).

## Status

The whole IP is built. The regulator, ptat_ring, comp_bias and comp_ring are xschem schematics drawn in Magic and simulated from their extraction (`doc/layout.rst`). The conversion control is RTL in the whole-circuit runs (d_cosim), and it is synthesised by Yosys and placed and routed by the kit's stock OpenROAD flow on sg13g2_stdcell (`doc/logic.rst`). The real-number model of the analog core runs the unchanged RTL in Icarus with period laws fitted to the transistor runs at each corner (`doc/model.rst`). The self-checking logic testbench, the reset test and the flow are benches of `signoff/rubtsense.toml`. `rubtsense/calibration.py` holds the user's two-point trim, and `doc/datasheet.rst` is the datasheet.

Every row of the specification is met at every corner, and CI misses its time and CPU budgets. `signoff/pending` lists what is still open, each with its reason, and CI prints it at the end of every run:

- the one-point trim, which the specification names as later work,
- the logic testbench's case of a compensation ring that stalls for 100 ns and restarts inside an n = 1024 gate, which gives a short code without ERR,
- the compensation ring's current against its plan,
- the wall time and the CPU time of CI against the 30 minutes aimed at and the 200 CPU-minutes allowed.

The project's rows have not been run in CI on the drawn regulator yet. The flow stops at the routed netlist and its SPEF and streams no GDS, and the SPEF is extracted at one corner. A compensation ring that stops during the gate gives a short code without ERR, and RST_N has no synchroniser (`doc/datasheet.rst`).

## Set-up

The project needs these tools on PATH: ngspice 45 (with its `vlnggen` script), xschem, Magic, Netgen, KLayout, Yosys, OpenROAD and OpenSTA (`sta`), Verilator, Icarus Verilog, GNU make, Python 3.11, and `signoff`, the sign-off command that judges every row of the specification. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. The IHP SG13G2 PDK must be installed under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`. The Python packages are in `requirements.txt` (numpy, matplotlib and pytest). scipy, which the specification names, is not needed, because no script imports it.

The commands:

- `make build` netlists the xschem cells, draws the Magic layouts (`make layout`), synthesises the control (`make logic`), places and routes it (`make flow`), builds the Verilator model for d_cosim and a Python virtual environment under `build/`. `make` also runs the conversion bench at the typical corner.
- `make check` is the test command: pytest, then `signoff run` on every configuration in `signoff/`, then the pending list. `.ci/run` builds with four jobs, calls it, works with an empty HOME, and prints its own CPU time at the end.
- `make records` runs the model's transfer curves at n = 1024 from the committed laws in `model/laws` (`doc/model.rst`), and `python -m rubtsense.records collect` refreshes those laws from a signoff run's model bench.
- `make datasheet` draws the datasheet's plots and writes its figure tables from the last signoff run in `build/signoff`, and `make plots` draws the layouts.
- `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges beyond the three corners, outside CI (`doc/crossings.rst`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: regulator, ptat_ring, comp_bias, comp_ring |
| `layout/` | Magic scripts that draw the regulator, ptat_ring, comp_bias and comp_ring, and their shared procedures |
| `spice/` | hand-written levels above them: comp_osc, rubtsense_analog and rubtsense |
| `rtl/` | conversion control and its d_cosim wrapper |
| `model/` | real-number model of the analog core, its testbench, and the laws of each corner |
| `flow/` | Yosys script and cell map, and the OpenROAD flow's configuration, constraints and scripts |
| `benches/` | ngspice decks (free-running rings, regulator AC loop, conversion) and the logic and reset testbenches |
| `rubtsense/` | measurement code, the free-running search, the model runner, the trim and the command benches (Python) |
| `tests/` | pytest tests, planted faults, and cases written by the project in `tests/cases/` |
| `signoff/` | the locked limits, the project's configurations and the pending list |
| `crossings/` | the configuration of the crossings run outside CI |
| `doc/` | datasheet and design notes: regulator, oscillators and network, layouts, logic, model, benches, crossings, design review, failures |
