Design failures
===============

Each failure met on the way, with its cause and its fix. Figures are from the schematic unless a line says otherwise.

Regulator
---------

- Start-up took 6.2 us at the slow corner (``startup`` with transistor stand-ins for the rings, against 4 us). The capacitor kick brought the pass gate only 0.65 V below VDDA, short of the pass device's threshold at ss and -40 °C, and the boost current taken from the rhigh bias is lowest at that corner, so VREG stalled near 0.2 V for about 1.2 us. The boost now feeds the OTA tail through MB3 instead of sinking from the gate, and it is 2.75 times the bias current (MB2 from 9 um to 22 um).
- VREG overshot to 1.326 V at the fast corner (1.43 to 1.78 V with a stronger boost). The detector released the start-up aid about 0.2 us late while VREG still climbed, and the slow main loop could not pull the gate back. With the boost inside the loop the OTA brakes VREG near VREF, the detector tail is four times larger so DET falls within 0.1 us, and CDET delays its rise so the boosted loop settles first. The peak is now 1.257 V.
- A 3 pF kick capacitor fixed the slow corner but overdrove the gate by 0.3 V at fast (1.33 V peak). CD stays at 2 pF. The kick still scales with VDDA rather than with the pass threshold, which is open.
- With the compensation network as the only load, the loop margin is 42.7° at tt and 35.9° at fast (``regulator_ac``, phase_margin_light_deg). That load only occurs if the rings stop while REG_EN is high. A narrower OTA tail gains 5° and slows start-up, so it was not taken. This is open.

Benches
-------

- The first whole-circuit conversion deck used ``.tran 50p``. ngspice bounds the internal step by the print step, so 7.8 us took 156 000 points and about half an hour even before the rings started. The decks now give a 1 ns print step and let the truncation error set the step on ring edges.
- A transistor replica of every flip-flop that the ring clocks reach (about 25 cells) multiplied the run time of a whole-circuit deck by five. The replica now covers the COMP_CLK cells only, which carry most of the logic's current while counting.

Tools
-----

- ngspice's ``vlnggen`` takes every option as its own and names its library after a ``.v`` file, so the RTL is joined into one ``.v`` file under ``build/cosim`` before it is called.
- Icarus Verilog 13 returned a wrong value for a negated ``$isunknown`` of a concatenation, so the RTL testbench compares the reduction XOR with ``x`` instead.
