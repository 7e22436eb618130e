v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VREG}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=BIASP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=BIASN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=COMP_RUN}
C {opin.sym} -400 200 0 0 {name=p6 lab=COMP_OUT}
T {RUN BUFFER ON VREG} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MRP1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VREG}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=COMP_RUN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=run_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VREG}
T {VDDD input restored to VREG} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MRN1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=run_n}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=COMP_RUN}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {VDDD input restored to VREG} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MRP2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=VREG}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=run_n}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=run}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VREG}
T {NAND input swings to VREG} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MRN2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=run}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=run_n}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
T {NAND input swings to VREG} 740 50 0 0 0.2 0.2 {}
T {STARVED NAND} 0 180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MNSP l=2u w=14.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=VREG}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=BIASP}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=nand_p}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VREG}
T {14.4 times P1} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 300 0 0 {name=MNP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 270 0 0 {name=l21 lab=nand_p}
C {lab_pin.sym} 240 300 0 0 {name=l22 lab=run}
C {lab_pin.sym} 280 330 0 0 {name=l23 lab=n[0]}
C {lab_pin.sym} 280 300 0 0 {name=l24 lab=VREG}
T {as the inverter PMOS} 220 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 300 0 0 {name=MNP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l25 lab=nand_p}
C {lab_pin.sym} 500 300 0 0 {name=l26 lab=n[10]}
C {lab_pin.sym} 540 330 0 0 {name=l27 lab=n[0]}
C {lab_pin.sym} 540 300 0 0 {name=l28 lab=VREG}
T {as the inverter PMOS} 480 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=MNN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l29 lab=n[0]}
C {lab_pin.sym} 760 300 0 0 {name=l30 lab=n[10]}
C {lab_pin.sym} 800 330 0 0 {name=l31 lab=nand_mid}
C {lab_pin.sym} 800 300 0 0 {name=l32 lab=VSS}
T {twice the inverter NMOS, in series} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=MNN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=l33 lab=nand_mid}
C {lab_pin.sym} 1020 300 0 0 {name=l34 lab=run}
C {lab_pin.sym} 1060 330 0 0 {name=l35 lab=nand_n}
C {lab_pin.sym} 1060 300 0 0 {name=l36 lab=VSS}
T {twice the inverter NMOS, in series} 1000 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MNSN l=2u w=14.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l37 lab=nand_n}
C {lab_pin.sym} 1280 300 0 0 {name=l38 lab=BIASN}
C {lab_pin.sym} 1320 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1320 300 0 0 {name=l40 lab=VSS}
T {14.4 times N1} 1260 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 300 0 0 {name=CN model=cap_cmim w=1.65u l=1.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 270 0 0 {name=l41 lab=n[0]}
C {lab_pin.sym} 1560 330 0 0 {name=l42 lab=VSS}
T {4.5 fF, as every stage} 1520 350 0 0 0.2 0.2 {}
T {TEN STARVED INVERTERS} 0 480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MSP[10:1] l=2u w=14.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l43 lab=VREG}
C {lab_pin.sym} -20 600 0 0 {name=l44 lab=BIASP}
C {lab_pin.sym} 20 630 0 0 {name=l45 lab=p[10:1]}
C {lab_pin.sym} 20 600 0 0 {name=l46 lab=VREG}
T {14.4 times P1, same L: keeps R straight at slow} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MP[10:1] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l47 lab=p[10:1]}
C {lab_pin.sym} 240 600 0 0 {name=l48 lab=n[9:0]}
C {lab_pin.sym} 280 630 0 0 {name=l49 lab=n[10:1]}
C {lab_pin.sym} 280 600 0 0 {name=l50 lab=VREG}
T {L = 0.13u: the unstarved share of the delay sets the corner spread} 220 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MN[10:1] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l51 lab=n[10:1]}
C {lab_pin.sym} 500 600 0 0 {name=l52 lab=n[9:0]}
C {lab_pin.sym} 540 630 0 0 {name=l53 lab=q[10:1]}
C {lab_pin.sym} 540 600 0 0 {name=l54 lab=VSS}
T {L = 0.13u: the unstarved share of the delay sets the corner spread} 480 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MSN[10:1] l=2u w=14.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l55 lab=q[10:1]}
C {lab_pin.sym} 760 600 0 0 {name=l56 lab=BIASN}
C {lab_pin.sym} 800 630 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 800 600 0 0 {name=l58 lab=VSS}
T {14.4 times N1, same L: keeps R straight at slow} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 600 0 0 {name=C[10:1] model=cap_cmim w=1.65u l=1.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 570 0 0 {name=l59 lab=n[10:1]}
C {lab_pin.sym} 1040 630 0 0 {name=l60 lab=VSS}
T {4.5 fF cmim and about 4.5 fF of drawn wiring set the period, 2.3 ns at least with ten stages} 1000 650 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 0 780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MOP l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l61 lab=VREG}
C {lab_pin.sym} -20 900 0 0 {name=l62 lab=n[10]}
C {lab_pin.sym} 20 930 0 0 {name=l63 lab=COMP_OUT}
C {lab_pin.sym} 20 900 0 0 {name=l64 lab=VREG}
T {drives the VDDD buffer and wire} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 900 0 0 {name=MON l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 870 0 0 {name=l65 lab=COMP_OUT}
C {lab_pin.sym} 240 900 0 0 {name=l66 lab=n[10]}
C {lab_pin.sym} 280 930 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 280 900 0 0 {name=l68 lab=VSS}
T {drives the VDDD buffer and wire} 220 950 0 0 0.2 0.2 {}
