v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1200 0 0 {name=p1 lab=VA1}
C {iopin.sym} -600 -1160 0 0 {name=p2 lab=VA2}
C {iopin.sym} -600 -1120 0 0 {name=p3 lab=VB1}
C {iopin.sym} -600 -1080 0 0 {name=p4 lab=VB2}
C {iopin.sym} -600 -1040 0 0 {name=p5 lab=VDUM}
C {iopin.sym} -600 -1000 0 0 {name=p6 lab=VSS}
C {iopin.sym} -600 -960 0 0 {name=p7 lab=TOP}
C {ipin.sym} -600 -920 0 0 {name=p8 lab=CODE4}
C {ipin.sym} -600 -880 0 0 {name=p9 lab=CODE3}
C {ipin.sym} -600 -840 0 0 {name=p10 lab=CODE2}
C {ipin.sym} -600 -800 0 0 {name=p11 lab=CODE1}
C {ipin.sym} -600 -760 0 0 {name=p12 lab=CODE0}
C {ipin.sym} -600 -720 0 0 {name=p13 lab=CODEB4}
C {ipin.sym} -600 -680 0 0 {name=p14 lab=CODEB3}
C {ipin.sym} -600 -640 0 0 {name=p15 lab=CODEB2}
C {ipin.sym} -600 -600 0 0 {name=p16 lab=CODEB1}
C {ipin.sym} -600 -560 0 0 {name=p17 lab=CODEB0}
C {ipin.sym} -600 -520 0 0 {name=p18 lab=GUARD}
C {ipin.sym} -600 -480 0 0 {name=p19 lab=GUARDB}
C {ipin.sym} -600 -440 0 0 {name=p20 lab=FINE}
C {ipin.sym} -600 -400 0 0 {name=p21 lab=FINEB}
C {ipin.sym} -600 -360 0 0 {name=p22 lab=BSD}
C {ipin.sym} -600 -320 0 0 {name=p23 lab=BSDB}
C {ipin.sym} -600 -280 0 0 {name=p24 lab=PH1D}
C {ipin.sym} -600 -240 0 0 {name=p25 lab=PH2D}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=CV model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {Vbe unit, Cs} 20 -660 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 -570 0 0 {name=l2 lab=BV}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MV1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Vbe unit to VA1 in phase 1} 60 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=BV}
C {lab_pin.sym} -20 -400 0 0 {name=l4 lab=PH1D}
C {lab_pin.sym} 20 -370 0 0 {name=l5 lab=VA1}
C {lab_pin.sym} 20 -400 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -400 0 0 {name=MV2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Vbe unit to VA2 in phase 2} 260 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -430 0 0 {name=l7 lab=BV}
C {lab_pin.sym} 180 -400 0 0 {name=l8 lab=PH2D}
C {lab_pin.sym} 220 -370 0 0 {name=l9 lab=VA2}
C {lab_pin.sym} 220 -400 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=MB1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {phase bus, carries up to 33 units} 460 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -430 0 0 {name=l11 lab=BUS}
C {lab_pin.sym} 380 -400 0 0 {name=l12 lab=PH1D}
C {lab_pin.sym} 420 -370 0 0 {name=l13 lab=VB1}
C {lab_pin.sym} 420 -400 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -400 0 0 {name=MB2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l15 lab=BUS}
C {lab_pin.sym} 580 -400 0 0 {name=l16 lab=PH2D}
C {lab_pin.sym} 620 -370 0 0 {name=l17 lab=VB2}
C {lab_pin.sym} 620 -400 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C16_1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {group of 16, one instance a unit} 20 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l19 lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l20 lab=B16}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C16_2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l21 lab=TOP}
C {lab_pin.sym} 100 30 0 0 {name=l22 lab=B16}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C16_3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l23 lab=TOP}
C {lab_pin.sym} 200 30 0 0 {name=l24 lab=B16}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C16_4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l25 lab=TOP}
C {lab_pin.sym} 300 30 0 0 {name=l26 lab=B16}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C16_5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l27 lab=TOP}
C {lab_pin.sym} 400 30 0 0 {name=l28 lab=B16}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C16_6 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l29 lab=TOP}
C {lab_pin.sym} 500 30 0 0 {name=l30 lab=B16}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C16_7 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l31 lab=TOP}
C {lab_pin.sym} 600 30 0 0 {name=l32 lab=B16}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C16_8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l33 lab=TOP}
C {lab_pin.sym} 700 30 0 0 {name=l34 lab=B16}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C16_9 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l35 lab=TOP}
C {lab_pin.sym} 800 30 0 0 {name=l36 lab=B16}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C16_10 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l37 lab=TOP}
C {lab_pin.sym} 900 30 0 0 {name=l38 lab=B16}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C16_11 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l39 lab=TOP}
C {lab_pin.sym} 1000 30 0 0 {name=l40 lab=B16}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C16_12 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l41 lab=TOP}
C {lab_pin.sym} 1100 30 0 0 {name=l42 lab=B16}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C16_13 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l43 lab=TOP}
C {lab_pin.sym} 1200 30 0 0 {name=l44 lab=B16}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C16_14 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l45 lab=TOP}
C {lab_pin.sym} 1300 30 0 0 {name=l46 lab=B16}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C16_15 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l47 lab=TOP}
C {lab_pin.sym} 1400 30 0 0 {name=l48 lab=B16}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C16_16 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l49 lab=TOP}
C {lab_pin.sym} 1500 30 0 0 {name=l50 lab=B16}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MS16 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {select, R*C equal across groups} 60 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l51 lab=B16}
C {lab_pin.sym} -20 200 0 0 {name=l52 lab=CODE4}
C {lab_pin.sym} 20 230 0 0 {name=l53 lab=BUS}
C {lab_pin.sym} 20 200 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MP16 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {idle on VDUM, within dVbe of its next source} 260 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 0 {name=l55 lab=B16}
C {lab_pin.sym} 180 200 0 0 {name=l56 lab=CODEB4}
C {lab_pin.sym} 220 230 0 0 {name=l57 lab=VDUM}
C {lab_pin.sym} 220 200 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C8_1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {group of 8, one instance a unit} 20 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 370 0 0 {name=l59 lab=TOP}
C {lab_pin.sym} 0 430 0 0 {name=l60 lab=B8}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=C8_2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l61 lab=TOP}
C {lab_pin.sym} 100 430 0 0 {name=l62 lab=B8}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=C8_3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l63 lab=TOP}
C {lab_pin.sym} 200 430 0 0 {name=l64 lab=B8}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=C8_4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l65 lab=TOP}
C {lab_pin.sym} 300 430 0 0 {name=l66 lab=B8}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C8_5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l67 lab=TOP}
C {lab_pin.sym} 400 430 0 0 {name=l68 lab=B8}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=C8_6 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l69 lab=TOP}
C {lab_pin.sym} 500 430 0 0 {name=l70 lab=B8}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C8_7 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l71 lab=TOP}
C {lab_pin.sym} 600 430 0 0 {name=l72 lab=B8}
C {sg13g2_pr/cap_cmim.sym} 700 400 0 0 {name=C8_8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l73 lab=TOP}
C {lab_pin.sym} 700 430 0 0 {name=l74 lab=B8}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MS8 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l75 lab=B8}
C {lab_pin.sym} -20 600 0 0 {name=l76 lab=CODE3}
C {lab_pin.sym} 20 630 0 0 {name=l77 lab=BUS}
C {lab_pin.sym} 20 600 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MP8 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l79 lab=B8}
C {lab_pin.sym} 180 600 0 0 {name=l80 lab=CODEB3}
C {lab_pin.sym} 220 630 0 0 {name=l81 lab=VDUM}
C {lab_pin.sym} 220 600 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C4_1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {group of 4, one instance a unit} 20 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 770 0 0 {name=l83 lab=TOP}
C {lab_pin.sym} 0 830 0 0 {name=l84 lab=B4}
C {sg13g2_pr/cap_cmim.sym} 100 800 0 0 {name=C4_2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 770 0 0 {name=l85 lab=TOP}
C {lab_pin.sym} 100 830 0 0 {name=l86 lab=B4}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=C4_3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l87 lab=TOP}
C {lab_pin.sym} 200 830 0 0 {name=l88 lab=B4}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=C4_4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l89 lab=TOP}
C {lab_pin.sym} 300 830 0 0 {name=l90 lab=B4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MS4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l91 lab=B4}
C {lab_pin.sym} -20 1000 0 0 {name=l92 lab=CODE2}
C {lab_pin.sym} 20 1030 0 0 {name=l93 lab=BUS}
C {lab_pin.sym} 20 1000 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MP4 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l95 lab=B4}
C {lab_pin.sym} 180 1000 0 0 {name=l96 lab=CODEB2}
C {lab_pin.sym} 220 1030 0 0 {name=l97 lab=VDUM}
C {lab_pin.sym} 220 1000 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C2_1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {group of 2, one instance a unit} 20 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 0 {name=l99 lab=TOP}
C {lab_pin.sym} 0 1230 0 0 {name=l100 lab=B2}
C {sg13g2_pr/cap_cmim.sym} 100 1200 0 0 {name=C2_2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1170 0 0 {name=l101 lab=TOP}
C {lab_pin.sym} 100 1230 0 0 {name=l102 lab=B2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MS2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l103 lab=B2}
C {lab_pin.sym} -20 1400 0 0 {name=l104 lab=CODE1}
C {lab_pin.sym} 20 1430 0 0 {name=l105 lab=BUS}
C {lab_pin.sym} 20 1400 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=MP2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l107 lab=B2}
C {lab_pin.sym} 180 1400 0 0 {name=l108 lab=CODEB1}
C {lab_pin.sym} 220 1430 0 0 {name=l109 lab=VDUM}
C {lab_pin.sym} 220 1400 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C1_1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {group of 1, one instance a unit} 20 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1570 0 0 {name=l111 lab=TOP}
C {lab_pin.sym} 0 1630 0 0 {name=l112 lab=B1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MS1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l113 lab=B1}
C {lab_pin.sym} -20 1800 0 0 {name=l114 lab=CODE0}
C {lab_pin.sym} 20 1830 0 0 {name=l115 lab=BUS}
C {lab_pin.sym} 20 1800 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1800 0 0 {name=MP1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l117 lab=B1}
C {lab_pin.sym} 180 1800 0 0 {name=l118 lab=CODEB0}
C {lab_pin.sym} 220 1830 0 0 {name=l119 lab=VDUM}
C {lab_pin.sym} 220 1800 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CG model=cap_cmim w=7.07e-6 l=7.07e-6 m=1 spiceprefix=X}
T {half unit, guard step} 2020 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -30 0 0 {name=l121 lab=TOP}
C {lab_pin.sym} 2000 30 0 0 {name=l122 lab=BG}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MSG w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l123 lab=BG}
C {lab_pin.sym} 1980 200 0 0 {name=l124 lab=GUARD}
C {lab_pin.sym} 2020 230 0 0 {name=l125 lab=BUS}
C {lab_pin.sym} 2020 200 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MPG w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l127 lab=BG}
C {lab_pin.sym} 2180 200 0 0 {name=l128 lab=GUARDB}
C {lab_pin.sym} 2220 230 0 0 {name=l129 lab=VDUM}
C {lab_pin.sym} 2220 200 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=CF_1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {feedback, two units} 2020 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 370 0 0 {name=l131 lab=TOP}
C {lab_pin.sym} 2000 430 0 0 {name=l132 lab=BF}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=CF_2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l133 lab=TOP}
C {lab_pin.sym} 2100 430 0 0 {name=l134 lab=BF}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MSF1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {selected only when FINE and BSD} 2060 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 0 {name=l135 lab=BF}
C {lab_pin.sym} 1980 600 0 0 {name=l136 lab=FINE}
C {lab_pin.sym} 2020 630 0 0 {name=l137 lab=FS}
C {lab_pin.sym} 2020 600 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 600 0 0 {name=MSF2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l139 lab=FS}
C {lab_pin.sym} 2180 600 0 0 {name=l140 lab=BSD}
C {lab_pin.sym} 2220 630 0 0 {name=l141 lab=BUS}
C {lab_pin.sym} 2220 600 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MPF1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l143 lab=BF}
C {lab_pin.sym} 2380 600 0 0 {name=l144 lab=FINEB}
C {lab_pin.sym} 2420 630 0 0 {name=l145 lab=VDUM}
C {lab_pin.sym} 2420 600 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 600 0 0 {name=MPF2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l147 lab=BF}
C {lab_pin.sym} 2580 600 0 0 {name=l148 lab=BSDB}
C {lab_pin.sym} 2620 630 0 0 {name=l149 lab=VDUM}
C {lab_pin.sym} 2620 600 0 0 {name=l150 lab=VSS}
