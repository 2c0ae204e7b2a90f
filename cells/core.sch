v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -820 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -780 0 0 {name=p4 lab=SWAP}
C {ipin.sym} -600 -740 0 0 {name=p5 lab=VBP}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=VBPC}
C {opin.sym} -600 -660 0 0 {name=p7 lab=VBEL}
C {opin.sym} -600 -620 0 0 {name=p8 lab=VBEH}
C {opin.sym} -600 -580 0 0 {name=p9 lab=VDUM}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPU w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 20 -370 0 0 {name=l2 lab=SU}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDDA}
T {twice the bias unit, so VBEL recovers from the DAC's charge within a phase} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPCU w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=SU}
C {lab_pin.sym} 20 -270 0 0 {name=l6 lab=DU}
C {lab_pin.sym} -20 -300 0 0 {name=l7 lab=VBPC}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VDDA}
T {cascode, same density as the bias cell's} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MPF1 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 320 -370 0 0 {name=l10 lab=SF1}
C {lab_pin.sym} 280 -400 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=VDDA}
T {twice the bias unit, so VBEL recovers from the DAC's charge within a phase} 360 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MPCF1 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l13 lab=SF1}
C {lab_pin.sym} 320 -270 0 0 {name=l14 lab=DF1}
C {lab_pin.sym} 280 -300 0 0 {name=l15 lab=VBPC}
C {lab_pin.sym} 320 -300 0 0 {name=l16 lab=VDDA}
T {cascode, same density as the bias cell's} 360 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MPF2 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 620 -370 0 0 {name=l18 lab=SF2}
C {lab_pin.sym} 580 -400 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 620 -400 0 0 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MPCF2 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l21 lab=SF2}
C {lab_pin.sym} 620 -270 0 0 {name=l22 lab=DF2}
C {lab_pin.sym} 580 -300 0 0 {name=l23 lab=VBPC}
C {lab_pin.sym} 620 -300 0 0 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MPF3 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 920 -370 0 0 {name=l26 lab=SF3}
C {lab_pin.sym} 880 -400 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 920 -400 0 0 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MPCF3 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l29 lab=SF3}
C {lab_pin.sym} 920 -270 0 0 {name=l30 lab=DF3}
C {lab_pin.sym} 880 -300 0 0 {name=l31 lab=VBPC}
C {lab_pin.sym} 920 -300 0 0 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MPF4 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 1220 -370 0 0 {name=l34 lab=SF4}
C {lab_pin.sym} 1180 -400 0 0 {name=l35 lab=VBP}
C {lab_pin.sym} 1220 -400 0 0 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MPCF4 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l37 lab=SF4}
C {lab_pin.sym} 1220 -270 0 0 {name=l38 lab=DF4}
C {lab_pin.sym} 1180 -300 0 0 {name=l39 lab=VBPC}
C {lab_pin.sym} 1220 -300 0 0 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=MPF5 w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 1520 -370 0 0 {name=l42 lab=SF5}
C {lab_pin.sym} 1480 -400 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 1520 -400 0 0 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=MPCF5 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l45 lab=SF5}
C {lab_pin.sym} 1520 -270 0 0 {name=l46 lab=DF5}
C {lab_pin.sym} 1480 -300 0 0 {name=l47 lab=VBPC}
C {lab_pin.sym} 1520 -300 0 0 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=MPD w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 1820 -370 0 0 {name=l50 lab=SD}
C {lab_pin.sym} 1780 -400 0 0 {name=l51 lab=VBP}
C {lab_pin.sym} 1820 -400 0 0 {name=l52 lab=VDDA}
T {same unit, so VDUM sits at VBEL} 1860 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MPCD w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l53 lab=SD}
C {lab_pin.sym} 1820 -270 0 0 {name=l54 lab=VDUM}
C {lab_pin.sym} 1780 -300 0 0 {name=l55 lab=VBPC}
C {lab_pin.sym} 1820 -300 0 0 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MSUA w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l57 lab=DU}
C {lab_pin.sym} 20 -120 0 0 {name=l58 lab=NA}
C {lab_pin.sym} -20 -150 0 0 {name=l59 lab=GA}
C {lab_pin.sym} 20 -150 0 0 {name=l60 lab=DU}
T {steers in state A; well on its source, so the body effect leaves headroom} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -150 0 0 {name=MSUB w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -180 0 0 {name=l61 lab=DU}
C {lab_pin.sym} 170 -120 0 0 {name=l62 lab=NB}
C {lab_pin.sym} 130 -150 0 0 {name=l63 lab=GB}
C {lab_pin.sym} 170 -150 0 0 {name=l64 lab=DU}
T {steers in state B} 210 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=MSF1A w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l65 lab=DF1}
C {lab_pin.sym} 320 -120 0 0 {name=l66 lab=NB}
C {lab_pin.sym} 280 -150 0 0 {name=l67 lab=GA}
C {lab_pin.sym} 320 -150 0 0 {name=l68 lab=DF1}
T {steers in state A; well on its source, so the body effect leaves headroom} 360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -150 0 0 {name=MSF1B w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -180 0 0 {name=l69 lab=DF1}
C {lab_pin.sym} 470 -120 0 0 {name=l70 lab=NA}
C {lab_pin.sym} 430 -150 0 0 {name=l71 lab=GB}
C {lab_pin.sym} 470 -150 0 0 {name=l72 lab=DF1}
T {steers in state B} 510 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=MSF2A w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l73 lab=DF2}
C {lab_pin.sym} 620 -120 0 0 {name=l74 lab=NB}
C {lab_pin.sym} 580 -150 0 0 {name=l75 lab=GA}
C {lab_pin.sym} 620 -150 0 0 {name=l76 lab=DF2}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -150 0 0 {name=MSF2B w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -180 0 0 {name=l77 lab=DF2}
C {lab_pin.sym} 770 -120 0 0 {name=l78 lab=NA}
C {lab_pin.sym} 730 -150 0 0 {name=l79 lab=GB}
C {lab_pin.sym} 770 -150 0 0 {name=l80 lab=DF2}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -150 0 0 {name=MSF3A w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l81 lab=DF3}
C {lab_pin.sym} 920 -120 0 0 {name=l82 lab=NB}
C {lab_pin.sym} 880 -150 0 0 {name=l83 lab=GA}
C {lab_pin.sym} 920 -150 0 0 {name=l84 lab=DF3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -150 0 0 {name=MSF3B w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -180 0 0 {name=l85 lab=DF3}
C {lab_pin.sym} 1070 -120 0 0 {name=l86 lab=NA}
C {lab_pin.sym} 1030 -150 0 0 {name=l87 lab=GB}
C {lab_pin.sym} 1070 -150 0 0 {name=l88 lab=DF3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -150 0 0 {name=MSF4A w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=l89 lab=DF4}
C {lab_pin.sym} 1220 -120 0 0 {name=l90 lab=NB}
C {lab_pin.sym} 1180 -150 0 0 {name=l91 lab=GA}
C {lab_pin.sym} 1220 -150 0 0 {name=l92 lab=DF4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -150 0 0 {name=MSF4B w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -180 0 0 {name=l93 lab=DF4}
C {lab_pin.sym} 1370 -120 0 0 {name=l94 lab=NA}
C {lab_pin.sym} 1330 -150 0 0 {name=l95 lab=GB}
C {lab_pin.sym} 1370 -150 0 0 {name=l96 lab=DF4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -150 0 0 {name=MSF5A w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 0 {name=l97 lab=DF5}
C {lab_pin.sym} 1520 -120 0 0 {name=l98 lab=NB}
C {lab_pin.sym} 1480 -150 0 0 {name=l99 lab=GA}
C {lab_pin.sym} 1520 -150 0 0 {name=l100 lab=DF5}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 -150 0 0 {name=MSF5B w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -180 0 0 {name=l101 lab=DF5}
C {lab_pin.sym} 1670 -120 0 0 {name=l102 lab=NA}
C {lab_pin.sym} 1630 -150 0 0 {name=l103 lab=GB}
C {lab_pin.sym} 1670 -150 0 0 {name=l104 lab=DF5}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 20 -30 0 0 {name=l105 lab=NA}
C {lab_pin.sym} -20 0 0 0 {name=l106 lab=NA}
C {lab_pin.sym} 20 30 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l108 lab=VSS}
T {Nx=1, I in state A and 5 I in state B} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 620 -30 0 0 {name=l109 lab=NB}
C {lab_pin.sym} 580 0 0 0 {name=l110 lab=NB}
C {lab_pin.sym} 620 30 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l112 lab=VSS}
T {Nx=1, 5 I in state A and I in state B} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 1820 -30 0 0 {name=l113 lab=VDUM}
C {lab_pin.sym} 1780 0 0 0 {name=l114 lab=VDUM}
C {lab_pin.sym} 1820 30 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l116 lab=VSS}
T {dummy for idle DAC plates} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=CNA model=cap_cmim w=11.4e-6 l=11.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l117 lab=NA}
C {lab_pin.sym} 0 180 0 0 {name=l118 lab=VSS}
T {0.2 pF, slows QA's own node at each swap} 20 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 150 0 0 {name=CNB model=cap_cmim w=11.4e-6 l=11.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 120 0 0 {name=l119 lab=NB}
C {lab_pin.sym} 600 180 0 0 {name=l120 lab=VSS}
T {0.2 pF, slows QB's own node at each swap} 620 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MLA w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l121 lab=NA}
C {lab_pin.sym} 20 530 0 0 {name=l122 lab=VBEL}
C {lab_pin.sym} -20 500 0 0 {name=l123 lab=GB}
C {lab_pin.sym} 20 500 0 0 {name=l124 lab=VSS}
T {QA to VBEL in state A, a few kohm beside the diode's 20 kohm at slow} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MLB w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l125 lab=NB}
C {lab_pin.sym} 320 530 0 0 {name=l126 lab=VBEL}
C {lab_pin.sym} 280 500 0 0 {name=l127 lab=GA}
C {lab_pin.sym} 320 500 0 0 {name=l128 lab=VSS}
T {QB to VBEL in state B} 360 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MHA w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l129 lab=NB}
C {lab_pin.sym} 620 530 0 0 {name=l130 lab=VBEH}
C {lab_pin.sym} 580 500 0 0 {name=l131 lab=GB}
C {lab_pin.sym} 620 500 0 0 {name=l132 lab=VSS}
T {QB to VBEH in state A} 660 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=MHB w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l133 lab=NA}
C {lab_pin.sym} 920 530 0 0 {name=l134 lab=VBEH}
C {lab_pin.sym} 880 500 0 0 {name=l135 lab=GA}
C {lab_pin.sym} 920 500 0 0 {name=l136 lab=VSS}
T {QA to VBEH in state B} 960 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CDL model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l137 lab=VBEL}
C {lab_pin.sym} 0 830 0 0 {name=l138 lab=VSS}
T {2 pF, takes the Vbe unit's 110 fC each phase with a 60 mV dip} 20 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CDH model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l139 lab=VBEH}
C {lab_pin.sym} 600 830 0 0 {name=l140 lab=VSS}
T {2 pF, takes 16 units joining from VDUM} 620 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CDD model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l141 lab=VDUM}
C {lab_pin.sym} 1800 830 0 0 {name=l142 lab=VSS}
T {1 pF, holds the idle plates' level} 1820 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -400 0 0 {name=MPW1 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l143 lab=VDDA}
C {lab_pin.sym} 2420 -370 0 0 {name=l144 lab=SWB}
C {lab_pin.sym} 2380 -400 0 0 {name=l145 lab=SWAP}
C {lab_pin.sym} 2420 -400 0 0 {name=l146 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -300 0 0 {name=MNW1 w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l147 lab=SWB}
C {lab_pin.sym} 2420 -270 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 2380 -300 0 0 {name=l149 lab=SWAP}
C {lab_pin.sym} 2420 -300 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -400 0 0 {name=MPW2 w=0.5u l=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -430 0 0 {name=l151 lab=VDDA}
C {lab_pin.sym} 2720 -370 0 0 {name=l152 lab=SWD}
C {lab_pin.sym} 2680 -400 0 0 {name=l153 lab=SWB}
C {lab_pin.sym} 2720 -400 0 0 {name=l154 lab=VDDA}
T {long, sets the make-before-break overlap} 2760 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -300 0 0 {name=MNW2 w=0.5u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 0 {name=l155 lab=SWD}
C {lab_pin.sym} 2720 -270 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 2680 -300 0 0 {name=l157 lab=SWB}
C {lab_pin.sym} 2720 -300 0 0 {name=l158 lab=VSS}
T {long, sets the make-before-break overlap} 2760 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -400 0 0 {name=MPW3 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 0 {name=l159 lab=VDDA}
C {lab_pin.sym} 3020 -370 0 0 {name=l160 lab=SWDB}
C {lab_pin.sym} 2980 -400 0 0 {name=l161 lab=SWD}
C {lab_pin.sym} 3020 -400 0 0 {name=l162 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -300 0 0 {name=MNW3 w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 0 {name=l163 lab=SWDB}
C {lab_pin.sym} 3020 -270 0 0 {name=l164 lab=VSS}
C {lab_pin.sym} 2980 -300 0 0 {name=l165 lab=SWD}
C {lab_pin.sym} 3020 -300 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPA1 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l167 lab=VDDA}
C {lab_pin.sym} 2420 30 0 0 {name=l168 lab=GAX}
C {lab_pin.sym} 2380 0 0 0 {name=l169 lab=SWB}
C {lab_pin.sym} 2420 0 0 0 {name=l170 lab=VDDA}
T {weak, slow gate edges} 2460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 100 0 0 {name=MPA2 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l171 lab=GAX}
C {lab_pin.sym} 2420 130 0 0 {name=l172 lab=GA}
C {lab_pin.sym} 2380 100 0 0 {name=l173 lab=SWDB}
C {lab_pin.sym} 2420 100 0 0 {name=l174 lab=VDDA}
T {weak, slow gate edges} 2460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=MNA1 w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l175 lab=GA}
C {lab_pin.sym} 2720 30 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 2680 0 0 0 {name=l177 lab=SWB}
C {lab_pin.sym} 2720 0 0 0 {name=l178 lab=VSS}
T {weak, slow gate edges} 2760 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 100 0 0 {name=MNA2 w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 70 0 0 {name=l179 lab=GA}
C {lab_pin.sym} 2720 130 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 2680 100 0 0 {name=l181 lab=SWDB}
C {lab_pin.sym} 2720 100 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MPB1 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l183 lab=VDDA}
C {lab_pin.sym} 3020 30 0 0 {name=l184 lab=GBX}
C {lab_pin.sym} 2980 0 0 0 {name=l185 lab=SWAP}
C {lab_pin.sym} 3020 0 0 0 {name=l186 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 100 0 0 {name=MPB2 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 0 {name=l187 lab=GBX}
C {lab_pin.sym} 3020 130 0 0 {name=l188 lab=GB}
C {lab_pin.sym} 2980 100 0 0 {name=l189 lab=SWD}
C {lab_pin.sym} 3020 100 0 0 {name=l190 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 0 0 0 {name=MNB1 w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=l191 lab=GB}
C {lab_pin.sym} 3320 30 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} 3280 0 0 0 {name=l193 lab=SWAP}
C {lab_pin.sym} 3320 0 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 100 0 0 {name=MNB2 w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 70 0 0 {name=l195 lab=GB}
C {lab_pin.sym} 3320 130 0 0 {name=l196 lab=VSS}
C {lab_pin.sym} 3280 100 0 0 {name=l197 lab=SWD}
C {lab_pin.sym} 3320 100 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 400 0 0 {name=MPI w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l199 lab=VDDA}
C {lab_pin.sym} 2420 430 0 0 {name=l200 lab=ENB}
C {lab_pin.sym} 2380 400 0 0 {name=l201 lab=EN}
C {lab_pin.sym} 2420 400 0 0 {name=l202 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 500 0 0 {name=MNI w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l203 lab=ENB}
C {lab_pin.sym} 2420 530 0 0 {name=l204 lab=VSS}
C {lab_pin.sym} 2380 500 0 0 {name=l205 lab=EN}
C {lab_pin.sym} 2420 500 0 0 {name=l206 lab=VSS}
T {long to cut leakage when disabled} 2460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 700 0 0 {name=MDL w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 670 0 0 {name=l207 lab=VBEL}
C {lab_pin.sym} 2720 730 0 0 {name=l208 lab=VSS}
C {lab_pin.sym} 2680 700 0 0 {name=l209 lab=ENB}
C {lab_pin.sym} 2720 700 0 0 {name=l210 lab=VSS}
T {long, leaks little onto VBEL at 125 C} 2760 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 700 0 0 {name=MDH w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 670 0 0 {name=l211 lab=VBEH}
C {lab_pin.sym} 2920 730 0 0 {name=l212 lab=VSS}
C {lab_pin.sym} 2880 700 0 0 {name=l213 lab=ENB}
C {lab_pin.sym} 2920 700 0 0 {name=l214 lab=VSS}
T {long, leaks little onto VBEH at 125 C} 2960 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 700 0 0 {name=MDD w=0.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 670 0 0 {name=l215 lab=VDUM}
C {lab_pin.sym} 3120 730 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 3080 700 0 0 {name=l217 lab=ENB}
C {lab_pin.sym} 3120 700 0 0 {name=l218 lab=VSS}
T {long, leaks little onto VDUM at 125 C} 3160 690 0 0 0.2 0.2 {}
T {Self-heating is off (selft=0) on QA, QB and QD. With it on, ngspice's VBIC
thermal limiting met NaN at the DAC's switching edges and stopped the conversion.
The three diodes sit side by side and share their heat, which the per-device
thermal node of the model does not show.
The swap steers every source at its cascode drain, so no cascode drops out,
and each sense switch opens before the steering moves and closes after it.} 0 1000 0 0 0.2 0.2 {}
