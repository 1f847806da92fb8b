* ------------------------------------------------------------------------------
* illwake.spice    macro top with the sequencer in co-simulation
* ------------------------------------------------------------------------------

.include illwake_analog.spice

.subckt illwake VDD VDDL VSS EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK READY

xanalog VDD VDDL VSS RUN PRE LOCK GATE READYI POR CKV CKB CLK READY
+       T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+       illwake_analog

* Sequencer
aseq   [dpor den dckv dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0]
+      [dt62 dt61 dt60 dt59 dt58 dt57 dt56 dt55 dt54 dt53 dt52 dt51 dt50 dt49 dt48 dt47 dt46 dt45 dt44 dt43 dt42 dt41 dt40 dt39 dt38 dt37 dt36 dt35 dt34 dt33 dt32 dt31 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 drun dpre dlock dgate dready] illwake_seq_model
.model illwake_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/illwake_seq.vvp"]

* Logic levels at the sequencer's pins
ain    [POR EN CKB TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0]
+      [dpor den dckv dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] illwake_in
aout   [dt62 dt61 dt60 dt59 dt58 dt57 dt56 dt55 dt54 dt53 dt52 dt51 dt50 dt49 dt48 dt47 dt46 dt45 dt44 dt43 dt42 dt41 dt40 dt39 dt38 dt37 dt36 dt35 dt34 dt33 dt32 dt31 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 drun dpre dlock dgate dready]
+      [T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 RUN PRE LOCK GATE READYI] illwake_out
* One threshold at VDD/2 and no unknown band, so that each clock edge reaches
* the sequencer as a single transition.
.model illwake_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model illwake_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

.ends illwake
