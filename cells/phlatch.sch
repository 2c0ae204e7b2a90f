v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=D}
C {ipin.sym} -400 -360 0 0 {name=p4 lab=DB}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=PH1}
C {ipin.sym} -400 -200 0 0 {name=p8 lab=CLR}
C {opin.sym} -400 -280 0 0 {name=p6 lab=Q}
C {opin.sym} -400 -240 0 0 {name=p7 lab=QB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNC w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {write enable, shared by both sides} 40 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PH1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MND w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {write stack, four times the keeper} 240 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=QB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=D}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNDB w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {write stack, four times the keeper} 440 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=DB}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPQ w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {keeper, drives about 150 fF of switch gates} 40 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=QB}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=Q}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MNQ w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeper} 240 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 170 0 0 {name=l17 lab=Q}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 220 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MPQB w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {keeper, drives about 150 fF of switch gates} 440 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNQB w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeper} 40 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=QB}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MNCLR w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clear while PRE is high, so no code reaches the DAC before the first phase 1; twice the keeper nmos, well over the 1u/0.4u pmos keeper, and no current once Q is low} 240 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 370 0 0 {name=l29 lab=Q}
C {lab_pin.sym} 180 400 0 0 {name=l30 lab=CLR}
C {lab_pin.sym} 220 430 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l32 lab=VSS}
