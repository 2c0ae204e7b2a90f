v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -520 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=CLKH}
C {opin.sym} -400 -400 0 0 {name=p4 lab=PH1}
C {opin.sym} -400 -360 0 0 {name=p5 lab=PH1D}
C {opin.sym} -400 -320 0 0 {name=p6 lab=PH2}
C {opin.sym} -400 -280 0 0 {name=p7 lab=PH2D}
C {opin.sym} -400 -240 0 0 {name=p8 lab=STROBE}
C {opin.sym} -400 -200 0 0 {name=p9 lab=SWAP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPCB w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast, CLKB must fall before PH2B rises} 40 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLKH}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MNCB w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fast, CLKB must fall before PH2B rises} 240 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=CLKH}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP2A w=2u l=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PH2 rise, 30 ns after STROBE falls into 1 pF} 440 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=STROBE}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=P2X}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP2B w=2u l=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PH2 rise, 30 ns after STROBE falls into 1 pF} 640 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=P2X}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=CLKH}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=PH2}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN2A w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {PH2 falls first on CLKH rising} 40 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=PH2}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=CLKH}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN2B w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds PH2 low through phase 1} 240 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=PH2}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=STROBE}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MPRA w=1u l=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {slow, half the PH1D to STROBE gap} 440 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=PH1D}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=RX}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MPRB w=1u l=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {slow, half the PH1D to STROBE gap} 640 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=RX}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=CLKH}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=STROBE_CLR}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNRA w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum} 40 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=STROBE_CLR}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=PH1D}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MNRB w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum} 240 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 370 0 0 {name=l37 lab=STROBE_CLR}
C {lab_pin.sym} 180 400 0 0 {name=l38 lab=CLKH}
C {lab_pin.sym} 220 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MPSA w=1u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {STROBE rise, 30 ns after PH2 falls} 440 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=STROBE_CLR}
C {lab_pin.sym} 420 430 0 0 {name=l43 lab=SX}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MPSB w=1u l=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {STROBE rise, 30 ns after PH2 falls} 640 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 370 0 0 {name=l45 lab=SX}
C {lab_pin.sym} 580 400 0 0 {name=l46 lab=PH2}
C {lab_pin.sym} 620 430 0 0 {name=l47 lab=STROBE}
C {lab_pin.sym} 620 400 0 0 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNSA w=1u l=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long, half the PH1D to STROBE gap} 40 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=STROBE}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=PH2}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MNSB w=1u l=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long, half the PH1D to STROBE gap} 240 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 570 0 0 {name=l53 lab=STROBE}
C {lab_pin.sym} 180 600 0 0 {name=l54 lab=STROBE_CLR}
C {lab_pin.sym} 220 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MP2X w=1u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PH2B rise, well after CLKB falls} 440 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 380 600 0 0 {name=l58 lab=PH2}
C {lab_pin.sym} 420 630 0 0 {name=l59 lab=PH2B}
C {lab_pin.sym} 420 600 0 0 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MN2X w=1u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {slow, half the PH2 to PH2D gap} 640 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 570 0 0 {name=l61 lab=PH2B}
C {lab_pin.sym} 580 600 0 0 {name=l62 lab=PH2}
C {lab_pin.sym} 620 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MP2DA w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PH2D rise into 2 pF, half the PH2 to PH2D gap} 40 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=PH2B}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=PH2D}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MP2DB w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {only holds PH2D high, PH2B does the switching} 240 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 770 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} 180 800 0 0 {name=l70 lab=STROBE}
C {lab_pin.sym} 220 830 0 0 {name=l71 lab=P2DX}
C {lab_pin.sym} 220 800 0 0 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MP2DC w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {only holds PH2D high, PH2B does the switching} 440 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 770 0 0 {name=l73 lab=P2DX}
C {lab_pin.sym} 380 800 0 0 {name=l74 lab=CLKB}
C {lab_pin.sym} 420 830 0 0 {name=l75 lab=PH2D}
C {lab_pin.sym} 420 800 0 0 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MN2DA w=2u l=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {PH2D fall into 2 pF, 30 ns after STROBE rises} 640 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 770 0 0 {name=l77 lab=PH2D}
C {lab_pin.sym} 580 800 0 0 {name=l78 lab=PH2B}
C {lab_pin.sym} 620 830 0 0 {name=l79 lab=N2DX}
C {lab_pin.sym} 620 800 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MN2DB w=2u l=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {PH2D fall into 2 pF, 30 ns after STROBE rises} 40 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=N2DX}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=STROBE}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MN2DC w=2u l=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MN2DB} 240 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 970 0 0 {name=l85 lab=N2DX}
C {lab_pin.sym} 180 1000 0 0 {name=l86 lab=CLKB}
C {lab_pin.sym} 220 1030 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=MP1A w=2u l=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PH1 rise into 1 pF and nine latches, 35 ns} 440 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 970 0 0 {name=l89 lab=VDDA}
C {lab_pin.sym} 380 1000 0 0 {name=l90 lab=PH2D}
C {lab_pin.sym} 420 1030 0 0 {name=l91 lab=P1X}
C {lab_pin.sym} 420 1000 0 0 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MP1B w=2u l=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PH1 rise into 1 pF and nine latches, 35 ns} 640 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 970 0 0 {name=l93 lab=P1X}
C {lab_pin.sym} 580 1000 0 0 {name=l94 lab=CLKB}
C {lab_pin.sym} 620 1030 0 0 {name=l95 lab=PH1}
C {lab_pin.sym} 620 1000 0 0 {name=l96 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MN1A w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {PH1 falls first on CLKH falling} 40 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=PH1}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=CLKB}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MN1B w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds PH1 low through phase 2} 240 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1170 0 0 {name=l101 lab=PH1}
C {lab_pin.sym} 180 1200 0 0 {name=l102 lab=PH2D}
C {lab_pin.sym} 220 1230 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MP1X w=1u l=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {slow, half the PH1 to PH1D gap} 440 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1170 0 0 {name=l105 lab=VDDA}
C {lab_pin.sym} 380 1200 0 0 {name=l106 lab=PH1}
C {lab_pin.sym} 420 1230 0 0 {name=l107 lab=PH1B}
C {lab_pin.sym} 420 1200 0 0 {name=l108 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MN1X w=1u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {slow, half the PH1 to PH1D gap} 640 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1170 0 0 {name=l109 lab=PH1B}
C {lab_pin.sym} 580 1200 0 0 {name=l110 lab=PH1}
C {lab_pin.sym} 620 1230 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MP1D w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PH1D driver into 2 pF} 40 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1370 0 0 {name=l113 lab=VDDA}
C {lab_pin.sym} -20 1400 0 0 {name=l114 lab=PH1B}
C {lab_pin.sym} 20 1430 0 0 {name=l115 lab=PH1D}
C {lab_pin.sym} 20 1400 0 0 {name=l116 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=MN1D w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {PH1D driver into 2 pF} 240 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1370 0 0 {name=l117 lab=PH1D}
C {lab_pin.sym} 180 1400 0 0 {name=l118 lab=PH1B}
C {lab_pin.sym} 220 1430 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 220 1400 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MPW1 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {SWAP latch: PH2 sets, PH1 clears} 40 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1570 0 0 {name=l201 lab=VDDA}
C {lab_pin.sym} -20 1600 0 0 {name=l202 lab=PH2}
C {lab_pin.sym} 20 1630 0 0 {name=l203 lab=WX1}
C {lab_pin.sym} 20 1600 0 0 {name=l204 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1600 0 0 {name=MPW2 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l205 lab=WX1}
C {lab_pin.sym} 180 1600 0 0 {name=l206 lab=SWAP}
C {lab_pin.sym} 220 1630 0 0 {name=l207 lab=SWAPB}
C {lab_pin.sym} 220 1600 0 0 {name=l208 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1600 0 0 {name=MNW1 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l209 lab=SWAPB}
C {lab_pin.sym} 380 1600 0 0 {name=l210 lab=PH2}
C {lab_pin.sym} 420 1630 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 420 1600 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1600 0 0 {name=MNW2 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l213 lab=SWAPB}
C {lab_pin.sym} 580 1600 0 0 {name=l214 lab=SWAP}
C {lab_pin.sym} 620 1630 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 620 1600 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MPW3 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l217 lab=VDDA}
C {lab_pin.sym} -20 1800 0 0 {name=l218 lab=PH1}
C {lab_pin.sym} 20 1830 0 0 {name=l219 lab=WX2}
C {lab_pin.sym} 20 1800 0 0 {name=l220 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1800 0 0 {name=MPW4 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l221 lab=WX2}
C {lab_pin.sym} 180 1800 0 0 {name=l222 lab=SWAPB}
C {lab_pin.sym} 220 1830 0 0 {name=l223 lab=SWAP}
C {lab_pin.sym} 220 1800 0 0 {name=l224 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1800 0 0 {name=MNW3 w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak, SWAP falls midway between PH1 and PH1D} 440 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1770 0 0 {name=l225 lab=SWAP}
C {lab_pin.sym} 380 1800 0 0 {name=l226 lab=PH1}
C {lab_pin.sym} 420 1830 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 420 1800 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1800 0 0 {name=MNW4 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l229 lab=SWAP}
C {lab_pin.sym} 580 1800 0 0 {name=l230 lab=SWAPB}
C {lab_pin.sym} 620 1830 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 620 1800 0 0 {name=l232 lab=VSS}
T {SWAP moves only while every DAC plate floats: it rises behind PH2 and falls
behind PH1, and rests high while the clock is held low.} 0 1950 0 0 0.15 0.15 {}
