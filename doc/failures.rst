Design failures
===============

Each failure met on the way, with its cause and its fix. Figures are from the schematic unless a line says otherwise.

Regulator
---------

- Start-up took 6.2 us at the slow corner (``startup`` with transistor stand-ins for the rings, against 4 us). The capacitor kick brought the pass gate only 0.65 V below VDDA, short of the pass device's threshold at ss and -40 °C, and the boost current taken from the rhigh bias is lowest at that corner, so VREG stalled near 0.2 V for about 1.2 us. The boost now feeds the OTA tail through MB3 instead of sinking from the gate, and it is 2.75 times the bias current (MB2 from 9 um to 22 um).
- VREG overshot to 1.326 V at the fast corner (1.43 to 1.78 V with a stronger boost). The detector released the start-up aid about 0.2 us late while VREG still climbed, and the slow main loop could not pull the gate back. With the boost inside the loop the OTA brakes VREG near VREF, the detector tail is four times larger so DET falls within 0.1 us, and CDET delays its rise so the boosted loop settles first. The peak is now 1.257 V.
- A 3 pF kick capacitor fixed the slow corner but overdrove the gate by 0.3 V at fast (1.33 V peak). CD stays at 2 pF. The kick still scales with VDDA rather than with the pass threshold, which is open.
- With the compensation network as the only load, the loop margin was 42.7° at tt and 35.9° at fast against ring stand-ins, and 29°, 34° and 24° (tt, slow, fast) once the real comp_bias cell was the load (``regulator_ac``, phase_margin_light_deg). The network gives 24 uS, not the 100 uS first assumed, so the output pole fell below the unity-gain frequency. A half-width tail, a doubled gate capacitor and a load capacitor moved to the gate each fell short. MBL, a diode-connected sg13_hv NMOS on VREG, adds conductance at 12 to 15 uA and gives 55.7°, 61.6° and 46.6°. It first raised the regulator's own current to 18.6 uA at tt and start-up at slow to 4.4 us, over the 15 uA and 4 us planned. The resizing for the 32-cycle settle count (below) resolved both, with MBL 1 um wide and 15.8 uA of the regulator's own at tt.
- The AC operating point at tt fell back to a transient operating point, which with the loop-breaking inductor gave VREG at 2.9 V and a loop gain of -6 dB. Whether it converged depended on the order of devices in the netlist. Nodesets on the pass gates and more gmin and source steps fixed it.
- The transient rejection at 1 MHz with the real rings agrees with the AC figure within 1.1 dB at tt and 0.2 dB at slow, but reads 4.5 dB better at fast. Run again with the ten-stage ring and its replica widths, the two agree within 1.2 dB at fast at the default reltol and within 0.05 dB at reltol 1e-4, so the gap is taken as an error of the default reltol (``doc/regulator.rst``).
- For a settle count of 32 cycles VREG had to be within 0.3 mV 3.2 us after REG_EN, and at slow it was still 8.3 mV low (scratch start-up deck with both rings, schematic). The kick left the gate short of the pass threshold, the boosted OTA ramped VREG at about 0.6 V/us into CD and the 7.4 pF gate, and the 0.17 MHz loop took about 0.7 us a decade for the rest. A three times stronger boost alone still left 2 mV at 3.2 us, because releasing the boost dips VREG and the slow loop has to recover it. Switching the DET inverter lower, so the boost ended before CD was released, made the dip worse (25 mV instead of 10 mV) because CD then acts as a Miller capacitor on the disturbance. The fix is a smaller gate capacitor (50 um square), one small load capacitor (35 um square), half the CD and a tail of 1 uA, which give a 0.57 to 1.09 MHz loop with more margin than before. VREG is now within 0.3 mV 2.0, 2.8 and 1.5 us after REG_EN at tt, slow and fast.
- At ff devices, wcs passives and VDDA 3.6 V the loop held VREG 89 mV low with the rings stopped at -40 °C (``make crossings``). With DET between the rails the gate clamp passed about 200 times the OTA's pull-down current to the pass device, and DETB partly switched the tail boost, so the detector, the boost and the clamp formed a second regulation loop at the detector's trip point. It exists wherever the rings need more than the clamp passes with the normal tail. The clamp (MQ1, MQ2) is removed, and the start-up peak stays at 1.274 V or less without it.
- With 1.9 pF on VREG the free-running search took up to seven of its eight rounds at slow and fast. Its fixed response still described the 22 pF regulator, where the start set the window's offset. With little capacitance the window settles within nanoseconds where the fixed pass gate meets the rings' current, so the sink sets the offset. The response was measured again, and the searches take one to three rounds.
- The rings bench at fast_passives_high and -40 °C then found no operating point at five sinks near 115 uA, and a scratch operating point failed every stepping method at most sinks from 105 to 250 uA, with singular-matrix warnings in the stopped rings. Seeding the stopped rings' nodes at their rails in the free-running deck made it converge at every sink tried.

Oscillators and network
-----------------------

- A period that follows the network current alone left a trimmed residual of -7 to +12 °C, because the current of two stacked diodes is convex in temperature. A series PMOS with its gate at VSS removed the bend and also the slope of R. The fix moved to the rings: the PMOS sets the PTAT ring's rising edges, and the compensation stages are only partly starved, so their unstarved share cancels most of the bend.
- With every stage starved by a ratio of 1 to 2 and no load capacitor, the compensation edges did not reach the rails and T_comp swung by 20 to 60 % over temperature. The starving mirrors are now 4.8 times the references and every node carries a fixed cap_cmim.
- The trimmed residual missed its limit at the slow (2.16 °C) and fast (3.90 °C) corners with the first compensation ring (``trim``, schematic). The PTAT period bends more towards slow, and T_comp rose with temperature by 363 to 879 ppm/K depending on the corner, where the reference design has it fall slightly. Wider starving mirrors alone, or shorter inverter channels alone, made it worse. Inverters at L = 0.13 um, starving mirrors at 9.6 times the references and sixteen stages instead of ten bring T_comp's coefficient to about 100 ppm/K at every corner and the residual to 0.63, 1.59 and 1.77 °C (tt, slow, fast). The attempts are listed in ``doc/comp_bias.rst``. The ring now draws about 50 uA at tt against 30 uA planned, and every smaller ring tried missed the slow corner, so the current is open. The sixteen stages were later taken back to the ten of the paper (see below).
- The ten-stage compensation ring slowed to 2.25 ns at fast by a 7.6 fF cap_cmim a node, with mirrors at 9.6 times, missed the residual at slow (2.24 °C, ``trim``, schematic). The larger load at the same drive turned R convex at slow. Starving mirrors at 14.4 times the references with 9 fF a node give 0.57, 1.42 and 1.02 °C at tt, slow and fast and a smallest period of 2.31 ns.
- A narrower trial window of the free-running search, sized at -40 °C, ended before the second PTAT edge at 27 °C once the compensation period shrank, and the supply bench failed at fast. The window now widens by 0.4 % per kelvin of temperature step.

Logic
-----

- The first synthesised control drew 116.1 uA from VDDD over the n = 16 window at tt, against the 70 uA that the analog part leaves (synthesised netlist as kit transistors with estimated wire loads). Most of it was on the COMP_CLK side, in a four-bit synchronous prescaler on the gated COMP_CLK and two synchroniser flip-flops on the free-running one, and the PTAT_CLK domain clocked an eleven-bit counter and seven control flip-flops on every edge. A ripple output counter from CODE[0], a synchroniser clocked only around the gate edges, a ripple period counter, a gated control clock, AND clock gates, toggle stages that use Q_N and CODE masked until EOC brought it to 52.6 uA at tt (``signoff sim`` of the command bench). Only tt was run.
- With AND gates on COMP_CLK the testbench counted 22 synchroniser clock edges in a conversion against its bound of 21. The bound was four PTAT periods of COMP_CLK rounded down, plus two. An AND gate passes a short pulse when SYNC_ENABLE changes while COMP_CLK is high, where the latch gate waited for the next edge. The bound now rounds up and counts the falling edges that clock the flip-flops. Each short pulse falls where the gate and both flip-flops agree, so it changes nothing.
- Yosys gave each negative-edge counter stage two inverters on the same net, one from dfflibmap for the clock and one from ABC for the toggle. The toggle stages now use the Q_N output of sg13g2_dfrbp_1 for both, and ``opt_merge -share_all`` after ABC merges the one duplicate left (the synchroniser's clock inverter).
- With the settle count cut to 32 cycles, the output counter's clear, its own literal of 32 cycles, ended a cycle after SETTLED. At 2 MHz and T_ptat = 11 ns the gate opened about 0.46 us before the clear ended and the n = 16 code was 0 (logic testbench on a scratch copy). The clear is now half the settle count, derived from it.
- A compensation ring stopped 8 PTAT periods into an n = 16 gate gave code 53 and no ERR, because ERR saw only the timeout, the overflow and a zero code, and removing the overflow term from ERR passed the testbench. ERR now also takes the gate's synchronised copy, which a stopped COMP_CLK leaves high, and a code outside n R_min to n R_max. A stall of 100 ns that restarts inside an n = 1024 gate still gives a code 0.45 % short without ERR, and that testbench case fails.
- The START synchroniser reset low, so START held high through RST_N started a conversion at the release. Reset high, the synchroniser was mapped by Yosys onto reset flip-flops between inverters with unnamed outputs, and the transistor run of the logic could not set their state by name. The synchroniser now holds START inverted and resets low.
- At 32 cycles the real-number core's VREG was still 0.2 mV below the loop's value at the gate's opening edge with the default laws, so the testbench's expected code, n times the ratio at that edge, was up to 2 codes off at n = 1024. The expected code is now the sum of the ratio over the gate's PTAT periods.

Benches
-------

- Free-running runs started from the rings' operating point dropped VREG from 1.19 to 1.11 V within 150 ns, because the balanced rings draw less than running ones and the regulator takes microseconds to follow. The free-running benches now start from ``.ic`` of VREG and the pass gate and search the gate that holds VREG still.
- That search first took three secant runs per reference value, about 100 s a run against 25 s. A trial over one PTAT period, a short second run that gives the VREG capacitance and the pass-device slope, and print steps of 0.5 to 1 ns brought it to 18 to 23 s.
- T_comp read 4.6 % long at the default reltol, because a ring node holds about 5 fC, below the default chgtol, so the step control ignored those nodes. The free-running benches use ``chgtol=1e-16`` with trapezoidal steps, and their ratio is then within 0.2 to 0.4 % of a run at reltol 1e-5.
- A first pass-gate guess 40 to 60 mV off at -40 and 120 °C moved VREG by 25 to 45 mV in the trial run. The guess now follows temperature at 0.7 mV/K, and a second trial runs when the fit moves the gate by more than 5 mV.
- VREG jumps by about 0.5 mV when the rings start from ``.ic``, which put the window mean above VREF. The free-running benches start VREG lower by the jump that the trial measures.
- The first start-up run with the real rings was stopped after 16 minutes, at about 5 ms a time point with the step held near 0.1 ns by the compensation ring. A shorter deck with the default reltol and a 1 ns print step takes 5 to 9 minutes, still over the 2 minutes planned.
- The first whole-circuit conversion deck used ``.tran 50p``. ngspice bounds the internal step by the print step, so 7.8 us took 156 000 points and about half an hour even before the rings started. The decks now give a 1 ns print step and let the truncation error set the step on ring edges.
- A transistor replica of every flip-flop that the ring clocks reach (about 25 cells) multiplied the run time of a whole-circuit deck by five. The replica now covers the COMP_CLK cells only, which carry most of the logic's current while counting. It still doubles the run time, so the ``step`` bench, whose figure depends on VREG only, leaves it out.
- With the first compensation ring the whole-circuit conversion at the fast corner stopped with 'timestep too small' 40 to 80 ns after the gate opened (7.016 us), with gear, with trapezoidal steps and with 50 ps bridge edges alike. With the resized ring the fast conversion finishes in CI, but the slow one now fails its first time point. The same conversions without the transistor replica of the logic's clocked load finish at every corner inside the step bench, so the replica (flip-flops that sample the gate asynchronously and start from an undefined state) was the first suspect. The replica was taken out of the whole circuit, the logic's current now comes from its own transistor run, and the conversion finishes at every corner.
- The first step bench divided the change of the conversion ratio, which spans 16 PTAT periods, by the slope of the speed ratio, which spans one, so its shift read 16 times too large. ``conversion.shift_c`` now brings both to one period, and a test with a known answer catches a missing or doubled factor.
- The Python benches first stopped any ngspice run after 10 minutes of wall time, and a quiet conversion on a loaded machine was cut off. A limit in seconds made the result depend on the load, so the benches set none of their own and rely on the bench's ``minutes`` in the signoff configuration.
- With d_cosim in the deck ngspice cuts trtol to 1, and one n = 16 conversion took 181 000 time points and 17 minutes. ``set xtrtol=7`` restores the analog default and gives 71 000 points. The ratio then reads 3.4 % lower than with trtol = 1 and about 4.5 % lower than in the free-running benches, because the step control is looser on the compensation ring. The conversion figures compare the code with the ratio of the same run, so they are not affected, but a comparison across benches must allow for it.
- The first transistor run of the synthesised logic started from a bench reset and ran the whole 64-cycle settle count. At about 20 ms a Newton iteration for 2800 PSP transistors and 50 to 65 time points a CLK cycle, it was stopped after 10 CPU-minutes, before the window. It now starts three CLK cycles before SETTLED, with the CLK-domain flip-flops set by ``.ic``. It still takes 20 CPU-minutes at tt and 24 at fast with gear, against 2 minutes planned, because every COMP_CLK cycle costs about 40 time points of four iterations each.
- With trapezoidal steps that run stopped with 'timestep too small' on a falling CLK edge inside the input driver. It runs with gear.
- With ``reltol=2e-3`` (gear, KLU, the quiet-window RTL at tt) the logic current run stopped with 'timestep too small' after 48 CPU-seconds, at 250.4 ns on the CLK edge that raises SETTLED, inside an a21o cell of the CLK domain. The run keeps the default reltol. Its cost was cut instead by starting COMP_CLK later, which moved the window current by 0.24 %.
- CI of 2891e75 took 37 minutes on eight cores against the 30 aimed at, at 186.4 CPU-minutes. The fast corner's quiet conversion takes 19.7 minutes on a core of its own (309 002 time points for 7.75 us, ``signoff sim``). In CI it started about 4.5 minutes in, because signoff starts the runs in the order of the specification's rows and the conversions came after nine shorter runs, and it then shared the cores with 15 to 24 runnable processes and took 25 minutes. The planted faults run after the spec group, and took 6.5 minutes. Three changes were then tried together in the CI run of e3ea029: twelve runs in flight for the project's configuration, so the conversions start at once, the runs off their path at niceness 10, and the supply and model benches split into two searches side by side (96 and 124 s at fast in ``signoff sim`` against 166 and 165 s). It took 34.6 minutes and 219.4 CPU-minutes, because the typical corner's logic run was niced too and ended 7 minutes after the fast conversion. With the logic run at the default priority, the drawn cells' configurations at three runs each and each search started from its process's solved points, CI of 1b59d3b took 29.2 minutes and 213.5 CPU-minutes, and with nine runs in flight and one for each drawn cell, CI of eeef817 took 28.5 minutes and 211.0 CPU-minutes. Eight copies of the tt rings bench at once took 3 to 6 % more CPU time each than one alone, so most of the increase is not explained by the sharing of cores and was not traced further. CI of f96a62c went back to signoff's own order, equal priorities and one search per bench, and took 39 minutes and 203.4 CPU-minutes, still over the limit. The fast conversion bench took 13 minutes alone in a ``signoff sim`` at an earlier commit and 20.9 minutes on this machine, so part of the rise since 2891e75 may be the machine, which was not checked. Both the wall time and the CPU time stay open in the pending list. The stepped conversions repeat the quiet ones up to their step, about 45 CPU-minutes over the three corners as estimated from their run times, and a run forked at the step would save most of that. It was not tried.
- The first CI run with the regulator drawn (48d0fba) took 50.5 minutes and 251.5 CPU-minutes. The logic's transistor run at every corner cost about 30 CPU-minutes more than at tt alone, and the free-running searches took up to 21 rounds for a trim sample. Their first guess drew the start's jump along a line through earlier cases, and with 1.9 pF on VREG the solved jumps scatter by a millivolt or more, so a line through -40 and -38 °C put the model bench's 0 °C start 30 mV off, and the model bench failed at every corner. The jump is now the last solved one, and the logic runs at tt alone.
- In the same run the conversion at slow failed in its free-running search at the window's VREG. With the regulator extracted, the operating point with the rings stopped failed every stepping method at scattered sinks (two of seven from 71.4 to 73.6 uA in a scratch run), with singular-matrix warnings inside the rhigh segments of RB. The search stepped to a sink 1 % away each time and never reached the one it aimed at. A 1 pS ``rshunt`` or tighter tolerances moved the failures to other sinks. The search now tries steps of 0.1 to 0.4 % first, and the model bench's settling run does the same.
- That was not the cause. The free-running deck seeded only VREG, the pass gate and the detector, and from the default start of the other nodes Newton's first pass failed from -40 to 27 °C at ss and at -40 °C at tt, with singular-matrix warnings and NaN inside the rhigh segments of RB. gmin stepping then took 2 to 6 s for each operating point, or failed. In the CI run of 1452509 the model bench at slow lost 27 operating points this way and took 19 rounds and 434 CPU-seconds. The deck now seeds every node of the regulator's bias and OTA near its level at every corner, every operating point of a scratch sweep over the three corners and -40 to 120 °C converged in Newton's first pass, and in CI of d727c54, with the sink law below, no operating point failed in any bench and the model bench at slow took 12 rounds and 150 CPU-seconds.
- The stepped conversion repeated the quiet one up to its step, about 90 % of its run. The two now share that part: ngspice runs as a library and the process forks just before the step (``rubtsense/forked.py``). The library reads no ``.spiceinit``, so the first try found no PSP models and crashed. The runner now issues the init file's lines itself.
- With the conversions forked, CI of 91a665f took 32.8 minutes and 188.9 CPU-minutes, still over the 30 minutes and 180 CPU-minutes aimed at. Its only failure was the input-pair fault, whose supply run at fast ended in the search instead of reading a shift. The fault is now judged on the line regulation row of ``regulator_ac``, which takes seconds, and CI of 1452509 passed every configuration in 33.3 minutes and 195.0 CPU-minutes with the same figures. The run-to-run spread of the CPU time is several percent, and the trim bench's 20 mismatch samples (74 CPU-minutes) are the next lever. Both budgets stay open.
- CI of 1452509 still took 195.0 CPU-minutes, and the free-running searches were the largest share: the trim bench's 23 runs took 269 rounds of about 15 CPU-seconds. Their first sink came from a parabola through the cases already solved, whose scatter put the first round of a new temperature 0.30 mV rms from the loop's VREG, so about half of them missed the 0.2 mV band and took a second round. Each case now starts from a law of the sink against temperature for its process, scaled from the nearest solved case, and the trim bench took 205 rounds. With that, the seeded operating points above and a cell bench for the three oscillator cells' own configurations, CI of d727c54 took 24.0 minutes and 130.8 CPU-minutes.
- The conversion bench took its settle error against the window mean of the free-running run at the loop's VREG, which the search accepts anywhere within 0.2 mV of that VREG. At slow the figure read 0.13 mV in CI of 1452509 and 0.26 mV in a ``signoff sim`` of the same circuit, against the 0.3 mV aimed at. The reference is now the loop's operating point under the rings' mean current, and CI of d727c54 read 0.003, 0.201 and 0.019 mV at tt, slow and fast.
- A scratch ``signoff sim`` of the trim bench at fast with its 20 mismatch samples failed at sample 7, whose search at -40 °C swung between sinks of 84.9 and 114.9 uA. Above about 103 uA the operating point with the rings stopped sat at a VREG of 1.108 V, and at 101.6 uA the rings drew more than the sink. The step bound now halves when a step reverses, and the search still ended 5.5 mV off after eight rounds. Mismatch is run at tt only, as its row sets, so this sample is outside CI. Whether the loop holds VREG with the rings running at that sample was not simulated.
- The free-running search held VREG at VREF, so the regulator's offset and line error never reached the supply and settle figures. Every free-running run now starts at the loop's own VREG, from an operating point with the rings stopped and a sink of their mean current on VREG (``rubtsense/freerun.py``).
- The operating point of the conversion bench, with REG_EN low, converged only by dynamic gmin stepping at tt and fast and by ngspice's transient fallback at slow, after gmin and source stepping failed. The fallback left the leakage-held regulator nodes where a short pseudo-transient put them (TAIL at 0.60 or 1.33 V at slow, depending on the nodesets). Nodesets of VREG, the pass gate and the level-shifter outputs did not help, and a complete set alone did not help at slow. The deck now seeds every named node of the reset state and adds a 10 fS shunt to every node, and the operating point converges directly at every corner (``doc/regulator.rst``). The regulator's leakage-held nodes now have pulls from the enable signals, so the deck seeds only the nodes outside the regulator.
- The first Python search corrected the sink by a secant on the drift. The start moved by the re-read jump between rounds, so the secant read a capacitance of 9 pF instead of about 30 pF, and the steps shrank until eight rounds ran out at 120 °C. A bracket on the drift's sign then pinned the sink at the wrong value for the same reason. The sink is now corrected with a fixed 30 pF and with the rings' extra current for the moved start, and the jump is read back only from runs that drift by less than 1 mV. A point now takes one to five rounds.
- The free-running ratio over the first PTAT period after the start read 0.05 % high against the second and later periods, because the compensation ring settles from the start state for a few periods. The window is now the second PTAT period.
- A quiet conversion at the free-running settings throughout (trap, ``chgtol=1e-16``, ``reltol=5e-4``, KLU, trtol 7) took 25 CPU-minutes at tt with the sixteen-stage compensation ring, against 2 minutes planned.
- Free-running runs that started a ring node from ``.ic`` failed their operating point at two crossings ('Transient op failed'). The rings now start from RUN, 0.2 ns into the run, with the sink still on until then, so the operating point under ``.ic`` is the one that converged with the rings stopped. At ss with VDDA 3.6 V and VDDD 1.32 V the operating point with the rings stopped still fails at some sinks, and a sink one or two percent away converges, so the search retries there (``doc/crossings.rst``).
- With the second PTAT period as its reference, the conversion bench's ratio error read 0.28 °C at fast (one ``signoff sim`` run, limit 0.3 °C), and 0.39, 0.69 and 0.26 °C (tt, slow, fast) in the CI run of 739c727. Measuring the third period instead, and a start with the bias lines set to a level extrapolated from successive short runs (4.9345 against 4.8946 from the whole circuit at slow and -40 °C), both failed to close the gap.
- The cause was the free-running reference, which measured the compensation ring before its bias lines had settled. A free-running run of 1.2 us at slow and -40 °C (scratch copy of the conversion bench's folder, extracted oscillators) showed BIASP kicked 6.5 mV below its operating-point level as the ring starts, and returning with a time constant of about 150 ns. The speed ratio read 4.9051 in the second period and settled at about 4.8961 after 400 ns, 0.18 % lower, at a VREG 0.25 mV above the whole circuit's window, where the whole circuit read 4.8946. The settled lines sit within 0.1 mV of their operating-point levels, so the free-running deck now holds both lines there for the first 10 ns and then releases them. The search at the window's VREG then read 4.89463 against the whole circuit's 4.89463 at slow, and the bench at tt read a ratio error of 0.074 °C (``signoff sim``). The same change moved the trimmed residual to 0.94, 1.39 and 1.65 °C (tt, slow, fast, ``trim``) from 0.95, 1.23 and 1.60 °C.
- The cap_cmim of 9 fF that the schematic sizing gave every compensation node made the drawn ring 46 % slower, with R at 3.27 at slow, below the 4.3 that the resolution needs. The capacitor is now 4.5 fF, and the drawn wiring makes up the rest (``doc/comp_bias.rst``).
- The first transistor run of the synthesised logic took 20 CPU-minutes at tt. KLU brought it to 15.

Layouts
-------

- The first ptat_ring script gave 635 errors in Magic's own DRC before the kit deck saw it. Vias sat at the very ends of Metal2 tracks and strips with no end overlap, Via1 was wider than the 0.2 µm gate strips, Via3 and Via4 were stacked with no Metal4 of their own, and the tap strips stopped 0.08 µm short of each other at the ring corners. Vias are now 0.2 µm squares inside 0.26 µm strips and tracks that run 0.05 µm past them, the stacks get 0.5 µm pads, and the tap strips run through the corners. The kit's KLayout deck has found nothing since.
- LVS first found run and n[16] merged (20 PMOS in the layout against 21, as two NAND PMOS fell in parallel). The script put the Via1 of n[16] on the NAND gate strip of run as well as on the one of n[16], through a wrong index. That via is gone.
- With the Metal2 tracks of the two halves of the folded ring 0.34 µm apart, each ring node coupled about 3 fF to the others and carried 5.2 fF of wiring in all (``signoff extract``). The tracks are now 1.8 µm apart with the turn track between them, and the wiring is 4.5 fF per node, of which 2.3 fF is coupling.
- The extracted PTAT period at tt and 27 °C is 22.24 ns against 19.53 ns on the schematic (``rings``). It stays within 10 to 40 ns at every corner, and the speed ratio at tt rose from 6.41 to 7.30. The trim bench has run on the extracted ring in CI since.
- LVS of the first comp_ring found n[0] and n[10] merged, with two cap_cmim in parallel. The drain strip of MNN1 went straight up from its contact, 0.255 µm from the n[10] gate strip, and at l = 0.13 µm the two 0.26 µm strips overlapped (ptat_ring's NAND has l = 0.8 µm). Magic's DRC saw one wire and reported nothing. The drain now steps out 0.59 µm from the gate strip, as in the inverters.
- With comp_ring extracted the compensation period at tt and 27 °C is 4.88 ns against 3.34 ns on the schematic, and the speed ratio falls from 5.84 to 4.01 (``rings``). The ring is light (9 fF of cap_cmim and l = 0.13 µm inverters), so the 4.4 to 5.2 fF of wiring on every node weighs more than in ptat_ring. The speed ratio row was still met. The node's cap_cmim was then cut to 4.5 fF (below), and the trim bench has run on the extracted ring in CI since.
- The first regulator layout had no resistor in LVS. Magic's rhigh generator writes neither EXTBlock nor nSD to the GDS, so the kit's deck saw plain poly. The segments of RB are now the kit's own rhigh cell, stretched by KLayout and read into Magic with ``gds readonly true``, which keeps its layers.
- LVS of the same layout then found 63 nets against 22, with every gate on a net of its own. The gate stacks had Via1 and a Metal2 pad but no Via2 up to the Metal3 drop. The Via2 is now part of every gate stack.
- The row procedures first kept their track pitch in a global array named ``pitch``, which ptat_ring's script also uses as a number, so ``make layout`` stopped at ptat_ring. The globals of the rows now have names of their own.
- With the regulator extracted, ``regulator_ac`` found no operating point at tt for the first point of its line sweep (3.0 V). After the capacitors were moved, its AC solution at tt scattered above 0.2 MHz (the phase jumped by hundreds of degrees) and the operating point at slow failed on the mirror node of the light loop. SOFT floats while DET is high, and the nodesets of the pass gates were 0.4 V from the present levels at slow. The deck now gives every node 10 fS (``rshunt``), sets the gates and mirror nodes near their levels and sweeps the line from 3.6 V down. On the schematic the rejection moved by 0.01 dB or less and the margins by 0.3° or less.
- The first drawing of the smaller capacitors gave 36.1 dB of rejection at 1 MHz at tt against 38.2 dB on the schematic (``regulator_ac``, extracted). GATE ran on a spine among the others, beside VSS wiring, and CG sat over CL, so GATE carried 15 fF to VSS against 3.8 pF of CG. The GATE spine is now the one next to the rows, with VDDA beside it, and CG sits right over the pass device. GATE then carries 12 fF to VSS and the rejection is 38.4 dB.

Model
-----

- The model's quadratic period laws, fitted at -30, -10, 50, 80 and 110 °C, were 0.97 °C off the transistors at -40 °C (tt), because the ratio bends at the cold end: at slow its slope falls from 0.0124 to 0.0110 per °C over the last 5 °C. Cubic laws fitted at -35, 0, 40, 80 and 115 °C then missed at slow (0.54 °C at -40 °C). Cubic laws fitted at -38, 0, 40, 80 and 118 °C met the row, but the end comparisons then tested little more than the fit, which the laws below mend.
- ``python -m rubtsense.records collect`` wrote into every laws file that the laws came from a ``signoff sim`` of the model bench, also for laws taken from a CI run. It now names the model bench, its corner and the commit that its run recorded.
- The model's first regulator settling run sank the rings' current with an ideal source, so the loop saw no load conductance, overshot by about 40 % and rang for about 2 µs, and no time constant fitted. The run now loads VREG with the conductance of a current that goes as VREG cubed.
- The free-running search corrected the sink and the start one at a time, and a point took two or three rounds at most temperatures, 14 to 19 in a trim run. The window's VREG moves only about 0.6 mV for a 1 mV step of the start and 1.45 mV for a 1 uA step of the sink, so the separate corrections undershot. A Newton step on both, and first guesses from the points already solved, brought a trim run at tt to 9 rounds.

- Cubic period laws fitted 10 °C inside the ends (-30 to 110 °C) missed the transistors at -40 °C by 0.51, 0.74 and 0.13 °C at tt, slow and fast. The PTAT ring's slope falls at the cold end (at slow d ln T_ptat / dT drops from 2.75e-3 per °C at -25 °C to 2.48e-3 at -42.5 °C on a stiff VREG), so T_ptat is now a quintic and T_comp a quartic, fitted at -50, -30, 0, 45, 80, 110 and 130 °C.
- A first-order settling constant taken as the 1 % settling time over ln 100 (0.129 µs at slow) came out shorter than the regulator's tail (about 0.24 µs), because the step overshoots. The tail is now a log-linear fit, and the start-up is a law of four phases (hold, boosted rise, kick, tail) from the regulator on its replica loads.
- One-point and corrected trims fitted on sf, fs, the passives corners at tt and mismatch samples alone missed at slow and fast (one-point 2.47 and 4.04 °C, corrected 2.10 and 2.25 °C), since R27 spanned only 6.70 to 6.99 over that set against 5.75 and 8.13 at slow and fast, and nothing in it bent like ss or ff devices. The fit set now adds ss devices with bcs and ff devices with wcs passives, which no row judges (trim notes, Attempts).

Placement and routing
---------------------

- With pins on all four sides of the control, one COMP_CLK pin broke a Metal spacing rule in detailed routing, which then took 154 CPU-seconds instead of about 35. The pins are now on the top and bottom edges only.
- The stock flow built clock trees on PTAT_CLK and COMP_CLK (seven and five buffers), which each reach only two cells and would switch at the ring rates for nothing. Those clocks now get no tree.
- With the slow and fast Liberty loaded together, the flow saw a setup miss of -2.77 ns at the top counter stage that neither corner shows alone, and added one delay cell against a hold miss on ``periods[0]``. This is the mixed-corner trap of the stock flow. The flow bench times each corner with one Liberty loaded.

Tools
-----

- ngspice's ``vlnggen`` takes every option as its own and names its library after a ``.v`` file, so the RTL is joined into one ``.v`` file under ``build/cosim`` before it is called.
- ngspice's ``continue`` inside nested ``if`` blocks silently ended a ``foreach`` loop, so the rings deck guards its loop body with a state flag instead.
- Under ``make -j4`` four xschem runs at once stopped in their start-up ('can not execute .../xschemrc', 'couldn't read file .../xschem-drc'), so the cells are now netlisted one after another in one recipe.
- The stock flow's own make took the project's ``-j`` and stopped ('No rule to make target .../2_1_floorplan.sdc'), so ``flow/flow.sh`` calls it without MAKEFLAGS.
- Icarus Verilog 13 returned a wrong value for a negated ``$isunknown`` of a concatenation, so the logic testbench compares the reduction XOR with ``x`` instead.
- In a piped ngspice session an ``option reltol=...`` sent before ``reset`` is discarded, so the first check of the integration settings against reltol 1e-5 read identical ratios. The option is now sent after ``reset``.
