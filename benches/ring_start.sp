* START OF THE RINGS
* With RUN low both rings rest with their nodes at alternate rails. Seeding that state lets
* the operating point converge at every sink at ff, wcs and -40 °C, where it otherwise failed
* every stepping method for sinks from about 105 to 250 uA.
.nodeset v(xdut.xptat.n[0])={vref} v(xdut.xptat.n[1])=0 v(xdut.xptat.n[2])={vref} v(xdut.xptat.n[3])=0
+ v(xdut.xptat.n[4])={vref} v(xdut.xptat.n[5])=0 v(xdut.xptat.n[6])={vref} v(xdut.xptat.n[7])=0
+ v(xdut.xptat.n[8])={vref} v(xdut.xptat.n[9])=0 v(xdut.xptat.n[10])={vref} v(xdut.xptat.n[11])=0
+ v(xdut.xptat.n[12])={vref} v(xdut.xptat.n[13])=0 v(xdut.xptat.n[14])={vref} v(xdut.xptat.n[15])=0
+ v(xdut.xptat.n[16])={vref} v(xdut.xcomp.xring.n[0])={vref} v(xdut.xcomp.xring.n[1])=0 v(xdut.xcomp.xring.n[2])={vref}
+ v(xdut.xcomp.xring.n[3])=0 v(xdut.xcomp.xring.n[4])={vref} v(xdut.xcomp.xring.n[5])=0 v(xdut.xcomp.xring.n[6])={vref}
+ v(xdut.xcomp.xring.n[7])=0 v(xdut.xcomp.xring.n[8])={vref} v(xdut.xcomp.xring.n[9])=0 v(xdut.xcomp.xring.n[10])={vref}
+ v(xdut.xcomp.xring.p[1])={vref} v(xdut.xcomp.xring.q[1])=0 v(xdut.xcomp.xring.p[2])={vref} v(xdut.xcomp.xring.q[2])=0
+ v(xdut.xcomp.xring.p[3])={vref} v(xdut.xcomp.xring.q[3])=0 v(xdut.xcomp.xring.p[4])={vref} v(xdut.xcomp.xring.q[4])=0
+ v(xdut.xcomp.xring.p[5])={vref} v(xdut.xcomp.xring.q[5])=0 v(xdut.xcomp.xring.p[6])={vref} v(xdut.xcomp.xring.q[6])=0
+ v(xdut.xcomp.xring.p[7])={vref} v(xdut.xcomp.xring.q[7])=0 v(xdut.xcomp.xring.p[8])={vref} v(xdut.xcomp.xring.q[8])=0
+ v(xdut.xcomp.xring.p[9])={vref} v(xdut.xcomp.xring.q[9])=0 v(xdut.xcomp.xring.p[10])={vref} v(xdut.xcomp.xring.q[10])=0
+ v(xdut.xcomp.xring.nand_p)={vref} v(xdut.xcomp.xring.nand_n)=0

* BIAS LINES HELD THROUGH THE START
* The compensation ring's mirror gates put about 2 pF on BIASP, and the ring's start kicks
* it by several millivolts, which the network's small current takes some 500 ns to restore.
* Sources at the operating point's bias hold both lines until the ring runs, then let go, so
* the measured periods are the settled ones. The top-level switches reach the lines by their
* flattened node names.
.param hold_level = 0
.param hold_p = 0.5
.param hold_n = 0.5
.param release = 10n
vhold_control hold_control 0 pwl(0 {hold_level} {release} {hold_level} {release + 1n} 0)
vhold_p hold_p_source 0 {hold_p}
shold_p hold_p_source xdut.xcomp.biasp hold_control 0 hold
vhold_n hold_n_source 0 {hold_n}
shold_n hold_n_source xdut.xcomp.biasn hold_control 0 hold
.model hold sw vt=0.5 vh=0 ron=10 roff=1e12

* INTEGRATION
* The edges of the small stages are charge-limited: chgtol must sit well below their 5 fC swing,
* otherwise the compensation period comes out 4 % long. Trapezoidal steps need half the points
* of gear for the same period error.
.options method=trap chgtol=1e-16 reltol=5e-4 klu
