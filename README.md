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

Every figure below comes from the run of `.ci/run` on a clean clone of commit 374c724 with the locked limits beside it and an empty HOME (`signoff run signoff/rubtsense.toml`, 2026-12-23, 36.5 minutes on eight cores, verdict SIGNOFF OPEN, lock check passed). An earlier clean-clone run of eab52af gave the same figures in 41.5 minutes, simulated on the schematic netlists with the kit's junction areas and estimated wire loads. Nothing is drawn or extracted yet, and no figure comes from a model. Corners are tt (3.3 V, 27 °C), slow (ss, 3.0 V, -40 °C) and fast (ff, 3.6 V, 120 °C).

| Row | Limit | Bench | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| Residual after two-point trim, -40 to 120 °C | ±2.0 °C | trim | 0.65 | 1.58 | 1.76 | met on the schematic, extracted run pending |
| Shift from VDDA 3.0 to 3.6 V at -40 and 120 °C | ≤ 1.0 °C | supply | 0.042 | 0.049 | 0.021 | met on the schematic, extracted run pending |
| Rejection of VDDA at 1 MHz | ≥ 20 dB | regulator_ac | 36.9 | 37.6 | 36.0 | met |
| Loop phase margin | ≥ 45° | regulator_ac | 80.0 | 82.1 | 76.8 | met |
| Step of 100 mV on VDDA in an n = 16 conversion | ≤ 1.0 °C | step | 0.18 | 0.16 | 0.15 | met |
| Active supply current, mean over the counting window | ≤ 200 uA | conversion | 191.6 | | | met, typical corner only |
| n = 16 conversion, code against unquantized ratio | ≤ 2 LSB | conversion | 0.15 (code 97, ratio 96.85) | not measured | 0.45 (code 141, ratio 140.55) | met at tt and fast, pending at slow |
| Highest VREG from START to DONE | ≤ 1.32 V | conversion | 1.2005 | not measured | 1.2502 | met at tt and fast, pending at slow |
| PTAT period at -40, 27 and 120 °C | 10 to 40 ns | rings | 16.4 to 23.8 | 18.7 to 27.2 | 14.3 to 20.9 | met |
| PTAT over compensation period at 27 °C | ≥ 3 | rings | 6.41 | 5.24 | 7.81 | met |
| VREG at the end of the settle count against its final value | ≤ 1 mV | startup | 0.025 | 0.195 | 0.073 | met |
| Shift from VDDD 1.08 to 1.32 V at 27 °C (own row) | ≤ 0.3 °C | supply | 0.015 | 0.118 | 0.114 | met |
| Residual at tt (stretch) | ±1.0 °C | trim | 0.65 | | | met |
| Residual, 20 mismatch samples at tt (stretch) | 3σ ≤ 2.0 °C | trim | 0.81 | | | met |
| Resolution at n = 1024, 27 °C | ≤ 0.1 °C | model | | | | not built |
| Model against transistors at -40, 27 and 120 °C | ≤ 0.5 °C | model | | | | not built |
| Logic bench, reset test, routing and slack | | logic, reset, flow | | | | not built |

The whole-circuit conversion at the slow corner does not finish: its first time point fails with the transistor replica of the logic's clocked load in the deck. The same conversion without the replica finishes at slow inside the step bench (code 68, ratio 67.57). `signoff/pending` holds these rows with their reasons. The supply current at fast is 277 uA; the specification sets the limit at the typical corner only.

Other figures of the same run: T_comp's coefficient at 27 °C (trim) is 94, 104 and 182 ppm/K, the smallest T_comp is 3.03, 4.22 and 2.16 ns, d ln R / d VREG at 27 °C (rings) is 0.81, 0.99 and 0.70 per volt, and start-up settles in 4.2, 5.1 and 2.7 us against the 6.4 us settle count (tt, slow, fast).

After that run the compensation ring went back to ten stages after the NAND, as in the reference design, with starving mirrors at 14.4 times the references and 9 fF on every node (see `doc/comp_bias.rst`). The rows of the trim, rings and regulator_ac benches were run again on the schematic with `signoff sim` at each corner, not in CI:

| Figure | Bench | tt | slow | fast |
|---|---|---|---|---|
| Residual after two-point trim (°C) | trim | 0.57 | 1.42 | 1.02 |
| Smallest T_comp, -40 to 120 °C (ns) | trim | 3.30 | 4.66 | 2.31 |
| T_comp coefficient at 27 °C (ppm/K) | trim | 195 | 224 | 253 |
| PTAT over compensation period at 27 °C | rings | 5.84 | 4.71 | 7.26 |
| d ln R / d VREG at 27 °C (per volt) | rings | 0.79 | 0.95 | 0.68 |
| Loop phase margin (deg), replica of the new rings | regulator_ac | 82.0 | 83.6 | 80.2 |
| Rejection of VDDA at 1 MHz (dB), replica of the new rings | regulator_ac | 37.3 | 37.9 | 36.8 |

The other rows of the table, the mismatch samples and the whole-circuit benches still come from the sixteen-stage ring.

## Status

This is the first cut of the whole circuit: every analog block as schematic transistors, the conversion control in RTL, and a bench for each transistor row of the specification. ptat_ring, comp_bias and comp_ring are drawn in Magic and the project simulates them from their extraction (`doc/layout.rst`). The regulator is not drawn yet. `signoff/pending` lists every row that is not met and every part that is not built (the real-number model, the logic bench, reset test and flow, the other layouts and the extracted runs of the trim and supply benches, the circuit and logic faults), each with its reason. CI prints that list at the end of every run.

## Set-up

The project needs these tools on PATH: ngspice 45 (with its `vlnggen` script), xschem, Magic, KLayout, Verilator, Icarus Verilog, GNU make, Python 3.11, and `signoff`, the sign-off command that judges every row of the specification. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. The IHP SG13G2 PDK must be installed under `$PDK_ROOT`.

Two commands do the set-up and the checks:

- `make` netlists the xschem cells, draws the Magic layouts (`make layout`), builds the Verilator model for d_cosim and a Python virtual environment under `build/`, and runs one n = 16 conversion at the typical corner and 27 °C, printing CODE, the unquantized ratio and the run folder. The conversion alone takes about 25 minutes.
- `make check` is the test command: pytest, then `signoff run` on every configuration in `signoff/`, then the pending list. `.ci/run` calls it and also works with an empty HOME.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: regulator, ptat_ring, comp_bias, comp_ring |
| `layout/` | Magic scripts that draw ptat_ring, comp_bias and comp_ring |
| `spice/` | hand-written levels above them: comp_osc, rubtsense_analog, rubtsense, and the logic's clocked load |
| `rtl/` | conversion control and its d_cosim wrapper |
| `benches/` | ngspice decks of the deck benches |
| `rubtsense/` | measurement code and the command benches (Python) |
| `tests/` | pytest tests, the RTL testbench, and cases written by the project in `tests/cases/` |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `doc/` | design notes: regulator, oscillators and network, layouts, logic, benches, design review, failures |
