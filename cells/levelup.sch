v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -400 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -280 0 0 {name=p5 lab=OUT}
C {opin.sym} -400 -240 0 0 {name=p6 lab=OUTB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPI w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input inverter on VDDD, wide for 1.08 V gate drive} 40 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=INB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MNI w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input inverter pull-down} 240 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=INB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-down, beats MP1 at 1.08 V gate drive, slow, -40 C} 40 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=OUTB}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull-down, beats MP2 at 1.08 V gate drive, slow, -40 C} 240 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP1 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak cross-coupled load, long for low leakage} 40 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=OUTB}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MP2 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak cross-coupled load, long for low leakage} 240 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 370 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 180 400 0 0 {name=l22 lab=OUTB}
C {lab_pin.sym} 220 430 0 0 {name=l23 lab=OUT}
C {lab_pin.sym} 220 400 0 0 {name=l24 lab=VDDA}
