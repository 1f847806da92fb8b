* ------------------------------------------------------------------------------
* illwake_analog.spice    core with clock gate and output buffers
* ------------------------------------------------------------------------------

.include illwake_core.spice

.subckt illwake_analog VDD VDDL VSS RUN PRE LOCK GATE READYI POR CKV CKB CLK READY
+ T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0

xcore  VDD VSS RUN PRE LOCK CKV
+      T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+      illwake_core

* Power-on reset
xpor   VDD VSS POR                                     por

* Clock gate and output drivers
* A clock buffer sharpens CKV for the gate and the sequencer. GATE comes from a
* flop on the falling edge of CKV and so changes only while CKB is low, which
* lets a plain AND pass whole pulses. The kit's latching gate flipped inside
* single simulator steps at reltol 1e-3 and dropped CLK pulses.
xckb   CKV VSS VSS VDDL VDDL CKB                       sky130_fd_sc_hd__clkbuf_1
xgate  CKB GATE VSS VSS VDDL VDDL GCLK                 sky130_fd_sc_hd__and2_1
xclk   GCLK VSS VSS VDDL VDDL CLK                      sky130_fd_sc_hd__buf_4
xrdy   READYI VSS VSS VDDL VDDL READY                  sky130_fd_sc_hd__buf_4

cw_ckb    CKB    VSS  10f
cw_por    POR    VSS  10f
cw_gclk   GCLK   VSS  5f
cw_gate   GATE   VSS  10f
cw_readyi READYI VSS  10f

.ends illwake_analog
