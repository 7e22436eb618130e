v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VREG}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 80 0 0 {name=p3 lab=BIASP}
C {opin.sym} -400 120 0 0 {name=p4 lab=BIASN}
T {TWO DROPS: P3 OVER N1} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VREG}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=BIASN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=BIASN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VREG}
T {VSG = VREG - VGS(N1) rises with T and holds the current (Equations 11 and 12 in Section 3 of An area-efficient time-domain CMOS smart temperature sensor using a curvature compensation oscillator)} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=BIASN}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=BIASN}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {NMOS reference, same L as the starving NMOS} 220 50 0 0 0.2 0.2 {}
T {PMOS REFERENCE: P1 FED BY A MIRROR OF N1} 0 180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=VREG}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=BIASP}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=BIASP}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=VREG}
T {PMOS reference, same L as the starving PMOS} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 300 0 0 {name=MN2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 270 0 0 {name=l13 lab=BIASP}
C {lab_pin.sym} 240 300 0 0 {name=l14 lab=BIASN}
C {lab_pin.sym} 280 330 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 280 300 0 0 {name=l16 lab=VSS}
T {copy of N1, one drop in this branch} 220 350 0 0 0.2 0.2 {}
