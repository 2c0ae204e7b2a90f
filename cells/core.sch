v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -680 0 0 {name=p4 lab=VBP}
C {ipin.sym} -600 -640 0 0 {name=p5 lab=VBPC}
C {opin.sym} -600 -600 0 0 {name=p6 lab=VBEL}
C {opin.sym} -600 -560 0 0 {name=p7 lab=VBEH}
C {opin.sym} -600 -520 0 0 {name=p8 lab=VDUM}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPL w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=PL}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDDA}
T {unit source} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPCL w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=PL}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=VBEL}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VDDA}
T {unit cascode} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MPH1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 320 -370 0 0 {name=l11 lab=PH1}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=VDDA}
T {unit source} 360 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MPCH1 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l13 lab=PH1}
C {lab_pin.sym} 280 -300 0 0 {name=l14 lab=VBPC}
C {lab_pin.sym} 320 -270 0 0 {name=l15 lab=VBEH}
C {lab_pin.sym} 320 -300 0 0 {name=l16 lab=VDDA}
T {unit cascode} 360 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MPH2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 580 -400 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 620 -370 0 0 {name=l19 lab=PH2}
C {lab_pin.sym} 620 -400 0 0 {name=l20 lab=VDDA}
T {unit source} 660 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MPCH2 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l21 lab=PH2}
C {lab_pin.sym} 580 -300 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 620 -270 0 0 {name=l23 lab=VBEH}
C {lab_pin.sym} 620 -300 0 0 {name=l24 lab=VDDA}
T {unit cascode} 660 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MPH3 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 880 -400 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 920 -370 0 0 {name=l27 lab=PH3}
C {lab_pin.sym} 920 -400 0 0 {name=l28 lab=VDDA}
T {unit source} 960 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MPCH3 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l29 lab=PH3}
C {lab_pin.sym} 880 -300 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 920 -270 0 0 {name=l31 lab=VBEH}
C {lab_pin.sym} 920 -300 0 0 {name=l32 lab=VDDA}
T {unit cascode} 960 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MPH4 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 1180 -400 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 1220 -370 0 0 {name=l35 lab=PH4}
C {lab_pin.sym} 1220 -400 0 0 {name=l36 lab=VDDA}
T {unit source} 1260 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MPCH4 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l37 lab=PH4}
C {lab_pin.sym} 1180 -300 0 0 {name=l38 lab=VBPC}
C {lab_pin.sym} 1220 -270 0 0 {name=l39 lab=VBEH}
C {lab_pin.sym} 1220 -300 0 0 {name=l40 lab=VDDA}
T {unit cascode} 1260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=MPH5 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 1480 -400 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 1520 -370 0 0 {name=l43 lab=PH5}
C {lab_pin.sym} 1520 -400 0 0 {name=l44 lab=VDDA}
T {unit source} 1560 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=MPCH5 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l45 lab=PH5}
C {lab_pin.sym} 1480 -300 0 0 {name=l46 lab=VBPC}
C {lab_pin.sym} 1520 -270 0 0 {name=l47 lab=VBEH}
C {lab_pin.sym} 1520 -300 0 0 {name=l48 lab=VDDA}
T {unit cascode} 1560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=MPD w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 1780 -400 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 1820 -370 0 0 {name=l51 lab=PD}
C {lab_pin.sym} 1820 -400 0 0 {name=l52 lab=VDDA}
T {unit source} 1860 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MPCD w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l53 lab=PD}
C {lab_pin.sym} 1780 -300 0 0 {name=l54 lab=VBPC}
C {lab_pin.sym} 1820 -270 0 0 {name=l55 lab=VDUM}
C {lab_pin.sym} 1820 -300 0 0 {name=l56 lab=VDDA}
T {unit cascode} 1860 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QL model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 -30 0 0 {name=l57 lab=VBEL}
C {lab_pin.sym} -20 0 0 0 {name=l58 lab=VBEL}
C {lab_pin.sym} 20 30 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l60 lab=VSS}
T {Nx=1 at I} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 620 -30 0 0 {name=l61 lab=VBEH}
C {lab_pin.sym} 580 0 0 0 {name=l62 lab=VBEH}
C {lab_pin.sym} 620 30 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l64 lab=VSS}
T {Nx=1 at 5 I} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1820 -30 0 0 {name=l65 lab=VDUM}
C {lab_pin.sym} 1780 0 0 0 {name=l66 lab=VDUM}
C {lab_pin.sym} 1820 30 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l68 lab=VSS}
T {dummy for idle DAC plates} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CDL model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l200 lab=VBEL}
C {lab_pin.sym} 0 330 0 0 {name=l201 lab=VSS}
T {2 pF, takes the Vbe unit's 110 fC each phase with a 60 mV dip} 20 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CDH model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l202 lab=VBEH}
C {lab_pin.sym} 600 330 0 0 {name=l203 lab=VSS}
T {2 pF, takes 16 units joining from VDUM} 620 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=CDD model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l204 lab=VDUM}
C {lab_pin.sym} 1800 330 0 0 {name=l205 lab=VSS}
T {1 pF, holds the idle plates' level} 1820 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -400 0 0 {name=MPI w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} 2380 -400 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 2420 -370 0 0 {name=l71 lab=ENB}
C {lab_pin.sym} 2420 -400 0 0 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -100 0 0 {name=MNI w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l73 lab=ENB}
C {lab_pin.sym} 2380 -100 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 2420 -70 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2420 -100 0 0 {name=l76 lab=VSS}
T {long to cut leakage when disabled} 2460 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 100 0 0 {name=MDL w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 70 0 0 {name=l77 lab=VBEL}
C {lab_pin.sym} 2680 100 0 0 {name=l78 lab=ENB}
C {lab_pin.sym} 2720 130 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2720 100 0 0 {name=l80 lab=VSS}
T {long, leaks little onto VBEL at 125 C} 2760 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 100 0 0 {name=MDH w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 70 0 0 {name=l81 lab=VBEH}
C {lab_pin.sym} 2880 100 0 0 {name=l82 lab=ENB}
C {lab_pin.sym} 2920 130 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2920 100 0 0 {name=l84 lab=VSS}
T {long, leaks little onto VBEH at 125 C} 2960 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 100 0 0 {name=MDD w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 70 0 0 {name=l85 lab=VDUM}
C {lab_pin.sym} 3080 100 0 0 {name=l86 lab=ENB}
C {lab_pin.sym} 3120 130 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 3120 100 0 0 {name=l88 lab=VSS}
T {Self-heating is off (selft=0) on QL, QH and QD. With it on, ngspice's VBIC
thermal limiting met NaN at the DAC's switching edges and stopped the conversion.
The three diodes sit side by side and share their heat, which the per-device
thermal node of the model does not show.} 0 200 0 0 0.2 0.2 {}
