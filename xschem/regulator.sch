v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VREF}
C {ipin.sym} -400 160 0 0 {name=p5 lab=REG_EN}
C {opin.sym} -400 200 0 0 {name=p6 lab=VREG}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VFB}
T {ENABLE AND LEVEL SHIFTER} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=REG_EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
T {VDDD only} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=REG_EN}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {VDDD only} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=ML1N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ENBH}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=REG_EN}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {wide, wins at VDDD 1.08 V} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=ML2N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=ENH}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
T {wide, wins at VDDD 1.08 V} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=ML1P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=ENH}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=ENBH}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDDA}
T {weak latch load} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=ML2P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=ENBH}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=ENH}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDDA}
T {weak latch load} 1260 50 0 0 0.2 0.2 {}
T {BIAS} 0 180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MBS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=ENBH}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=RTOP}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VDDA}
T {bias off when disabled} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 300 0 0 {name=RB w=0.5u l=440u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 270 0 0 {name=l29 lab=RTOP}
C {lab_pin.sym} 260 330 0 0 {name=l30 lab=NB}
T {1.3 Mohm, 2 uA at tt} 220 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 300 0 0 {name=MBD l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l31 lab=NB}
C {lab_pin.sym} 500 300 0 0 {name=l32 lab=NB}
C {lab_pin.sym} 540 330 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 540 300 0 0 {name=l34 lab=VSS}
T {long L for mirror match} 480 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 300 0 0 {name=MBO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l35 lab=NB}
C {lab_pin.sym} 760 300 0 0 {name=l36 lab=ENBH}
C {lab_pin.sym} 800 330 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 800 300 0 0 {name=l38 lab=VSS}
T {mirrors off when disabled} 740 350 0 0 0.2 0.2 {}
T {OTA} 0 480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l39 lab=MIR}
C {lab_pin.sym} -20 600 0 0 {name=l40 lab=VFB}
C {lab_pin.sym} 20 630 0 0 {name=l41 lab=TAIL}
C {lab_pin.sym} 20 600 0 0 {name=l42 lab=VSS}
T {weak inversion, tail headroom} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=M2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l43 lab=GATE}
C {lab_pin.sym} 240 600 0 0 {name=l44 lab=VREF}
C {lab_pin.sym} 280 630 0 0 {name=l45 lab=TAIL}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=VSS}
T {weak inversion, tail headroom} 220 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 600 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 500 600 0 0 {name=l48 lab=MIR}
C {lab_pin.sym} 540 630 0 0 {name=l49 lab=MIR}
C {lab_pin.sym} 540 600 0 0 {name=l50 lab=VDDA}
T {long L for gain} 480 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 600 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l51 lab=VDDA}
C {lab_pin.sym} 760 600 0 0 {name=l52 lab=MIR}
C {lab_pin.sym} 800 630 0 0 {name=l53 lab=GATE}
C {lab_pin.sym} 800 600 0 0 {name=l54 lab=VDDA}
T {long L for gain} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l55 lab=TAIL}
C {lab_pin.sym} 1020 600 0 0 {name=l56 lab=NB}
C {lab_pin.sym} 1060 630 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1060 600 0 0 {name=l58 lab=VSS}
T {1 uA at tt, UGF 0.56 to 1.1 MHz} 1000 650 0 0 0.2 0.2 {}
T {START-UP DETECTOR} 0 780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MPBN l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l59 lab=PB}
C {lab_pin.sym} -20 900 0 0 {name=l60 lab=NB}
C {lab_pin.sym} 20 930 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l62 lab=VSS}
T {half the bias current} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 900 0 0 {name=MPBP l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 870 0 0 {name=l63 lab=VDDA}
C {lab_pin.sym} 240 900 0 0 {name=l64 lab=PB}
C {lab_pin.sym} 280 930 0 0 {name=l65 lab=PB}
C {lab_pin.sym} 280 900 0 0 {name=l66 lab=VDDA}
T {PMOS bias diode} 220 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 900 0 0 {name=MC1 l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 500 900 0 0 {name=l68 lab=VREG}
C {lab_pin.sym} 540 930 0 0 {name=l69 lab=CT}
C {lab_pin.sym} 540 900 0 0 {name=l70 lab=VSS}
T {16:1 puts the trip below VREF} 480 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 900 0 0 {name=MC2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l71 lab=DET}
C {lab_pin.sym} 760 900 0 0 {name=l72 lab=VREF}
C {lab_pin.sym} 800 930 0 0 {name=l73 lab=CT}
C {lab_pin.sym} 800 900 0 0 {name=l74 lab=VSS}
T {16:1 puts the trip below VREF} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 900 0 0 {name=MC3 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l75 lab=CT}
C {lab_pin.sym} 1020 900 0 0 {name=l76 lab=NB}
C {lab_pin.sym} 1060 930 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1060 900 0 0 {name=l78 lab=VSS}
T {bias current, DET falls in 0.1 us} 1000 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 900 0 0 {name=MC4 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 0 {name=l79 lab=VDDA}
C {lab_pin.sym} 1280 900 0 0 {name=l80 lab=PB}
C {lab_pin.sym} 1320 930 0 0 {name=l81 lab=DET}
C {lab_pin.sym} 1320 900 0 0 {name=l82 lab=VDDA}
T {quarter of the tail, trip 56 mV low} 1260 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 900 0 0 {name=MDU l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 870 0 0 {name=l83 lab=VDDA}
C {lab_pin.sym} 1540 900 0 0 {name=l84 lab=ENH}
C {lab_pin.sym} 1580 930 0 0 {name=l85 lab=DET}
C {lab_pin.sym} 1580 900 0 0 {name=l86 lab=VDDA}
T {boost open when disabled} 1520 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 900 0 0 {name=MDIP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 870 0 0 {name=l141 lab=VDDA}
C {lab_pin.sym} 1800 900 0 0 {name=l142 lab=DET}
C {lab_pin.sym} 1840 930 0 0 {name=l143 lab=DETB}
C {lab_pin.sym} 1840 900 0 0 {name=l144 lab=VDDA}
T {minimum, drives one gate} 1780 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 900 0 0 {name=MDIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 870 0 0 {name=l145 lab=DETB}
C {lab_pin.sym} 2060 900 0 0 {name=l146 lab=DET}
C {lab_pin.sym} 2100 930 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 2100 900 0 0 {name=l148 lab=VSS}
T {minimum, drives one gate} 2040 950 0 0 0.2 0.2 {}
T {START-UP BOOST} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l87 lab=GATE}
C {lab_pin.sym} -20 1200 0 0 {name=l88 lab=DET}
C {lab_pin.sym} 20 1230 0 0 {name=l89 lab=SOFT}
C {lab_pin.sym} 20 1200 0 0 {name=l90 lab=VDDA}
T {switch} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1200 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l91 lab=SOFT}
C {lab_pin.sym} 240 1200 0 0 {name=l92 lab=ENBH}
C {lab_pin.sym} 280 1230 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l94 lab=VSS}
T {switch} 220 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1200 0 0 {name=MB3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l103 lab=TAIL}
C {lab_pin.sym} 1020 1200 0 0 {name=l104 lab=DETB}
C {lab_pin.sym} 1060 1230 0 0 {name=l105 lab=BST}
C {lab_pin.sym} 1060 1200 0 0 {name=l106 lab=VSS}
T {switch into the OTA tail} 1000 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1200 0 0 {name=MB2 l=4u w=66u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l107 lab=BST}
C {lab_pin.sym} 1280 1200 0 0 {name=l108 lab=NB}
C {lab_pin.sym} 1320 1230 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 1320 1200 0 0 {name=l110 lab=VSS}
T {tail boost 8.25x bias} 1260 1250 0 0 0.2 0.2 {}
T {PASS DEVICE AND OFF STATE} 0 1380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MP l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l111 lab=VDDA}
C {lab_pin.sym} -20 1500 0 0 {name=l112 lab=GATE}
C {lab_pin.sym} 20 1530 0 0 {name=l113 lab=VREG}
C {lab_pin.sym} 20 1500 0 0 {name=l114 lab=VDDA}
T {gm 1 mS at 90 uA, L=1u for low gds} -40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1500 0 0 {name=MPU l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1470 0 0 {name=l115 lab=VDDA}
C {lab_pin.sym} 240 1500 0 0 {name=l116 lab=ENH}
C {lab_pin.sym} 280 1530 0 0 {name=l117 lab=GATE}
C {lab_pin.sym} 280 1500 0 0 {name=l118 lab=VDDA}
T {fast gate pull-up} 220 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1500 0 0 {name=MPD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1470 0 0 {name=l119 lab=VREG}
C {lab_pin.sym} 500 1500 0 0 {name=l120 lab=ENBH}
C {lab_pin.sym} 540 1530 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 540 1500 0 0 {name=l122 lab=VSS}
T {weak, acts after MPU} 480 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1500 0 0 {name=MBL l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l151 lab=VREG}
C {lab_pin.sym} 760 1500 0 0 {name=l152 lab=VREG}
C {lab_pin.sym} 800 1530 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 800 1500 0 0 {name=l154 lab=VSS}
T {minimum load 9 uA, margin with rings stopped} 740 1550 0 0 0.2 0.2 {}
T {CAPACITORS} 0 1680 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CG model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l123 lab=GATE}
C {lab_pin.sym} 0 1830 0 0 {name=l124 lab=VDDA}
T {3.8 pF dominant pole} -40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1800 0 0 {name=CD model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1770 0 0 {name=l125 lab=VREG}
C {lab_pin.sym} 260 1830 0 0 {name=l126 lab=SOFT}
T {1 pF kick and ramp limit} 220 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1800 0 0 {name=CL model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l127 lab=VREG}
C {lab_pin.sym} 520 1830 0 0 {name=l128 lab=VSS}
T {1.8 pF load} 480 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2340 1800 0 0 {name=CDET model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2340 1770 0 0 {name=l149 lab=DET}
C {lab_pin.sym} 2340 1830 0 0 {name=l150 lab=VSS}
T {60 fF, DET rises slowly so the boosted loop settles first} 2300 1850 0 0 0.2 0.2 {}
T {RESET STATE} 0 1980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MOM l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l155 lab=VDDA}
C {lab_pin.sym} -20 2100 0 0 {name=l156 lab=ENH}
C {lab_pin.sym} 20 2130 0 0 {name=l157 lab=MIR}
C {lab_pin.sym} 20 2100 0 0 {name=l158 lab=VDDA}
T {mirror gate to VDDA} -40 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2100 0 0 {name=MOP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2070 0 0 {name=l159 lab=VDDA}
C {lab_pin.sym} 240 2100 0 0 {name=l160 lab=ENH}
C {lab_pin.sym} 280 2130 0 0 {name=l161 lab=PB}
C {lab_pin.sym} 280 2100 0 0 {name=l162 lab=VDDA}
T {detector load gate to VDDA} 220 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2100 0 0 {name=MOT l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2070 0 0 {name=l163 lab=VDDA}
C {lab_pin.sym} 500 2100 0 0 {name=l164 lab=ENH}
C {lab_pin.sym} 540 2130 0 0 {name=l165 lab=TAIL}
C {lab_pin.sym} 540 2100 0 0 {name=l166 lab=VDDA}
T {OTA tail to VDDA, pair off} 480 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2100 0 0 {name=MOC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2070 0 0 {name=l167 lab=VDDA}
C {lab_pin.sym} 760 2100 0 0 {name=l168 lab=ENH}
C {lab_pin.sym} 800 2130 0 0 {name=l169 lab=CT}
C {lab_pin.sym} 800 2100 0 0 {name=l170 lab=VDDA}
T {detector tail to VDDA} 740 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2100 0 0 {name=MOB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2070 0 0 {name=l171 lab=BST}
C {lab_pin.sym} 1020 2100 0 0 {name=l172 lab=ENBH}
C {lab_pin.sym} 1060 2130 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 1060 2100 0 0 {name=l174 lab=VSS}
T {boost node to VSS} 1000 2150 0 0 0.2 0.2 {}
