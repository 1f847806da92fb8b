..
   ---------------------------------------------------------------------------
   design_notes.rst    design failures met, with cause and fix
   ---------------------------------------------------------------------------

=====================
illwake design notes
=====================

Each note below is a failure met while the blocks were designed, with its cause and its fix.
Figures are from schematic simulations of the block's own bench at the corner named.

1. ota
======

1. A model bin was missing. An nfet_01v8 at L = 24 um stopped ngspice with "could not find a
   valid modelname", because the kit's bins end at L = 20.2 um. Every device is now 20 um long or
   less.
2. A W = 1 um PMOS copying a W = 4 um diode at L = 8 um gave a ratio of 0.65 in place of 0.25,
   from the narrow-width threshold shift. The taps are now repeated W = 2 um, L = 8 um units.
3. The PMOS cascode bias, from a W = 0.42 um diode, left the top mirror 48 mV of headroom for the
   same reason. The diode went to L = 20 um and the cascodes to W/L = 5, which gives about 0.1 V.
4. The VCTRL preset took 100 to 110 us. The buffer tail went to W = 94 um, its pair was widened
   and C_out was cut from 12 to 10.4 pF, so the preset now takes 82 to 88 us.
5. W = 8 um, L = 8 um cascodes at 0.14 nA put a pole near 3 kHz on the fold nodes and cost about
   10 degrees of phase. Smaller cascodes and seven diode units in place of six restored it.
6. Bias sinks matched by density to the IB diode needed about 0.45 ms to settle, because large
   gates charge slowly at nanoamps. A short-L IB diode at a geometric W/L ratio settles in 0.1 ms.

7. At the slow corner the preset only reached VCTRL some 0.5 ms after RUN (core run,
   schematic): the buffer's 94 um tail hung on bp with the mirrors, about 2.5 pF charged from
   3 nA. The buffer now has its own bias, four short copies of the replica device into a PMOS
   diode, and VCTRL is preset within about 0.3 ms at every corner (core runs, schematic).
8. With the tail doubled for twice the gm, folds of W = 18 um and L = 20 um left the IB node
   settling for about a millisecond, and the loop crept up by 0.8 % between 1 and 2 ms after
   RUN (core run, extracted, tt). The folds are now W = 9 um, L = 10 um, with the same ratio.
9. The second two-part preset first ended its buffer phase on a gate-capacitor timer inside
   the ota, fed from IBVCO, which ran out 0.30, 0.40 and 0.53 ms after RUN at fast, tt and
   slow and gave a preset error of +0.18 % at tt and -2.6 % at slow (core runs, PRE fixed at
   0.75 ms, schematic). The buffer bench holds PRE for 0.9 ms, and no timer with that corner
   spread could keep the buffer on through it. The sequencer now gives a LOCK output for the
   last 16 of the 24 preset cycles, counted in CKV cycles.
10. When PRE fell, the lock amplifier's mirror gate discharged only through its own diode, so
    its output device kept pulling charge out of OUT and the frequency dipped 2.2 % below its
    settled value for about 0.3 ms (core run, tt, schematic). The mirror gates of the lock
    amplifier and the follower are now clamped to VSS when their amplifier turns off, and the
    same run gave +0.05 % with no dip.
11. A lock amplifier tail of 3/4 of IBVCO undershot the settled frequency by 3 % on a 5.6 %
    step (core run, tt, schematic). The tail is now 3/8 of IBVCO, near the main amplifier's
    gm.

2. vco
======

1. A plain inverter after the starved restoring node drew 28 nA of the VCO's 40 nA, since the
   node climbs at 4 nA into 3 fF and dwells at the inverter's threshold. Longer inverters only
   reached 10 nA. Two 4 nA sensors now switch bypass devices so that the node snaps to its rail,
   and the VCO draws 13.6 nA at tt.
2. A PMOS enable switch between the mirror diode and the control device had 0.8 V of gate drive
   at the slow corner, where the frequency stuck near 25 kHz with 68 to 93 % duty. It was
   replaced, as in note 3.
3. A PMOS enable on the VDD side left a path from VDD through the pull-up and the mirror into the
   control device while RUN was low, 4.5 nA at tt. An NMOS switch gated by RUN in the drain of
   the control device now opens that path, and the off current is 0.02 to 0.05 nA.
4. Edge times read a noisy 2 to 4 ns with 10 ns steps. The bench sets trtol = 1.

3. noc
======

1. A first noc without a bias input could only limit its gates with long devices at the rails,
   whose current swings several times over corners and supply. The noc now takes a 2 nA bias, IB,
   and starves every gate from it, since a slow edge into an unstarved gate draws tens of
   nanoamps of crowbar current at 32 kHz.
2. With the bias gates drawn at L = 4 um, about 1.25 pF of gate hung on each bias rail, and at
   2 nA the rails needed some 300 us to settle, so no phase moved in the first cycles. The
   limits are now L = 1 um, about 0.3 pF, and settle in about 60 us.
3. Wide limiting devices copying a W = 0.42 um diode ran the delays three times slower at the
   fast corner than at the slow one, from the narrow-width threshold shift. Each limit is now
   made of 0.42 um fingers.
4. L = 0.15 um switches that park the bias rails leaked as much as IB at ff and 70 C. They are
   now L = 2 um.
5. With the delay stages loaded only by the next gates, a stage was about as long as a gate
   delay and the phases overlapped by 0.3 to 0.8 us. Each stage now has a MIM load, and the
   stage ahead of P2 has twice the load of the others, so P2 waits two stage delays after P1.
   The narrowest non-overlap is then 344 ns, at the fast corner (nocbench).
6. Under the core's loads the starved last stages left PS a runt of 48 % of VDD at tt (the
   loaded nocbench below, run on the first noc), which the unloaded bench with an ideal 2 nA bias
   never showed. The bench now takes IBNOC from bmref and loads the noc with the scbank at code 28 and
   the core's wire estimates. The noc was rebuilt around three timer nodes, PSTIME, HOLD1 and
   HOLD2, which fall at their IB limits until a sensor turns on a bypass and snaps them to
   ground. Every line is driven by an unstarved gate whose inputs switch in about a nanosecond,
   and P1, P2 and PS now peak at 100 to 101 % of VDD at tt, slow and fast (nocbench).
7. Limits drawn as one device of several 0.42 um fingers (W = 3.36 um with nf = 8, and wider)
   fell into a wide-device bin of nfet_01v8 whose parameters fail ngspice's model check
   (Dsub < 0, Pclm <= 0). Sign-off runs with that check off, so they simulated without a word.
   Every limit is now the 0.42/1 unit repeated as separate instances.
8. With the input switch between a timer node and its limit, the node shared charge with the
   limit's source whenever the switch closed, and dropped by up to 0.2 V at once. In a stage
   meant to delay P1's fall after PS, that drop alone tripped the sensor and P1 fell 2 ns after
   PS. The limit now sits next to the node, with the switch below it.
9. A 12-unit limit, tried for that same delay, pulled IB down by 50 mV whenever it switched and
   stretched the delay to 0.7 us (tt). Even with small limits, taking the capacitor off IB moved
   the hold delays by 20 to 26 % (tt), since every limit kicks the rail through its gate-drain
   capacitance as its node snaps. IB now carries a 7 x 7 um MIM of about 100 fF, and no limit has
   more than three units.
10. In the first timers the sensor PMOS was as long as the logic PMOS gated by the node
    (0.42/0.35), so a node ramped 0.7 V below VDD before its sensor tripped, and the supply
    current rose to 36 nA during each ramp (tt). The sensor is now 0.42/0.25 and every PMOS gated
    by a timer node is 0.42/0.5, which at 2 nA turns on 0.12 to 0.22 V later over the three
    corners (DC runs of single devices).
11. The timer noc of note 6 met every row on its bench, which runs with 20 ns steps and
    trtol = 1, but in the loop at the 100 ns steps that a loop run can afford, P2 rose with PS
    in 34 of 42 cycles (core run, tt, reltol 1e-4, schematic) and in 4 of 29 with the bench's
    clock. A timer's sensor and bypass form a loop that one implicit step can close, and the
    step then lands on the snapped state. Starving the sensors' pull-ups moved the fault to the
    ARM latch (1 cycle in 30). The noc was rebuilt without such a loop in any path that a fast
    edge can open in one step: D1 and D2 are starved delay nodes with no feedback, a restoring
    stage as in the vco follows each, and the line drivers are plain gates fed by fast edges.
12. In a first version of that noc, the restoring stages took the fast edge of CK and K1 at
    their inputs and flipped inside one step in 21 of 30 cycles at 100 ns (standalone noc, tt).
    A restoring stage now only ever follows a slow delay node.
13. D2 dropped by 1 V inside one step as K1 switched, and P2 overlapped P1 at slow (core run,
    schematic): the switch's inner node, held at the rail between edges, shared its charge with
    D2, as in note 8. Each delay node now sits next to its limit, with the switch at the rail.
14. With the line drivers pulled down through xhigh_po resistors, P2 jumped to 2.55 V inside
    one step at slow and the run stopped with "Timestep too small" (core run, schematic). The
    kit's xhigh_po body takes its resistance from its own voltage, so a wild Newton iterate can
    find a false state. The noc has no resistor now: P1 takes K1 through an L = 8 um inverter
    into a 3 x 3 um MIM, and opens 9 to 12 ns after PS ends (nocbench, tt, slow, fast).
15. With every fix above, the noc ran without an overlap at 100 and 200 ns steps (standalone,
    29 cycles at each corner) and in the loop at 50 and 100 ns steps (core runs at tt, slow and
    fast, 70 cycles each). Every loop bench limits its steps to 100 ns or less.
16. PS lasted 0.77 to 1.07 us over the corners (nocbench), against the 0.3 to 0.5 us aimed at.
    A delay node ramped at sixteen units in place of eight gave 0.42 to 0.93 us, but its
    restoring stage then flipped inside one 100 ns step in 16 of 29 cycles (standalone, tt).
17. More units on D1's rising ramp shortened PS only to 0.53 us at tt, because D1 must still
    climb to about 1.3 V before its restoring stage trips. PS now ends on a sample timer of its
    own, D3.
18. A sensor at an NMOS threshold near the foot of D1 gave 0.33 to 0.67 us, since bias current
    and threshold both slow the slow corner. D3 is sensed a PMOS threshold below VDD, which is
    lowest where the bias current is lowest.
19. Sixteen units on D3 fed from the shared bias rail VBP also slowed D2, stretching P2's delay
    after P1 from 1.16 to 1.93 us at tt. A 7 x 7 um MIM now holds VBP.
20. With the sensor's gate loaded by the L = 8 um inverter, the sensed node had to fall to 0.56
    to 1.0 V, and PS reached 0.53 us at slow. A light sensor now drives two inverters, and PS
    lasts 0.30 to 0.49 us (nocbench, tt, slow and fast, noc schematic, scbank and rref
    extracted).
21. The duty-skew patch of the first noc moved the loop by -0.13 %, because it also stretched
    PS from 0.90 to 2.16 us. While PS is high the hold node follows the rising VSC, and the ota
    integrates VHOLD over the whole cycle, so the loop settled 0.42 mV under the held sample
    (standalone noc with bmref and the scbank, tt, schematic). ISC moved only 0.004 % for the 12 mV shift in the mean of VSC (bmref DC
    run). With PS at 0.38 us and a patch that moves P1's duty alone, the loop moves by
    -0.0013 % for 6.8 points of duty (`make duty-skew`, tt, rref, scbank and ota
    extracted).
22. Over five fixed-seed samples at tt PS lasted 278 to 568 ns, and IBNOC itself ran from 1.74
    to 2.82 nA (nocbench), so any width set by the bias current inherits that spread. PS now
    ends on a charge balance: a sink pulls D3 down while CK is high, pull-ups on VBP restore it
    while PS is high, and D3 rests at the sensor's trip. The width is the ratio of the two
    currents times CK's high time, and bias, trip level, D3's capacitance and gate delays drop
    out of it.
23. With 14 pull-ups, a sink of 2 x 5 units and composites of 4 x 4, PS held 652 to 679 ns
    over tt, slow, fast and fast_hot_low but spread over 512 to 791 ns in the samples. With 24
    pull-ups, a sink of 4 x 10 and composites of 5 x 5 it lasts 394 to 422 ns at the corners,
    386 to 439 ns at the four crossings and 347 to 424 ns over the five samples (nocbench,
    noc and bmref schematic, rref and scbank extracted; the samples on the first version of
    this timer, which also gated P2). The noc draws 20.7 nA at tt, against 18.4 nA before.
24. A separate bias of W = 2 um, L = 8 um devices stretched PS to 2.0 us at tt, since VBP3 rose
    from 0.881 to 0.977 V once the pull-ups' switch closed.
25. Holding P2 off by X1 and P1 removed the start-up overlap of P1 and P2 on its bench
    (nocstart), but the loop then ran at 35.78 kHz at slow against 34.09 kHz and failed the
    settled-window test at slow and fast (wake). The cause was not found, and the change was
    taken out. The overlap stands in signoff/pending.

4. Sequencer
============

1. In co-simulation the flops stayed unknown after EN rose, because a run that starts with EN
   low shows Icarus no edge on EN, so the asynchronous clear never acted. The clear is now taken
   from a combinational process, which runs at time zero.
2. A co-simulation run stopped with "time reversal in Icarus Shim VPI" when ngspice stepped back
   about 0.1 ns after a rejected time step, since the sequencer's 1 ps precision made that
   longer than one tick. The sequencer's time scale is now 1 ns / 1 ns.

3. The co-simulation bridge read 0.3 to 0.7 of VDD as unknown, so a CKV edge could reach
   Icarus as two rising edges, and the preset and READY counts had been set on that artefact.
   The bridge now switches at VDD/2 from the buffered clock, and tests/test_sequencer.py counts
   the edges of a CKV source with 1 ns and 300 ns edges against the sequencer's count. With the
   old bridge both cases count one edge too many.
4. The gate flop, reset only by the power-on reset, stayed unknown in co-simulation: a run from
   a settled supply shows Icarus no edge on its reset. The reset now comes from a process that
   runs at time zero, and the co-simulation wrapper gives the sequencer one tick of reset, the
   power-on reset that a settled supply has already had.
5. READY came at 2.58 ms at tt and 2.75 ms in one of five mismatch samples after 80 cycles,
   inside the 3 ms row but not its 0.3 ms margin (wake, extracted core). The loop settles to
   0.05 % within 0.9 ms of the preset's release, so READY now comes after 68 cycles.

5. por
======

1. With the inverters at L = 0.15 um the released reset drew 20.8 nA at ff, 1.98 V and 70 C,
   all of it leakage of the off devices. Every device is now 1 um long or more, and the cell
   draws 9 pA there (porbench, fast). The planted fault por_short_driver puts the output PMOS
   back at 0.15 um.

6. bmref
========

1. The first core, with seven L = 20 um fingers in each triode stack, settled to 5 % in 239 us
   at tt (bmstart), against 200 us. The slow node was the stack's gate, about 1 pF charged from
   2 nA. The fingers are now L = 10 um, which doubles the core current and halves that gate, and
   the output mirror was rescaled to eight diode units. The reference now settles in 51 us, and
   the core draws 27 nA against its 20 nA budget.
2. Mirror units drawn as separate instances made bmref 235 of the macro's 700 devices, and a
   loop transient cost near 70 s of CPU a millisecond. Each group of units is now one kit device
   with mult, which the kit's mismatch scales by the square root of mult as it would separate
   units, and bmref has 48 devices.
3. One wide device in place of 32 narrow units moved every mirror ratio by a factor of 2 to 5,
   from the narrow-width threshold shift (a W = 13.44 um PMOS carried 2 % of 32 W = 0.42 um
   units). Every mirror keeps its 0.42 um unit.

4. With two L = 20 um fingers in the start-up comparator (MNT) and one in the kick switch (MNS),
   every operating point at the ss corner failed with NaN node voltages, in bmref alone as in the
   loop. Both are now L = 10 um fingers in series, and the operating point converges at ss.
5. A supply dip to 0.8 V for 5 us with READY high did not stop the reference: CKV came back
   25 us after VDD returned and within 2 % after 309 us, while CLK ran up to 5.3 % slow with
   READY high (dip, tt, rref, scbank and ota extracted). A collapse to 0.15 V for 1 ms left it at 0.05 to 0.5 nA at every
   corner with no power-on reset, and its kick, charged only while RUN is low, never fired
   again (block runs of bmref, schematic).
6. Current pushed into the core's NMOS gate node from a native device or a PMOS did not start
   the core, since that node and the triode gate float near 0.2 and 0.35 V in the dead state
   (block runs, tt, schematic). Pulling the PMOS gate node down through the kick switch does start it.
7. A start-up re-armed by any collapse, through a node charged only by the running core,
   restarted the reference within 5 us at every corner after the 1 ms collapse (block runs, schematic).
   With it CLK ran 11.8 % off after the 0.8 V dip at fast, against 3.3 % with the kick of the
   plan, and no run has shown why, so the design keeps the kick.

7. Loop
=======

1. The first loop runs at code 28 locked at 30.9 kHz, 5.7 % low, although the bank's AC bench
   and R gave 32.65 kHz. The ngspice Icarus shim carries at most 32 bits a port, and the 63-bit
   thermometer arrived shifted by 32, so units 32 to 59 were switched in place of 0 to 27. The
   sequencer now leaves through a wrapper with two ports of 31 and 32 bits. Centring C_fix to the
   wrong decode (117 plates) had hidden the fault, which a branch run at f0 exposed by predicting
   4.7 % above the loop. With 123 plates the loop locked at 32.31 kHz at tt (signoff sim wake,
   schematic). C_fix is now 121 plates, and the lock at tt is 32.842 kHz (signoff run,
   schematic).
2. VSC charges to VDD from ISC before the noc runs, and after 16 preset cycles it was still
   0.3 V above VREF, so the loop overshot to 44 kHz and undershot before it settled. The preset
   now lasts 24 cycles and READY comes after 80.
3. CLK pulses were dropped, and some appeared with GATE low. In the kit's clock-gate cell, whose
   netlist has no junction capacitance, the latch node flipped on some CKV edges at reltol 1e-3,
   and no flip was seen at 1e-4 in a 2.7 ms run, so every run now uses 1e-4 at about twice the
   CPU time.
4. The first CLK pulse after GATE rose was a 0.5 to 1 ns glitch. GATE rose with CKV, so the
   gate's latch took the new value as the falling edge opened it, racing the AND that still saw
   CLK high. A kit clock buffer ahead of the gate did not remove it. The sequencer now opens the
   gate on the falling edge of CKV, so the latch takes GATE in the low phase, and READY rises
   with it.

5. With C2 at 27 pF the branch kept 82 % of its error each cycle, a pole near 950 Hz under the
   loop's crossover, and the loop still rang 3 ms after RUN. C2 is now 2.5 pF, the ota's tail
   and folds carry twice the current, and the sampled loop has 68 to 71 degrees of margin at
   0.9 to 1.2 kHz (loopgain, tt, slow and fast). The wake bench settles to 0.05 % in 0.79 ms
   after the preset's release at tt (extracted core).
6. Per-cycle frequencies read from loop runs with 500 ns steps scattered by 0.9 % (one sigma)
   and their mean sat 0.2 % below a run with 20 ns steps (core runs, tt, schematic). Steps of
   50 ns with trtol = 1 hold settled 0.25 ms windows within 0.005 % of each other, against
   0.02 % without trtol (core runs, tt, extracted). Every loop bench now runs so.
7. Reltol 1e-3 moved the settled frequency by +0.07 % against 1e-4 (32.8223 and 32.7994 kHz,
   core runs at tt, extracted, trtol = 1, 50 ns steps). The trim bench, which reads an absolute
   frequency to 0.05 %, therefore keeps 1e-4. Benches that compare runs with each other (drift,
   line, trimrange) and the whole-macro benches, whose rows allow 2 %, run at 1e-3.
8. At reltol 1e-3 the kit's clock-gate cell lost 28 of the CKV pulses after READY in a 6 ms
   wake run at tt and let three CLK edges out before READY. A latch of our own with junction
   areas on every device let 20 edges out in the same run: in both, one simulator step took
   the whole CKV edge and the latch settled on the wrong side. GATE changes only in a low phase
   of CKV, so the gate is now an AND of the kit, and the same run lost no pulse.
9. The scbank's switched node carries 0.38 pF of its own in the drawn array: the metal3
   plates of the top-switched units, the SW wiring and the switches. Units sized on C_fix alone
   then left the reach above code 28 at 19.27 % at tt and 18.94 % at slow. The units are now
   sized on C_fix plus that 0.384 pF, and the reach is 20.49 to 21.03 % above and 20.99 to
   21.19 % below, with steps of 0.68 % or less (scbankbench, extracted, tt, slow and fast).

10. With windows of 0.5 ms the halves of settled core runs differed by up to 0.027 %, while
    0.25 ms windows of the same runs wandered up and down by as much (trimrange at slow,
    drift_tc at tt, extracted core), and five of the sign-off's frequency benches failed the
    0.02 % test. Core runs now read a 1 ms window from 1.5 ms.
11. With 1 ms windows at reltol 1e-3, three core runs of a whole sign-off run still failed the
    0.02 % test (trimrange at code 63, tt; drift at 70 C, tt; drift_tc at 53 C, fast), with
    halves differing by 0.021 to 0.025 %. Their 0.25 ms windows wandered by 0.02 to 0.05 %
    after settling, against 0.003 to 0.014 % for a run at 1e-4 (trim at code 28, tt, same
    sign-off run). Every core run then took sign-off's reltol of 1e-4.
12. At 1e-4 the halves of settled core runs still differed by up to 0.025 % (drift_tc at 53 C,
    fast), and 0.125 ms windows of one run (trimrange at code 63, tt, extracted) sat 0.03 %
    rms from a run at 1e-5, against 0.007 % at 3e-5, 0.003 % with chgtol = 1e-15 and 0.04 %
    with 25 ns steps. Core runs now take reltol 3e-5, which costs 1.46 times the CPU of 1e-4
    (488 against 335 s of analysis). The wake bench, which runs the whole macro at 1e-3 for
    6 ms, reads its settled frequency over the last 2 ms in place of 1 ms.
13. Core runs at 3e-5 made a whole sign-off run near two hours, and CI stopped it at its
    limit. The charge tolerance, more than reltol, sets the simulator's error here: at the
    default chgtol of 1e-14 C the LTE test is loose on nodes of a few pF. The 0.125 ms windows
    of a settled run scatter about their own mean, against a run at 1e-5, by 0.0275 % at 1e-4,
    0.0052 % at 3e-5, 0.0016 % at 1e-4 with chgtol = 1e-15 and steps up to 200 ns, and 0.0005 %
    with 1e-16 (trimrange deck at code 63, tt, extracted; 335, 488, 488 and 610 s of analysis
    with up to eight runs on the machine). The means of these four sat within 0.013 % of the
    1e-5 run's.
    Reltol 2e-4 or 1e-3, or the trapezoidal method, scattered by 0.03 to 0.36 % whatever
    chgtol was. Core runs now take reltol 1e-4, chgtol 1e-15 and steps up to 200 ns, which
    costs what 3e-5 did. Of each cycle's 2000 or so time points, 1900 fall on the noc's and
    the vco's edges, in steps under 1 ns, so longer steps elsewhere save little.
14. A core run costs about 750 s of analysis inside a whole sign-off run, and with 54 of them
    and the whole-macro benches the CI run of that configuration did not end within its two
    hours. Fifteen of the 54 ran the loop on the kit's own xhigh_po, whose figure ngspice's
    flat resistor makes wrong, so they left CI for ``make drift-kit``. Core runs near the
    default code now read 1.25 to 2.0 ms, where the halves of each of 21 such runs of that
    sign-off run (trim, drift, line and trimrange at code 28, reltol 3e-5) agreed within
    0.015 %. Code 63 keeps 1.5 to 2.5 ms, since over the shorter window it still rang by up to
    0.019 %. The dip bench, which has no row, left CI for ``make dip``.
15. The next CI run, on this machine, was stopped after 66 minutes. By then the sign-off had
    run the wake, trim, trimrange, line, pd and spread benches, and had not started drift_tc,
    whose five core runs of 12 to 16 minutes each ran one after another. A command bench now
    starts all its core runs at once, so none waits for the others.
16. The clean-clone CI run of 3edac99, with those parallel runs, took 8067 s, over CI's
    7200 s, with every row that has a bench met. The spread row allows a sigma of 3 %, so its
    30 samples now sweep the ota offset in 0.1 mV steps in place of 0.02 mV and read the
    branch over 0.3 to 0.5 ms in place of 0.6 to 0.8 ms. Two samples moved by +0.006 and
    +0.08 % against the longer runs, and the sigma over mean of the two went from 0.0050 to
    0.0055, against the row's 0.03 (spread, tt). The trim bench, whose row allows 0.05 %,
    keeps the longer runs.
17. In that run's first 26 core runs near the default code (trim, trimrange at codes 28 and
    0, line, and drift_tc at slow and tt, reltol 1e-4 with chgtol 1e-15), every 0.125 ms
    window from 1.375 ms on sat within 0.010 % of the mean of the run's last 0.5 ms, and the
    halves of 1.375 to 1.75 ms agreed within 0.0083 %. Those runs now read 1.375 to 1.75 ms.
18. A two-part preset, the replica buffer with a follower that precharges VHOLD to VREF until
    a timer ends and then a 2.5 nA lock amplifier that triples the loop gain until PRE falls,
    gave a preset error of +1.0 % at tt and -4.9 % at slow (wake, extracted ota), but its wake
    run at fast failed the 0.02 % test with halves +0.0212 % apart. In 0.25 ms windows that run
    stayed within 32437 to 32457 Hz from 1 to 6 ms with no trend, while single periods
    scattered by 0.099 % (one sigma) at the wake bench's reltol of 1e-3. The wake run of the
    macro itself at fast scatters by 0.120 % a period and passes at +0.0128 %, with halves of
    -0.0159 % one window earlier. The fast wake run is thus judged at the edge of the
    simulator's scatter. The two-part preset is not in the macro, and its loop margin at fast
    is 66.1 degrees (loopgain, extracted ota).
19. The drift_tc bench takes each mismatch sample through the sign-off's header, and the
    run-time xhigh_po copy keeps the kit's mismatch terms, as block runs of rref, bmref and the
    ota offset at 0, 27 and 70 C showed for three samples. Three fixed-seed samples at tt
    drifted by 31.1 to 69.6 ppm/C, against 42.9 ppm/C without mismatch (``make drift-mismatch``,
    extracted rref, scbank and ota). In those samples the ota offset moved by -0.135 to
    -0.321 mV from 0 to 70 C, against +0.016 mV without mismatch. The runs do not show how much
    of the first sample's drift comes from that offset.
20. The CI run of commit 9d121e7 did not end within CI's 7200 s, although the run of 1c93f30,
    with the same benches, had passed in 6539 s. Of a core run's 1.75 ms, 1.375 ms are the
    loop's settling from the preset, which ran at the tolerances that only its record needs. Core
    runs now settle at reltol 1e-3 and the default chgtol, where 1 ms of the run costs about a
    quarter as much, and ngspice's stop, option and resume tighten them to reltol 1e-4 and
    chgtol 1e-15 0.5 ms before the record opens. Against runs held tight throughout, the
    settled frequency moved by -0.0008 % at code 28 and +0.00004 % at code 63 at tt, and by
    -0.0013 % at code 28 at slow. The record's halves agreed within 0.0093 %, against 0.0063 %
    for the tight runs. At code 28 and tt the run took 314 in place of 466 s of CPU (core runs
    alone, three on the machine, one thread each, extracted rref, scbank and ota). Tightened
    0.375 ms before the record, the frequency moved by -0.0037 % and the halves by 0.011 %, so
    the margin stays at 0.5 ms. ``signoff sim`` of trimrange, trim, line and drift_tc at tt
    then gave every figure within 0.005 % of the sign-off run of 3edac99 at each code and
    temperature, with drift_standin at 42.5 ppm/C. The clean-clone ``.ci/run`` of d642c51
    then took 5662 s, with every row that has a bench met.

21. The preset error of the replica buffer, +2.2 to +19.3 % over the corners, came from the
    vco's frequency at IBVCO, which moves with the corners. The preset now has two parts. For
    the first 8 of the 24 preset cycles the buffer sets VCTRL from the replica and a follower
    holds VHOLD at VREF. For the last 16, while the sequencer's LOCK is high, a lock amplifier
    with its own bias diode drives VCTRL and the loop runs at about twice its gain, so the
    preset ends on the loop's own frequency. The preset error is now +0.12 % at tt, +1.75 % at
    slow and -0.41 % at fast, and -1.56 to +0.93 % over five fixed-seed samples at tt, with
    READY 2.21 to 2.32 ms after EN (wake, extracted rref, scbank and ota, noc with its
    charge-balanced timer). The lock amplifier's bias settled within about 10 us of LOCK at tt
    and 50 us at slow (core runs, schematic ota). The loop step's overshoot (loop_stability)
    rose from 9.4 to 15.6 % at tt and was 15.0 % at fast, against 20 % (loopstep, extracted
    ota, before the noc's new timer). The cause of that rise was not run down.

8. Benches
==========

1. The trim bench's offset sweep measured against a vector of an earlier analysis, which ngspice
   cannot read once the DC sweep has run, so the trim bench failed at every corner. It now finds
   the point where the ota output equals the replica node in the same sweep.
2. The drift stand-in's copy of res_xhigh_po came ahead of the kit's parameters, which its
   equations need, and ngspice kept the first of two subcircuits of one name. The copy now takes
   its own name, comes after the kit's models, and replaces the resistor in a run-time copy of
   the cells.
3. A block run with RUN high from time zero gives the reference no start-up kick, so the branch
   and reference benches now raise RUN after time zero, as the sequencer does.
4. Integrating the current out of an ideal VSC source over the sparse time points of the P1
   charge spike read 5.29 pF for the bank at code 28 at tt, against 5.67 pF from its AC bench
   (schematic, both). The
   branch bench now leaves VSC on C2, fed by ISC, and reads the held sample instead.
5. The short-restart bench first asked for READY to be high through the whole 0.5 ms window
   before its second drop of EN, and at tt READY rose at 2.48 ms, inside that window. It now
   asks that READY rise before that drop, and the window's halves must still agree to 0.1 %
   (restart, tt, extracted rref, scbank and ota).
6. The false-lock core run, released at 0.3 ms from VCTRL forced to VDD and recorded to 2 ms at
   chgtol 1e-15, had not finished after 90 minutes at tt, so it gave no figure. The run did not
   show which part of it is slow.
7. With VCTRL at VDD the vco runs near 70 MHz at tt, and the false-lock run cost 46 s of CPU a
   microsecond there (a copy of the run to 26 us at reltol 1e-3), so its 0.28 ms at the top
   could not end. VCTRL is now forced from a replica of the vco's control device at 64 nA,
   sixteen times the preset's 4 nA, which runs CKV at 418 kHz to 1.05 MHz over the corners,
   above the 1/(4d) of some 200 kHz where P2 stops rising. The run settles at reltol 1e-3 and
   tightens 0.5 ms before its 0.4 ms record, as the core runs do. Recorded to 3 ms, the loop
   at tt and slow still rang in that record (halves 0.032 % apart at tt), so the run now lasts
   4 ms and takes 15 to 26 minutes of analysis (falselock, tt, slow and fast, extracted rref,
   scbank and ota).

9. Layout
=========

The core's three analog cells are drawn by the Magic Tcl scripts in layout/ (``make layout``
writes build/layout/CELL.gds). rref holds 61 high_po and 2 xhigh_po segments of 1.41 um at
one pitch, the two xhigh_po segments at columns 15 and 47 of the 63 so that their centroid
is the array's, with two dummy segments at each end, a substrate ring and C1 below. scbank
holds C_fix and the 63 units in a 14 x 14 core less three cells at each corner, ringed by
dummy plates. The units sit in point-symmetric pairs, so every even code is centred, and each
unit's switch sits in the wiring band above its plate. The ota has its input pair and fold
mirror in ABBA rows with dummies of L = 1 um, and C_out in a row of plates below. Each cell is
signed off by ``signoff run signoff/CELL.toml`` on its extracted netlist.

The cells measure as below (``signoff run``, figure CELL.area_um2, and the block rows from ``signoff sim signoff/CELL.toml``, 2026-12-23, and for the ota with the two-part preset 2026-12-25).

====== ========== ========= ====== =======================================================
cell   area (um2) DRC       LVS    row (extracted, tt / slow / fast)
====== ========== ========= ====== =======================================================
rref   50 253     clean     match  R_high/R_xhigh at 27 C: 4.813 / 4.728 / 4.865
scbank 27 494     clean     match  largest step: 0.683 / 0.681 / 0.687 %
ota    21 717     clean     match  offset: -0.400 / -0.278 / -0.360 mV
core   99 464
====== ========== ========= ====== =======================================================

1. The rref schematic's 20 high_po segments of 914.8 um could not interleave with the two
   xhigh_po segments of 297.5 um. They are now 61 segments of 299.935 um, the same length
   and width in all. R at tt moved from 5.0956 to 5.1070 MOhm (+0.22 %) and the ratio from
   4.800 to 4.813, from the added heads (``signoff sim signoff/rref.toml rrefbench --corner
   tt --schematic``, before and after).
2. Magic counts metal4 over metal3 as wiring capacitance even inside a MIM's capm, where the
   top plate shields them. With metal4 over every top plate, the extracted bank read 6.45 pF
   at code 28 against 5.86 pF on the schematic, with 458 fF from SW to VSS and 4.4 fF added
   to each unit, and C1 gained 446 fF. Each top plate is now contacted on a 0.8 um square
   only and no metal runs over a capm, so C1 gains 24 fF.
3. A unit switched on its bottom plate, as the schematic had it, adds the metal3 plate's
   substrate capacitance when open: 1.6 fF in an extraction of one unit cell, against the
   0.3 fF budget. The units are now switched on their top plates (tools/scbank_sch.py swaps
   their terminals), and an open unit adds 0.66 fF, to VSS and its held trim line. The bottom
   plates then load SW, which with the SW wiring carries 248 fF to VSS against the 50 fF
   budget. The bank's reach above code 28 is 19.27 % at tt, 18.94 % at slow and 19.49 % at
   fast, and below it 20.07, 19.93 and 20.16 %, against 20.55 % and 20.92 % on the schematic
   at tt (``signoff sim signoff/scbank.toml scbankbench``, extracted). The switched
   capacitance at code 28 rose from 5.86 to 6.15 pF, and with all three cells drawn the wake
   bench locked at 31.231 kHz at tt against 32.842 kHz on the schematic (``signoff sim
   signoff/illwake.toml wake --corner tt``, extracted core).
4. Metal3 must keep 1.34 um from any capm it does not surround (capm.11), so a unit's top
   plate reaches its switch through a metal3 pad in the middle of a 3.3 um band.
5. VHOLD was shorted to VSS once C2 moved next to the hold capacitor, since the VHOLD pad
   touched C2's bottom plate. The pad now points away from C2, which sits 2.5 um off.
6. In the ota the tail net was shorted to VDD: one finger list gave five contacts to two
   gates. The script now stops on any such list.
7. With MP2 drawn in fingers of 5.9 um and MP3 and MP4 in fingers of 4 um, the extracted
   ota's offset was -0.78 mV against -0.25 mV on the schematic at tt. The kit's models are
   binned by W at 1, 3, 5 and 7 um, and the off preset buffer's leakage into OUT changed.
   Every finger now stays in its device's bin except the fold mirror's ABBA fingers of 4.25
   um, which move the offset by 0.005 mV. The rest, 0.15 mV, comes from MP3 and MP4 as two
   fingers of 8 um (``signoff sim signoff/ota.toml otablock --corner tt``, with and without
   ``--schematic``).
8. The ota's phase lag beyond 90 degrees at 2.185 kHz is 29.1, 28.9 and 30.4 degrees at tt,
   slow and fast on the extracted netlist, against 22.3, 21.7 and 24.6 degrees on the
   schematic (otablock). The fold and mirror nodes carry 16, 11 and 28 fF of wiring against the 5 fF
   estimates. In otabench at tt the phase margin moved from 60.95 to 59.08 degrees
   (``signoff sim signoff/illwake.toml otabench --corner tt``).
9. The first otablock loaded OUT with a diode-connected device, so OUT never reached the
   replica node. The load is now the VCO control device's gate.
10. The three cells first came to 100 683 um2. Merging two of the ota's NMOS rows, moving the
    preset buffer into a PMOS row and narrowing scbank's trim channels brought them to
    98 878 um2.
11. With the follower and the lock amplifier the ota's device rows grew, the VSS riser moved
    to the right of C_out's metal3 sheet, and LVS found a C_out bottom plate off VSS. A metal3
    strap now joins them (``signoff run signoff/ota.toml``, SIGNOFF PASS).
