v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=EN}
C {opin.sym} -600 -680 0 0 {name=p4 lab=VBP}
C {opin.sym} -600 -640 0 0 {name=p5 lab=VBPC}
C {opin.sym} -600 -600 0 0 {name=p6 lab=VBN}
C {opin.sym} -600 -560 0 0 {name=p7 lab=VBNC}
C {opin.sym} -600 -520 0 0 {name=p8 lab=VCM}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MP1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=P1}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDDA}
T {unit source} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPC1 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=P1}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=G1}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VDDA}
T {unit cascode} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MNC1 w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=G1}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=VBNC}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=N1}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=VSS}
T {cascode} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 w=8u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=G1}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=VSS}
T {wide, near weak inversion} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=MP2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 480 -400 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 520 -370 0 0 {name=l19 lab=P2}
C {lab_pin.sym} 520 -400 0 0 {name=l20 lab=VDDA}
T {unit source, defines VBP} 560 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=MPC2 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l21 lab=P2}
C {lab_pin.sym} 480 -300 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 520 -270 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 520 -300 0 0 {name=l24 lab=VDDA}
T {unit cascode} 560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 -200 0 0 {name=RCP w=0.5e-6 l=125u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -230 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} 520 -170 0 0 {name=l26 lab=VBPC}
T {sets VBPC so the PMOS unit keeps about 0.35 V} 580 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MNC2 w=32u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l27 lab=VBPC}
C {lab_pin.sym} 480 -100 0 0 {name=l28 lab=VBNC}
C {lab_pin.sym} 520 -70 0 0 {name=l29 lab=N2}
C {lab_pin.sym} 520 -100 0 0 {name=l30 lab=VSS}
T {cascode} 560 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MN2 w=32u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l31 lab=N2}
C {lab_pin.sym} 480 0 0 0 {name=l32 lab=G1}
C {lab_pin.sym} 520 30 0 0 {name=l33 lab=RS}
C {lab_pin.sym} 520 0 0 0 {name=l34 lab=VSS}
T {four times MN1} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 100 0 0 {name=RSET w=0.5e-6 l=15.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 70 0 0 {name=l35 lab=RS}
C {lab_pin.sym} 520 130 0 0 {name=l36 lab=VSS}
T {sets 1 uA at typical} 580 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MP5 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 980 -400 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1020 -370 0 0 {name=l39 lab=P5}
C {lab_pin.sym} 1020 -400 0 0 {name=l40 lab=VDDA}
T {unit source} 1060 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MPC5 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l41 lab=P5}
C {lab_pin.sym} 980 -300 0 0 {name=l42 lab=VBPC}
C {lab_pin.sym} 1020 -270 0 0 {name=l43 lab=VBNC}
C {lab_pin.sym} 1020 -300 0 0 {name=l44 lab=VDDA}
T {unit cascode} 1060 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1020 -200 0 0 {name=RCN w=0.5e-6 l=125u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -230 0 0 {name=l45 lab=VBNC}
C {lab_pin.sym} 1020 -170 0 0 {name=l46 lab=VBN}
T {sets VBNC so the NMOS unit keeps about 0.35 V} 1080 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MNC5 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} 980 -100 0 0 {name=l48 lab=VBNC}
C {lab_pin.sym} 1020 -70 0 0 {name=l49 lab=N5}
C {lab_pin.sym} 1020 -100 0 0 {name=l50 lab=VSS}
T {unit cascode} 1060 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MN5 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l51 lab=N5}
C {lab_pin.sym} 980 0 0 0 {name=l52 lab=VBN}
C {lab_pin.sym} 1020 30 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l54 lab=VSS}
T {unit sink, defines VBN} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=MP6 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l55 lab=VDDA}
C {lab_pin.sym} 1280 -400 0 0 {name=l56 lab=VBP}
C {lab_pin.sym} 1320 -370 0 0 {name=l57 lab=P6}
C {lab_pin.sym} 1320 -400 0 0 {name=l58 lab=VDDA}
T {half unit, to save current} 1360 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=MPC6 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l59 lab=P6}
C {lab_pin.sym} 1280 -300 0 0 {name=l60 lab=VBPC}
C {lab_pin.sym} 1320 -270 0 0 {name=l61 lab=VCM}
C {lab_pin.sym} 1320 -300 0 0 {name=l62 lab=VDDA}
T {half unit cascode} 1360 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1320 -200 0 0 {name=RCM w=0.5e-6 l=60u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -230 0 0 {name=l63 lab=VCM}
C {lab_pin.sym} 1320 -170 0 0 {name=l64 lab=NCM}
T {PTAT drop, sets VCM near 1.2 V} 1380 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=MCM w=0.5u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l65 lab=NCM}
C {lab_pin.sym} 1280 -100 0 0 {name=l66 lab=NCM}
C {lab_pin.sym} 1320 -70 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1320 -100 0 0 {name=l68 lab=VSS}
T {long diode, Vgs near threshold; an npn13G2 here stalled the simulator} 1360 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=MSP1 w=0.5u l=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} 1480 -400 0 0 {name=l70 lab=ENB}
C {lab_pin.sym} 1520 -370 0 0 {name=l71 lab=S1}
C {lab_pin.sym} 1520 -400 0 0 {name=l72 lab=VDDA}
T {weak pull-up, on only while enabled} 1560 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=MSP2 w=0.5u l=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l73 lab=S1}
C {lab_pin.sym} 1480 -300 0 0 {name=l74 lab=VBNC}
C {lab_pin.sym} 1520 -270 0 0 {name=l75 lab=S}
C {lab_pin.sym} 1520 -300 0 0 {name=l76 lab=VDDA}
T {weaker once VBNC is up} 1560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 0 {name=MSN w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l77 lab=S}
C {lab_pin.sym} 1480 -100 0 0 {name=l78 lab=VBN}
C {lab_pin.sym} 1520 -70 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1520 -100 0 0 {name=l80 lab=VSS}
T {sense, outruns the pull-up at slow} 1560 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -100 0 0 {name=MSD w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 0 {name=l81 lab=S}
C {lab_pin.sym} 1680 -100 0 0 {name=l82 lab=ENB}
C {lab_pin.sym} 1720 -70 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1720 -100 0 0 {name=l84 lab=VSS}
T {holds S low when disabled} 1760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -100 0 0 {name=MSK w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 0 {name=l85 lab=VBPC}
C {lab_pin.sym} 1880 -100 0 0 {name=l86 lab=S}
C {lab_pin.sym} 1920 -70 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1920 -100 0 0 {name=l88 lab=VSS}
T {kick, pulls VBPC and VBP down} 1960 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -400 0 0 {name=MPI w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -430 0 0 {name=l89 lab=VDDA}
C {lab_pin.sym} 2280 -400 0 0 {name=l90 lab=EN}
C {lab_pin.sym} 2320 -370 0 0 {name=l91 lab=ENB}
C {lab_pin.sym} 2320 -400 0 0 {name=l92 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -100 0 0 {name=MNI w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 0 {name=l93 lab=ENB}
C {lab_pin.sym} 2280 -100 0 0 {name=l94 lab=EN}
C {lab_pin.sym} 2320 -70 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2320 -100 0 0 {name=l96 lab=VSS}
T {long to cut leakage when disabled} 2360 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -400 0 0 {name=MKP w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -430 0 0 {name=l97 lab=VDDA}
C {lab_pin.sym} 2680 -400 0 0 {name=l98 lab=EN}
C {lab_pin.sym} 2720 -370 0 0 {name=l99 lab=VBP}
C {lab_pin.sym} 2720 -400 0 0 {name=l100 lab=VDDA}
T {clamp} 2760 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -400 0 0 {name=MKPC w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -430 0 0 {name=l101 lab=VDDA}
C {lab_pin.sym} 2880 -400 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 2920 -370 0 0 {name=l103 lab=VBPC}
C {lab_pin.sym} 2920 -400 0 0 {name=l104 lab=VDDA}
T {clamp} 2960 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -100 0 0 {name=MKN w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 0 {name=l105 lab=VBN}
C {lab_pin.sym} 2680 -100 0 0 {name=l106 lab=ENB}
C {lab_pin.sym} 2720 -70 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2720 -100 0 0 {name=l108 lab=VSS}
T {clamp} 2760 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -100 0 0 {name=MKNC w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 0 {name=l109 lab=VBNC}
C {lab_pin.sym} 2880 -100 0 0 {name=l110 lab=ENB}
C {lab_pin.sym} 2920 -70 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2920 -100 0 0 {name=l112 lab=VSS}
T {clamp} 2960 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -100 0 0 {name=MKCM w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -130 0 0 {name=l113 lab=VCM}
C {lab_pin.sym} 3080 -100 0 0 {name=l114 lab=ENB}
C {lab_pin.sym} 3120 -70 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 3120 -100 0 0 {name=l116 lab=VSS}
T {clamp, holds VCM at VSS when powered down} 3160 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -100 0 0 {name=CDCM model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -130 0 0 {name=l117 lab=VCM}
C {lab_pin.sym} 3400 -70 0 0 {name=l118 lab=VSS}
T {2 pF, holds VCM against the CMFB charge kicks} 3420 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -100 0 0 {name=CDBN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -130 0 0 {name=l119 lab=VBN}
C {lab_pin.sym} 3600 -70 0 0 {name=l120 lab=VSS}
T {2 pF, holds VBN against the CMFB refresh} 3620 -160 0 0 0.2 0.2 {}
