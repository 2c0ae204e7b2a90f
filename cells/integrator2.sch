v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -400 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -360 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=PH1}
C {ipin.sym} -400 -280 0 0 {name=p8 lab=PH2}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=RST2}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=VBN}
C {ipin.sym} -400 -160 0 0 {name=p11 lab=VBNC}
C {ipin.sym} -400 -120 0 0 {name=p12 lab=VBP}
C {ipin.sym} -400 -80 0 0 {name=p13 lab=VBPC}
C {ipin.sym} -400 -40 0 0 {name=p14 lab=VCM}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MTAIL w=10u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, 5 units of 2u/2u: the pair plus the cascode bias branch} 60 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CMFB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M1P w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pair, wide for weak inversion and high gm/I} 60 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 0 {name=l5 lab=DP}
C {lab_pin.sym} -20 250 0 0 {name=l6 lab=SP}
C {lab_pin.sym} 20 280 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 250 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M1N w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pair, wide for weak inversion and high gm/I} 60 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l9 lab=DN}
C {lab_pin.sym} -20 500 0 0 {name=l10 lab=SN}
C {lab_pin.sym} 20 530 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 500 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=M3P w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode, half the pair width} 60 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 720 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} -20 750 0 0 {name=l14 lab=CASN}
C {lab_pin.sym} 20 780 0 0 {name=l15 lab=DP}
C {lab_pin.sym} 20 750 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M3N w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode, half the pair width} 60 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} -20 1000 0 0 {name=l18 lab=CASN}
C {lab_pin.sym} 20 1030 0 0 {name=l19 lab=DN}
C {lab_pin.sym} 20 1000 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1250 0 0 {name=M5P w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode, 2 units of 4u/1u on VBPC} 60 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1280 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} -20 1250 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 20 1220 0 0 {name=l23 lab=PP}
C {lab_pin.sym} 20 1250 0 0 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M5N w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode, 2 units of 4u/1u on VBPC} 760 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 30 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=VBPC}
C {lab_pin.sym} 720 -30 0 0 {name=l27 lab=PN}
C {lab_pin.sym} 720 0 0 0 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 250 0 0 {name=M7P w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load source, 2 units of 4u/2u on VBP} 760 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 280 0 0 {name=l29 lab=PP}
C {lab_pin.sym} 680 250 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 720 220 0 0 {name=l31 lab=VDDA}
C {lab_pin.sym} 720 250 0 0 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 500 0 0 {name=M7N w=8u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load source, 2 units of 4u/2u on VBP} 760 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 530 0 0 {name=l33 lab=PN}
C {lab_pin.sym} 680 500 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 720 470 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 720 500 0 0 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 750 0 0 {name=MCB w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one unit into the cascode bias diode} 760 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 780 0 0 {name=l37 lab=CASN}
C {lab_pin.sym} 680 750 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 720 720 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 720 750 0 0 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1000 0 0 {name=MCD w=1u l=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long diode on the tail node, so CASN tracks the pair and leaves it 0.3 V of Vds} 760 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 970 0 0 {name=l41 lab=CASN}
C {lab_pin.sym} 680 1000 0 0 {name=l42 lab=CASN}
C {lab_pin.sym} 720 1030 0 0 {name=l43 lab=TAIL}
C {lab_pin.sym} 720 1000 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 1250 0 0 {name=CCP model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
T {CMFB sense, well above the tail gate capacitance} 740 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1220 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 700 1280 0 0 {name=l46 lab=CMFB}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CCN model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
T {CMFB sense, well above the tail gate capacitance} 1440 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -30 0 0 {name=l47 lab=OUTN}
C {lab_pin.sym} 1400 30 0 0 {name=l48 lab=CMFB}
C {sg13g2_pr/cap_cmim.sym} 1400 250 0 0 {name=CRP model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
T {CMFB refresh, equal to the sense capacitor} 1440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 220 0 0 {name=l49 lab=RP}
C {lab_pin.sym} 1400 280 0 0 {name=l50 lab=CMS}
C {sg13g2_pr/cap_cmim.sym} 1400 500 0 0 {name=CRN model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
T {CMFB refresh, equal to the sense capacitor} 1440 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 470 0 0 {name=l51 lab=RN}
C {lab_pin.sym} 1400 530 0 0 {name=l52 lab=CMS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 750 0 0 {name=SROP w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small switch, low charge injection} 1460 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 720 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 1380 750 0 0 {name=l54 lab=PH1}
C {lab_pin.sym} 1420 780 0 0 {name=l55 lab=RP}
C {lab_pin.sym} 1420 750 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1000 0 0 {name=SRON w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small switch, low charge injection} 1460 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 970 0 0 {name=l57 lab=OUTN}
C {lab_pin.sym} 1380 1000 0 0 {name=l58 lab=PH1}
C {lab_pin.sym} 1420 1030 0 0 {name=l59 lab=RN}
C {lab_pin.sym} 1420 1000 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1250 0 0 {name=SROC w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small switch, low charge injection} 1460 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 1220 0 0 {name=l61 lab=CMFB}
C {lab_pin.sym} 1380 1250 0 0 {name=l62 lab=PH1}
C {lab_pin.sym} 1420 1280 0 0 {name=l63 lab=CMS}
C {lab_pin.sym} 1420 1250 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=SRRP w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small switch, low charge injection} 2160 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l65 lab=VCM}
C {lab_pin.sym} 2080 0 0 0 {name=l66 lab=PH2}
C {lab_pin.sym} 2120 30 0 0 {name=l67 lab=RP}
C {lab_pin.sym} 2120 0 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 250 0 0 {name=SRRN w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small switch, low charge injection} 2160 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 220 0 0 {name=l69 lab=VCM}
C {lab_pin.sym} 2080 250 0 0 {name=l70 lab=PH2}
C {lab_pin.sym} 2120 280 0 0 {name=l71 lab=RN}
C {lab_pin.sym} 2120 250 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 500 0 0 {name=SRRC w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small switch, low charge injection} 2160 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 470 0 0 {name=l73 lab=VBN}
C {lab_pin.sym} 2080 500 0 0 {name=l74 lab=PH2}
C {lab_pin.sym} 2120 530 0 0 {name=l75 lab=CMS}
C {lab_pin.sym} 2120 500 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 750 0 0 {name=CSP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {Cs2} 2140 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 720 0 0 {name=l77 lab=AP}
C {lab_pin.sym} 2100 780 0 0 {name=l78 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=CSN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {Cs2} 2140 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 970 0 0 {name=l79 lab=AN}
C {lab_pin.sym} 2100 1030 0 0 {name=l80 lab=BN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1250 0 0 {name=SAP2 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sample y1} 2160 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1220 0 0 {name=l81 lab=INP}
C {lab_pin.sym} 2080 1250 0 0 {name=l82 lab=PH2}
C {lab_pin.sym} 2120 1280 0 0 {name=l83 lab=AP}
C {lab_pin.sym} 2120 1250 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=SAN2 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sample y1} 2860 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 0 {name=l85 lab=INN}
C {lab_pin.sym} 2780 0 0 0 {name=l86 lab=PH2}
C {lab_pin.sym} 2820 30 0 0 {name=l87 lab=AN}
C {lab_pin.sym} 2820 0 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 250 0 0 {name=SAP1 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input plate to VCM} 2860 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 220 0 0 {name=l89 lab=VCM}
C {lab_pin.sym} 2780 250 0 0 {name=l90 lab=PH1}
C {lab_pin.sym} 2820 280 0 0 {name=l91 lab=AP}
C {lab_pin.sym} 2820 250 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 500 0 0 {name=SAN1 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input plate to VCM} 2860 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 470 0 0 {name=l93 lab=VCM}
C {lab_pin.sym} 2780 500 0 0 {name=l94 lab=PH1}
C {lab_pin.sym} 2820 530 0 0 {name=l95 lab=AN}
C {lab_pin.sym} 2820 500 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 750 0 0 {name=SBP2 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {summing plate to VCM} 2860 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 720 0 0 {name=l97 lab=VCM}
C {lab_pin.sym} 2780 750 0 0 {name=l98 lab=PH2}
C {lab_pin.sym} 2820 780 0 0 {name=l99 lab=BP}
C {lab_pin.sym} 2820 750 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1000 0 0 {name=SBN2 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {summing plate to VCM} 2860 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 970 0 0 {name=l101 lab=VCM}
C {lab_pin.sym} 2780 1000 0 0 {name=l102 lab=PH2}
C {lab_pin.sym} 2820 1030 0 0 {name=l103 lab=BN}
C {lab_pin.sym} 2820 1000 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1250 0 0 {name=SBP1 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {transfer into Ci2} 2860 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 1220 0 0 {name=l105 lab=SP}
C {lab_pin.sym} 2780 1250 0 0 {name=l106 lab=PH1}
C {lab_pin.sym} 2820 1280 0 0 {name=l107 lab=BP}
C {lab_pin.sym} 2820 1250 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 0 0 0 {name=SBN1 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {transfer into Ci2} 3560 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 -30 0 0 {name=l109 lab=SN}
C {lab_pin.sym} 3480 0 0 0 {name=l110 lab=PH1}
C {lab_pin.sym} 3520 30 0 0 {name=l111 lab=BN}
C {lab_pin.sym} 3520 0 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3500 250 0 0 {name=CI1P model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {Ci2, one of two units} 3540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 3500 220 0 0 {name=l113 lab=SP}
C {lab_pin.sym} 3500 280 0 0 {name=l114 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 3500 500 0 0 {name=CI2P model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {Ci2, one of two units} 3540 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 3500 470 0 0 {name=l115 lab=SP}
C {lab_pin.sym} 3500 530 0 0 {name=l116 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 3500 750 0 0 {name=CI1N model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {Ci2, one of two units} 3540 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 3500 720 0 0 {name=l117 lab=SN}
C {lab_pin.sym} 3500 780 0 0 {name=l118 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 3500 1000 0 0 {name=CI2N model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {Ci2, one of two units} 3540 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 3500 970 0 0 {name=l119 lab=SN}
C {lab_pin.sym} 3500 1030 0 0 {name=l120 lab=OUTN}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 1250 0 0 {name=SXP1 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reset, gated by RST2} 3560 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 1220 0 0 {name=l121 lab=OUTP}
C {lab_pin.sym} 3480 1250 0 0 {name=l122 lab=RST2}
C {lab_pin.sym} 3520 1280 0 0 {name=l123 lab=MP}
C {lab_pin.sym} 3520 1250 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 0 0 0 {name=SXP2 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reset, gated by PH1} 4260 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 -30 0 0 {name=l125 lab=MP}
C {lab_pin.sym} 4180 0 0 0 {name=l126 lab=PH1}
C {lab_pin.sym} 4220 30 0 0 {name=l127 lab=SP}
C {lab_pin.sym} 4220 0 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 250 0 0 {name=SXN1 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reset, gated by RST2} 4260 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 220 0 0 {name=l129 lab=OUTN}
C {lab_pin.sym} 4180 250 0 0 {name=l130 lab=RST2}
C {lab_pin.sym} 4220 280 0 0 {name=l131 lab=MN}
C {lab_pin.sym} 4220 250 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 500 0 0 {name=SXN2 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reset, gated by PH1} 4260 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 470 0 0 {name=l133 lab=MN}
C {lab_pin.sym} 4180 500 0 0 {name=l134 lab=PH1}
C {lab_pin.sym} 4220 530 0 0 {name=l135 lab=SN}
C {lab_pin.sym} 4220 500 0 0 {name=l136 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p15 lab=PRE}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 0 0 0 {name=SPOP w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {precharge, holds the output on VCM while idle} 4360 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 -30 0 0 {name=l137 lab=OUTP}
C {lab_pin.sym} 4280 0 0 0 {name=l138 lab=PRE}
C {lab_pin.sym} 4320 30 0 0 {name=l139 lab=VCM}
C {lab_pin.sym} 4320 0 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 250 0 0 {name=SPON w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {precharge, holds the output on VCM while idle} 4360 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 220 0 0 {name=l141 lab=OUTN}
C {lab_pin.sym} 4280 250 0 0 {name=l142 lab=PRE}
C {lab_pin.sym} 4320 280 0 0 {name=l143 lab=VCM}
C {lab_pin.sym} 4320 250 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 500 0 0 {name=SPC w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {precharge, CMFB gate at its balance while idle} 4360 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 470 0 0 {name=l145 lab=CMFB}
C {lab_pin.sym} 4280 500 0 0 {name=l146 lab=PRE}
C {lab_pin.sym} 4320 530 0 0 {name=l147 lab=VBN}
C {lab_pin.sym} 4320 500 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 750 0 0 {name=SPIP w=0.15u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {precharge, summing node on the output, sized as auto-zero} 4360 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 720 0 0 {name=l149 lab=OUTP}
C {lab_pin.sym} 4280 750 0 0 {name=l150 lab=PRE}
C {lab_pin.sym} 4320 780 0 0 {name=l151 lab=SP}
C {lab_pin.sym} 4320 750 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 1000 0 0 {name=SPIN w=0.15u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {precharge, summing node on the output, sized as auto-zero} 4360 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 970 0 0 {name=l153 lab=OUTN}
C {lab_pin.sym} 4280 1000 0 0 {name=l154 lab=PRE}
C {lab_pin.sym} 4320 1030 0 0 {name=l155 lab=SN}
C {lab_pin.sym} 4320 1000 0 0 {name=l156 lab=VSS}
