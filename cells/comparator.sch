v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -640 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 -600 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p4 lab=IN1P}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=IN1N}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=IN2P}
C {ipin.sym} -400 -440 0 0 {name=p7 lab=IN2N}
C {ipin.sym} -400 -400 0 0 {name=p8 lab=STROBE}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=PH1}
C {ipin.sym} -400 -340 0 0 {name=p13 lab=PH2}
C {opin.sym} -400 -320 0 0 {name=p10 lab=BSD}
C {opin.sym} -400 -280 0 0 {name=p11 lab=BSDB}
C {opin.sym} -400 -240 0 0 {name=p12 lab=DOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MT w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small tail, slower discharge for more preamp gain} 40 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=STROBE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1P w=120u l=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {300 um2 for offset, wide for gm/Id} 240 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=XP}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=G1P}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2P w=120u l=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {300 um2 for offset, wide for gm/Id} 440 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=XP}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=G2P}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M1N w=120u l=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {300 um2 for offset, wide for gm/Id} 640 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=XM}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=G1N}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M2N w=120u l=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {300 um2 for offset, wide for gm/Id} 840 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=XM}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=G2N}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MLA w=16u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {latch nmos, 32 um2 for offset} 40 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=OA}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=OB}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=XP}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MLB w=16u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {latch nmos, 32 um2 for offset} 240 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=OB}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=OA}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=XM}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MPA w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {latch pmos, 8 um2 for offset} 440 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=OB}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=OA}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MPB w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {latch pmos, 8 um2 for offset} 640 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=OA}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=OB}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MRA w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset, settles in a few ns} 840 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=STROBE}
C {lab_pin.sym} 820 230 0 0 {name=l39 lab=OA}
C {lab_pin.sym} 820 200 0 0 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MRB w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset, settles in a few ns} 40 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=STROBE}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=OB}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MRXP w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset, clears memory on XP} 240 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 370 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 180 400 0 0 {name=l46 lab=STROBE}
C {lab_pin.sym} 220 430 0 0 {name=l47 lab=XP}
C {lab_pin.sym} 220 400 0 0 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MRXM w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset, clears memory on XM} 440 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 380 400 0 0 {name=l50 lab=STROBE}
C {lab_pin.sym} 420 430 0 0 {name=l51 lab=XM}
C {lab_pin.sym} 420 400 0 0 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MIA1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer, keeps the latch state off OA} 640 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 370 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 580 400 0 0 {name=l54 lab=OA}
C {lab_pin.sym} 620 430 0 0 {name=l55 lab=SA}
C {lab_pin.sym} 620 400 0 0 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MIA2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {buffer} 840 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 370 0 0 {name=l57 lab=SA}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=OA}
C {lab_pin.sym} 820 430 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MIB1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer, keeps the latch state off OB} 40 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=OB}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=SB}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MIB2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {buffer} 240 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 570 0 0 {name=l65 lab=SB}
C {lab_pin.sym} 180 600 0 0 {name=l66 lab=OB}
C {lab_pin.sym} 220 630 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MSA1 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {series pair, twice the nmos} 440 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} 380 600 0 0 {name=l70 lab=SB}
C {lab_pin.sym} 420 630 0 0 {name=l71 lab=SAX}
C {lab_pin.sym} 420 600 0 0 {name=l72 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MSA2 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {series pair, twice the nmos} 640 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 570 0 0 {name=l73 lab=SAX}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=QB}
C {lab_pin.sym} 620 630 0 0 {name=l75 lab=Q}
C {lab_pin.sym} 620 600 0 0 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MSA3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum} 840 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l77 lab=Q}
C {lab_pin.sym} 780 600 0 0 {name=l78 lab=SB}
C {lab_pin.sym} 820 630 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MSA4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum} 40 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l81 lab=Q}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 20 830 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MSB1 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {series pair, twice the nmos} 240 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 770 0 0 {name=l85 lab=VDDA}
C {lab_pin.sym} 180 800 0 0 {name=l86 lab=SA}
C {lab_pin.sym} 220 830 0 0 {name=l87 lab=SBX}
C {lab_pin.sym} 220 800 0 0 {name=l88 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MSB2 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {series pair, twice the nmos} 440 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 770 0 0 {name=l89 lab=SBX}
C {lab_pin.sym} 380 800 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 420 830 0 0 {name=l91 lab=QB}
C {lab_pin.sym} 420 800 0 0 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MSB3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum} 640 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 770 0 0 {name=l93 lab=QB}
C {lab_pin.sym} 580 800 0 0 {name=l94 lab=SA}
C {lab_pin.sym} 620 830 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MSB4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum} 840 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 770 0 0 {name=l97 lab=QB}
C {lab_pin.sym} 780 800 0 0 {name=l98 lab=Q}
C {lab_pin.sym} 820 830 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MFC w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {write enable while PH1 is high} 40 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 0 {name=l101 lab=FX}
C {lab_pin.sym} -20 1000 0 0 {name=l102 lab=PH1}
C {lab_pin.sym} 20 1030 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MFD w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {write stack, four times the keeper} 240 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 970 0 0 {name=l105 lab=BSDB}
C {lab_pin.sym} 180 1000 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 220 1030 0 0 {name=l107 lab=FX}
C {lab_pin.sym} 220 1000 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MFDB w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {write stack, four times the keeper} 440 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 970 0 0 {name=l109 lab=BSD}
C {lab_pin.sym} 380 1000 0 0 {name=l110 lab=QB}
C {lab_pin.sym} 420 1030 0 0 {name=l111 lab=FX}
C {lab_pin.sym} 420 1000 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MFP1 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {keeper, drives the feedback switch gates} 640 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 970 0 0 {name=l113 lab=VDDA}
C {lab_pin.sym} 580 1000 0 0 {name=l114 lab=BSDB}
C {lab_pin.sym} 620 1030 0 0 {name=l115 lab=BSD}
C {lab_pin.sym} 620 1000 0 0 {name=l116 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MFN1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeper} 840 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 970 0 0 {name=l117 lab=BSD}
C {lab_pin.sym} 780 1000 0 0 {name=l118 lab=BSDB}
C {lab_pin.sym} 820 1030 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MFP2 w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {keeper, drives the feedback switch gates} 40 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=VDDA}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=BSD}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=BSDB}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MFN2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeper} 240 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1170 0 0 {name=l125 lab=BSDB}
C {lab_pin.sym} 180 1200 0 0 {name=l126 lab=BSD}
C {lab_pin.sym} 220 1230 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MOP w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {on VDDD, stays off while QB is at VDDA} 440 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1170 0 0 {name=l129 lab=VDDD}
C {lab_pin.sym} 380 1200 0 0 {name=l130 lab=QB}
C {lab_pin.sym} 420 1230 0 0 {name=l131 lab=DOUT}
C {lab_pin.sym} 420 1200 0 0 {name=l132 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MON w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv gate takes VDDA, output swings to VDDD only} 640 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1170 0 0 {name=l133 lab=DOUT}
C {lab_pin.sym} 580 1200 0 0 {name=l134 lab=QB}
C {lab_pin.sym} 620 1230 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MH1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens on PH2, so the strobe kick stays off the integrators} 40 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -330 0 0 {name=lh1 lab=IN1P}
C {lab_pin.sym} -20 -300 0 0 {name=lh2 lab=PH2}
C {lab_pin.sym} 20 -270 0 0 {name=lh3 lab=G1P}
C {lab_pin.sym} 20 -300 0 0 {name=lh4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=MH2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=lh5 lab=IN2P}
C {lab_pin.sym} 180 -300 0 0 {name=lh6 lab=PH2}
C {lab_pin.sym} 220 -270 0 0 {name=lh7 lab=G2P}
C {lab_pin.sym} 220 -300 0 0 {name=lh8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=MH3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=lh9 lab=IN1N}
C {lab_pin.sym} 380 -300 0 0 {name=lh10 lab=PH2}
C {lab_pin.sym} 420 -270 0 0 {name=lh11 lab=G1N}
C {lab_pin.sym} 420 -300 0 0 {name=lh12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=MH4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=lh13 lab=IN2N}
C {lab_pin.sym} 580 -300 0 0 {name=lh14 lab=PH2}
C {lab_pin.sym} 620 -270 0 0 {name=lh15 lab=G2N}
C {lab_pin.sym} 620 -300 0 0 {name=lh16 lab=VSS}
