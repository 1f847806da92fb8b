* ------------------------------------------------------------------------------
* illwake_core.spice    frequency-locked loop of the analog blocks
* ------------------------------------------------------------------------------

.subckt illwake_core VDD VSS RUN PRE LOCK CKV
+ T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0

* Reference and bias
xbm    VDD VSS RUN IR VSC IBOTA IBVCO IBNOC            bmref
xrref  IR VSS                                          rref

* Switched branch and trim
xbank  VSC VHOLD P1 P1B P2 P2B PS PSB
+      T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+      VDD VSS scbank

* Loop amplifier and oscillator
xota   VHOLD IR VCTRL IBOTA RUN PRE LOCK IBVCO VDD VSS ota
xvco   VCTRL RUN CKV VDD VSS                           vco
xnoc   CKV RUN IBNOC P1 P1B P2 P2B PS PSB VDD VSS      noc

* Estimated wire loads, 0.2 fF/um of metal2
cw_ir     IR    VSS  20f
cw_vsc    VSC   VSS  20f
cw_vhold  VHOLD VSS  20f
cw_vctrl  VCTRL VSS  30f
cw_ckv    CKV   VSS  20f
cw_p1     P1    VSS  10f
cw_p1b    P1B   VSS  10f
cw_p2     P2    VSS  10f
cw_p2b    P2B   VSS  10f
cw_ps     PS    VSS  10f
cw_psb    PSB   VSS  10f

.ends illwake_core
