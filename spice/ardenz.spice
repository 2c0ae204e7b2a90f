* Ardenz analog macro

.subckt ardenz VDDA VDDD VSS EN CLKA RST1 RST2 CODE4 CODE3 CODE2 CODE1 CODE0 GUARD FINE PRE DOUT

* bias and bipolar core first: ngspice draws mismatch in expansion order, so
* they meet the same draw here as in their operating-point deck
xbias VDDA VSS en_h VBP VBPC VBN VBNC VCM bias
xcore VDDA VSS en_h SWAP VBP VBPC VBEL VBEH VDUM core

* level shifters from the logic
xlu_en    VDDA VDDD VSS EN    en_h    en_hb    levelup
xlu_clk   VDDA VDDD VSS CLKA  clk_h   clk_hb   levelup
xlu_rst1  VDDA VDDD VSS RST1  rst1_h  rst1_hb  levelup
xlu_rst2  VDDA VDDD VSS RST2  rst2_h  rst2_hb  levelup
xlu_c4    VDDA VDDD VSS CODE4 c4_h    c4_hb    levelup
xlu_c3    VDDA VDDD VSS CODE3 c3_h    c3_hb    levelup
xlu_c2    VDDA VDDD VSS CODE2 c2_h    c2_hb    levelup
xlu_c1    VDDA VDDD VSS CODE1 c1_h    c1_hb    levelup
xlu_c0    VDDA VDDD VSS CODE0 c0_h    c0_hb    levelup
xlu_guard VDDA VDDD VSS GUARD guard_h guard_hb levelup
xlu_fine  VDDA VDDD VSS FINE  fine_h  fine_hb  levelup
xlu_pre   VDDA VDDD VSS PRE   pre_h   pre_hb   levelup

* phases
xphases VDDA VSS clk_h PH1 PH1D PH2 PH2D STROBE SWAP phases

* controls held while the DAC and Cint1 are connected for phase 2, and cleared
* while PRE is high, so that no code that a latch powered up in reaches the DAC
xpl_rst1  VDDA VSS rst1_h  rst1_hb  PH1 pre_h rst1_q  rst1_qb  phlatch
xpl_rst2  VDDA VSS rst2_h  rst2_hb  PH1 pre_h rst2_q  rst2_qb  phlatch
xpl_c4    VDDA VSS c4_h    c4_hb    PH1 pre_h c4_q    c4_qb    phlatch
xpl_c3    VDDA VSS c3_h    c3_hb    PH1 pre_h c3_q    c3_qb    phlatch
xpl_c2    VDDA VSS c2_h    c2_hb    PH1 pre_h c2_q    c2_qb    phlatch
xpl_c1    VDDA VSS c1_h    c1_hb    PH1 pre_h c1_q    c1_qb    phlatch
xpl_c0    VDDA VSS c0_h    c0_hb    PH1 pre_h c0_q    c0_qb    phlatch
xpl_guard VDDA VSS guard_h guard_hb PH1 pre_h guard_q guard_qb phlatch
xpl_fine  VDDA VSS fine_h  fine_hb  PH1 pre_h fine_q  fine_qb  phlatch

* capacitor DAC, + half on SUMP and - half on SUMN
xdacp VBEL VSS  VBEL VBEH VDUM VSS SUMP
+ c4_q c3_q c2_q c1_q c0_q c4_qb c3_qb c2_qb c1_qb c0_qb
+ guard_q guard_qb fine_q fine_qb BSD BSDB PH1D PH2D dachalf
xdacn VSS  VBEL VBEH VBEL VDUM VSS SUMN
+ c4_q c3_q c2_q c1_q c0_q c4_qb c3_qb c2_qb c1_qb c0_qb
+ guard_q guard_qb fine_q fine_qb BSD BSDB PH1D PH2D dachalf

* loop filter and quantiser
xint1 VDDA VSS SUMP SUMN Y1P Y1N PH1 PH2 PH2D rst1_q VBN VBNC VBP VBPC VCM pre_h integrator1
xint2 VDDA VSS Y1P Y1N Y2P Y2N PH1 PH2 rst2_q VBN VBNC VBP VBPC VCM pre_h integrator2
xcmp VDDA VDDD VSS Y1P Y1N Y2P Y2N STROBE PH1 PH2 BSD BSDB DOUT comparator

* wire loads outside the drawn integrator1 and core, estimates until the other blocks
* are drawn (the extraction of integrator1 carries 17 to 18 fF on its inputs, 19 fF on
* its outputs and 5 to 7 fF on each phase line, and the core's 38 fF on VBEL and VBEH,
* 44 fF on VDUM and 23 fF on SWAP, which these no longer count)
cw_sump SUMP VSS 43f
cw_sumn SUMN VSS 42f
cw_vbel VBEL VSS 112f
cw_vbeh VBEH VSS 62f
cw_vdum VDUM VSS 106f
cw_y1p  Y1P  VSS 11f
cw_y1n  Y1N  VSS 11f
cw_y2p  Y2P  VSS 30f
cw_y2n  Y2N  VSS 30f
cw_ph1  PH1  VSS 95f
cw_ph2  PH2  VSS 55f
cw_ph1d PH1D VSS 120f
cw_ph2d PH2D VSS 113f
cw_bsd  BSD  VSS 40f
cw_bsdb BSDB VSS 40f
cw_swap SWAP VSS 7f

.ends ardenz
