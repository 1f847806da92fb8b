..
   ---------------------------------------------------------------------------
   design_review.rst    faults found in the plan and what covers them
   ---------------------------------------------------------------------------

=============================
illwake design review results
=============================

1. Scope
========

The plan was reviewed three times by reviewers who were given only the specification and the
plan, and who worked each case from those two documents. The first review (rows 1 to 7) came before any design.
The second (rows 8 to 18) read the circuit as first built at the typical corner, with block
simulations of the sampling chain and the loop. The third (rows 19 to 29) read the plan as now
built, the illwake architecture, with no simulation. The fourth (rows 30 to 37) read the plan again
after the noc's sample timer changed its section 3, also with no simulation. The fifth (rows
38 to 45) read a plan in which drift was predicted from block benches, to save CI time. That
plan was not kept, because its first finding showed that the specification asks for drift on
transistors with the core extracted. The sixth (rows 46 to 57) read the plan as now built, with the
kit-run drift and the dip bench outside CI. The seventh (rows 58 to 68) read the plan after the
noc took its charge-balanced sample timer and the preset its two parts, with no simulation.
Each row gives
the failing case, its severity, the fix in the design or the reason for none, and the run or
test that covers it. A row whose cover is not built says so, and stands in signoff/pending.

2. Findings
===========

The table below holds every finding. Rows name benches and rows of signoff/illwake.toml and its
limits; their figures are in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - EN rises after a long EN-low at the slow corner. With every bias branch off, VCTRL starts
       at 0 V, and an OTA that slews near 50 mV/ms takes 4 to 8 ms to reach the control level.
     - high
     - RUN starts the reference first, and for 24 counted cycles a buffer in the ota drives
       VCTRL to a replica of the vco's control device.
     - wake at every corner and over five mismatch samples (ready_time, ready_accuracy,
       wake_mismatch_time, wake_mismatch_accuracy), and the power-up benches ramp_high and
       ramp_low at slow and fast
   * - 2
     - READY is high and EN falls 5 us into a CKV high phase. An asynchronous clear of the gate
       cuts a runt pulse, and removing the VCO bias with EN can freeze CKV high.
     - high
     - EN enters the sequencer only. GATE is a flop on the falling edge of CKV, and RUN holds
       until it has fallen.
     - wake (clean_stop), and clean_stop_rise and clean_stop_fall, whose benches drop EN 2 ns
       after a CLK rising or falling edge
   * - 3
     - With C2 near 4.5 C_sw the ripple on VSC is 28 to 45 mV, so the frequency follows P1 duty
       and non-overlap, which no model input sees.
     - high
     - PS samples VSC onto a 2 pF hold capacitor in the last 0.30 to 0.49 us of P1, ending 9 to
       12 ns before P1 opens.
     - nocbench (noc_ps_window and the non-overlap rows), and the recorded `make duty-skew`
       run in the README
   * - 4
     - g = 0.66 % gives 20.22 % reach above code 28, which 55 fF of fixed switched-node
       capacitance or the off units' junctions take below 20 %.
     - high
     - g = 0.68 %, and the units are sized on C_fix plus the 0.384 pF that the drawn array puts on
       the switched node (design notes, loop 9).
     - trimrange at every corner (trim_up, trim_down, trim_step) on the extracted scbank, and
       scbank_step in signoff/scbank.toml
   * - 5
     - A code prediction 0.3 % off picks a neighbour that the locked runs beat, and one 0.8 %
       off misses the 0.5 % row.
     - high
     - The code is computed from block benches: the reference's VREF and ISC, the bank's
       switched capacitance, the ota's offset, and a branch run through the real noc at f0.
     - trim (trim_accuracy, trim_confirmed, trim_prediction)
   * - 6
     - Measuring trim steps in the loop costs about 192 loop transients.
     - medium
     - Steps come from an AC bench of the bank over all 64 codes. Loop runs are held at codes
       0, 28 and 63 and at the computed code and its neighbours.
     - CPU time of each bench, recorded in the README from a whole run
   * - 7
     - clock_swing and pd_outputs_low read the d_cosim output bridges, which give exactly 0 V
       and VDD, so neither row can fail.
     - low
     - CLK leaves through a kit clock buffer, a kit AND and a buf_4, READY through a buf_4, each
       loaded by four inverters and 50 fF.
     - clock_swing, pd_outputs_low and clean_stop, measured on the transistor output stage
   * - 8
     - PS is a runt under the core's own wire load: its last gate is starved, and the sample
       switch runs in subthreshold.
     - high
     - The noc's line drivers are plain gates fed by fast edges. The noc bench carries the
       scbank, the core's wire estimates and IBNOC from bmref.
     - noc_p1_peak, noc_p2_peak and noc_ps_peak at every corner
   * - 9
     - PS sampled VSC 2.6 to 4.1 us before P1 opened, 1.0 to 1.9 % of error that follows IBNOC,
       duty and VDD.
     - high
     - PS and P1 fall on the same fast edge, P1 some 10 ns later.
     - noc_ps_window (0 to 80 ns) and noc_ps_width (300 to 500 ns) at every corner;
       `make duty-skew`
   * - 10
     - The non-overlap was 114 ns at fast and 186 ns at slow under the core's loads.
     - high
     - Fast line drivers and the loaded bench.
     - noc_nonoverlap_rise and noc_nonoverlap_fall at every corner
   * - 11
     - The preset left the VCO 23 % high at slow, VSC started at VDD, and the loop peaked at
       +52 % and rang with 48 to 56 degrees of margin.
     - high
     - C2 cut to 2.5 pF, so VSC and VHOLD follow the preset frequency within a few cycles. The
       ota's gm doubled, for 0.9 to 1.2 kHz of crossover. VSC and VHOLD are not precharged to
       VREF, and the preset still sets a current (architecture, section 6).
     - loop_margin (loopgain), loop_settling and preset_error at every corner, the mismatch
       wake rows; preset_tracking stands in signoff/pending
   * - 12
     - Every 3 ms loop bench averaged a loop that had not settled.
     - high
     - The period measurement refuses a window whose halves differ by more than 0.02 %. Loop runs
       use 50 ns steps and trtol = 1 (design notes, loop 6).
     - tests/test_measure.py (ringing windows in both directions, a drifting loop, a step on a
       moving loop); every frequency row
   * - 13
     - GATE = en && open let EN's fall race the clock-gate latch.
     - medium
     - open <= en && settled on the falling edge of CKV with no clear from EN. GATE = open,
       RUN = (EN or open) and not POR, READY = EN and open. The gate is an AND.
     - clean_stop_rise, clean_stop_fall, clean_stop; tests/test_sequencer.py
   * - 14
     - No power-on reset: with EN high while VDD ramps the flops start at random and the
       reference's kick is never charged.
     - high
     - A power-on reset without static current holds RUN low, which charges the kick, and
       clears the sequencer.
     - por_release and por_static (porbench); ramp_ready_high, ramp_early_high, ramp_ready_once,
       ramp_ready_low and ramp_early_low at slow and fast; the planted fault por_short_driver
   * - 15
     - TRIM changed while EN is high moves the loop by up to 20 % with READY high.
     - medium
     - TRIM must be static while EN is high, as the README's pin table says.
     - README, section 1
   * - 16
     - The input bridge counted one CKV edge as up to 1.75.
     - high
     - The bridge switches at VDD/2 from the buffered clock; the counts were set again.
     - tests/test_sequencer.py, which counts the edges of a CKV source with 1 ns and 300 ns edges
       against the sequencer's count
   * - 17
     - CLK dropped a pulse at fast and 35 C, one in 17, with GATE steady high.
     - high
     - The kit's latching gate and a latch of our own both flipped when one simulator step took a
       whole CKV edge. The gate is now an AND (design notes, loop 8).
     - clk_pulses_kept at every corner
   * - 18
     - The step bench stepped the code on the start-up transient.
     - medium
     - The step comes at 2 ms on a settled loop, and the measurement refuses a step taken while
       the loop still moves by more than a tenth of the step.
     - loop_stability at every corner; tests/test_measure.py
   * - 19
     - Brown-out with READY high: VDD dips to about 0.8 V and returns with no reset pulse. The
       reference falls to its zero-current state and its kick, charged only while RUN is low, never
       fires again. With open high and CKV stopped, EN low can no longer stop RUN or close GATE.
     - high
     - Not fixed. A 0.8 V dip of 5 us leaves the reference running, but CLK runs up to 5.3 %
       slow for about 0.3 ms with READY high, and a deep collapse stops the reference for good
       (bmref notes 5 to 7). A start-up re-armed by any collapse and a READY that falls on a dip
       are the fix.
     - dip bench (no row yet), listed in signoff/pending (brownout)
   * - 20
     - With the kit's R and C corners stacked, the untrimmed frequency spans 0.80 to 1.30 of f0,
       beyond any 6-bit trim with steps of 0.7 % or less.
     - medium
     - None in the circuit: the signed-off corners cross R and C, as the plan states, and the
       default code is 28. The crossings bench runs the passives against the transistors.
     - `make crossings` (corner crossings, section 3)
   * - 21
     - Drift and spread terms that trim cannot remove (the tc2 of both resistors, the ISC/IR
       mirror's mismatch, the offset against a VREF that moves with temperature) have no budget.
     - medium
     - None yet; the figures are measured.
     - drift_standin at every corner, spread (30 samples, which include bmref's mismatch)
   * - 22
     - No active-current budget.
     - medium
     - The analog blocks draw about 145 nA at tt.
     - active_current (wake)
   * - 23
     - A VCTRL left high at RUN's rise would run the VCO fast through the preset.
     - medium
     - The ota parks OUT at VSS while RUN is low, so VCTRL starts from the VCO's slow side.
     - wake and the power-up benches start from that state
   * - 24
     - The co-simulation bridges have fixed levels, so a power ramp reads POR as low below 0.9 V
       and never tries a random power-up state of the flops.
     - medium
     - None in the design. The reset test of the sequencer is to try its unknown states.
     - seq_reset, not built, listed in signoff/pending
   * - 25
     - POR is missing from GATE and READY in the plan.
     - low
     - POR clears open asynchronously, so GATE and READY fall with it. A reset while CKV is high
       cuts that CLK pulse, which only a power failure can do.
     - tests/test_sequencer.py (power-on reset holds RUN low)
   * - 26
     - EN falling in a CKV low phase lets one more CLK pulse out after READY has fallen.
     - low
     - None: the last pulse is whole, and READY falls with EN. The README says so.
     - clean_stop_fall
   * - 27
     - The loop model gave the hold node a pole of its own, while PS joins it to VSC each cycle.
     - low
     - The loopgain bench now takes one memory of C2 and the hold node shared with C_sw.
     - loop_margin (loopgain)
   * - 28
     - The preset-error budget rests on five mismatch samples at tt.
     - low
     - None: the 3 ms row is the real bound, and READY within 2 % holds well beyond ±30 %.
     - preset_error at every corner, the mismatch wake rows
   * - 29
     - The preset buffer's stability is not shown.
     - low
     - None needed: the buffer brings VCTRL up from VSS with 0.17 % of overshoot at slow, and a
       10 nA step into OUT overshoots by 0.26 to 0.31 % over the corners.
     - presetbench (preset_overshoot, preset_settling, preset_ringing, preset_step_settling)
       at every corner
   * - 30
     - RUN falls a few ns after CKV falls, inside the PS window, and the timer node D3 is left
       floating through a long power-down, so a gate on it draws current at fast.
     - high
     - None needed. RUN low clears D3, D1 and D2 to VSS through their own switches and holds
       PS, P1 and P2 low, with no bias needed.
     - pd (pd_current and pd_outputs_low), stop_rise and stop_fall at every corner
   * - 31
     - The timer's ramp into a gate adds current that the plan does not budget.
     - medium
     - None needed. The active current holds with it.
     - active_current (wake, tt)
   * - 32
     - The timer's threshold follows VDD, so the PS width w grows with supply, and it is shown
       only at the signed-off corners.
     - low
     - None yet. w reaches f only through a small second-order term, and the non-overlap
       keeps more than 0.85 us at the crossings.
     - noc_ps_width at every corner. At the crossings w falls to 295.7 ns at ff, 1.62 V and
       70 C (``make crossings``, corner crossings, section 3), and over five fixed-seed mismatch
       samples at tt it spans 278 to 568 ns (nocbench), both listed in signoff/pending
       (ps_width_spread)
   * - 33
     - Section 3 named the smallest of the fixed frequency shifts and left out VSC's ramp in
       the 9 to 12 ns from PS to P1 and the charge PS injects into the hold node.
     - low
     - Section 3 now names both. The trim bench's branch deck clocks the real noc and scbank,
       so the computed code carries them.
     - trim_prediction and trim_accuracy at every corner
   * - 34
     - PS's end and P1's opening are ordered at the noc's outputs, not at the switch gates, and
       mismatch could reverse them.
     - low
     - None. The extracted scbank carries wire capacitance and no wire resistance, so its
       gates see the noc's outputs.
     - noc_ps_window at every corner on the loaded bench, and noc_ps_window_mismatch over five
       fixed-seed samples at tt
   * - 35
     - P1 might dip at CK's falling edge if it combined a CK term and a PS term racing on it.
     - low
     - None needed. P1 is pulled down only by EBD, which follows PS's end, and by RUN low, so
       no CK term acts on it.
     - cells/noc.sch (P1's inputs), nocbench (P1 peak)
   * - 36
     - Section 6 said the branch forgets 70 % of its error each cycle, while section 4 keeps
       the share b near 0.43.
     - low
     - Section 6 now gives b.
     - loopgain (branch_share)
   * - 37
     - A CKV above 1/(4d), some 200 kHz, never lets P2 rise, so VHOLD climbs and the loop
       drives the vco faster still and stays there.
     - low
     - None needed. Released from 626 kHz at tt, 1.05 MHz at slow and 418 kHz at fast, VCTRL
       fell from the release on, and the loop settled within 0.5 % of its lock 2.02, 2.26 and
       1.96 ms later (falselock, extracted rref, scbank and ota, made before the noc's
       charge-balanced timer and the two-part preset). No event in the plan brings CKV near
       that range.
     - ``make restart`` (falselock, VCTRL forced from a replica of the vco's control device at
       sixteen times the preset's current, then released), run at tt, slow and fast
   * - 38
     - Drift predicted from block benches signs a transistor row from a model, and a check at 27
       and 70 C alone says nothing of the cold end, where the ota's gm and the bias are lowest.
     - high
     - The prediction was not kept. The stand-in runs the loop at 0, 18, 35, 53 and 70 C at each
       corner with rref, scbank and ota extracted.
     - drift_standin at every corner
   * - 39
     - The trim prediction's ota offset is read with OUT at the replica level and its branch
       deck leaves VHOLD without the ota's input and clocks CK from an inverter, so the
       prediction may miss the loop's own operating point.
     - medium
     - None. The prediction only picks the code, and its error against the loop is a row.
     - trim_prediction (within 0.05 %) and trim_confirmed at every corner
   * - 40
     - Leakage into the ota's output at 70 C costs I/gm of input error, a few pA moving f by
       about 0.1 %.
     - medium
     - None needed in the plan. The loop runs carry every leakage of the extracted cells.
     - drift_standin (its 70 C run) at every corner
   * - 41
     - Drift under mismatch, led by the ota offset's temperature dependence, is not run.
     - medium
     - None yet.
     - ``make drift-mismatch`` (drift_tc over three fixed-seed samples at tt), 31.1 to
       69.6 ppm/C against 150
   * - 42
     - The stand-in's coefficients could be lost or doubled, and its copy should equal the kit
       at the models' nominal temperature.
     - medium
     - None needed.
     - tests/test_benches.py (the body factor against hand values at 0, 25 and 70 C, heads
       scaled and cards flat, and a changed kit form that must fail)
   * - 43
     - A dip that POR misses can leave bmref at zero current and CKV stopped, so open never
       clears, and with EN low RUN stays high and CLK may sit high.
     - medium
     - Not fixed (row 19).
     - ``make dip`` at each corner, listed in signoff/pending (brownout)
   * - 44
     - No loop run reaches the crossed corners.
     - low
     - None yet.
     - loopgain at the four crossings (``make crossings``), listed in signoff/pending
       (crossing_margin)
   * - 45
     - Section 6 cited documents by file name, and a row as tight as the loop's own settling
       can pass or fail by chance.
     - low
     - Documents are now cited by title. The settled-frequency test refuses any window whose
       halves differ by more than 0.02 %.
     - tests/test_measure.py (settled windows, ringing windows in both directions, a garbled
       record)
   * - 46
     - A supply dip that POR misses can stop bmref and CKV with READY high. Open then never
       clears, so after EN falls RUN and GATE stay high and CLK may sit high. Icarus keeps the
       flops' state through the dip.
     - high
     - Not fixed (rows 19 and 43).
     - ``make dip`` at each corner, listed in signoff/pending (brownout)
   * - 47
     - Drift under mismatch: the ISC to IR mirror ratio in weak inversion and the ota offset
       change with temperature, and the trim cancels them at 27 C only.
     - high
     - None yet. The untrimmed spread includes bmref's mismatch.
     - spread (30 samples, bmref included); ``make drift-mismatch``, 31.1 to 69.6 ppm/C
       over three samples at tt
   * - 48
     - The run-time xhigh_po copy could miss a resistor name or a changed kit form, and
       nothing shows that ngspice applies the high_po coefficients.
     - high
     - The copy fails when it replaces no resistor or finds the kit's cards in another form.
       The kit-run drift, 438 to 449 ppm/C at slow and fast, is near the 430 ppm/C that the
       high_po share's card gives, so ngspice applies that coefficient. MIM capacitors have no
       coefficient in the kit.
     - tests/test_benches.py (fixed-width and plain names, no resistor, changed kit form, body
       factor against hand values), ``make drift-kit``
   * - 49
     - The kit-run drift row can never close by a design attempt, and the plan gives no CPU
       time per bench.
     - medium
     - The row stays open with a reason that starts with "tool:", and drift_standin carries the
       check. Every loop deck prints its analysis time.
     - drift_standin at every corner, listed in signoff/pending (illwake:spec:drift, ci_time)
   * - 50
     - EN to READY is tight where the preset runs slow, and the preset spread is shown over
       mismatch at tt only.
     - medium
     - None yet (row 28).
     - ready_time, preset_error and loop_settling at every corner, wake_mismatch_time over five
       samples at tt, ramp_ready_high and ramp_ready_low at slow and fast; the wake at the
       crossings is not run, listed in signoff/pending (preset_tracking, crossing_margin)
   * - 51
     - EN low for one CKV cycle, or a fast power-up, can restart RUN before bmref's kick has
       recharged, and the reference stays at zero.
     - medium
     - None needed. After each drop the reference started again: RUN was low for 9.5 to
       31 us, CKV came back 75 to 255 us and READY 2.17 to 2.21 ms after EN rose, and the
       frequency after the late drop was within 0.01 % of the one before (restart at tt, slow
       and fast, extracted rref, scbank and ota, made before the noc's charge-balanced timer
       and the two-part preset).
     - ``make restart`` (restart, EN low for 31 us in the preset and with READY high), run at
       tt, slow and fast
   * - 52
     - The gate that senses D3 conducts through its slow ramp, and the current budget has
       little room.
     - medium
     - None needed. The active current holds with it.
     - active_current (wake, tt)
   * - 53
     - The simulator's accuracy behind the frequency rows is not stated.
     - medium
     - Core runs record at reltol 1e-4, chgtol 1e-15 and steps up to 200 ns, whose windows
       scatter by 0.0016 % against a run at reltol 1e-5 (design notes, loop note 13). They
       settle before it at reltol 1e-3, which moved the settled frequency by 0.0013 % or less
       (loop note 20). Every window's halves must agree to 0.02 %.
     - the settled-frequency test in every core run, tests/test_measure.py and
       tests/test_benches.py
   * - 54
     - The trim has thin margins: steps of 0.68 % leave 0.16 % of the 0.5 % row, the unit
       size leaves 4 % of room on the step row and 2 % on the range.
     - medium
     - None needed at the signed-off corners.
     - trim_accuracy, trim_confirmed, trim_step, trim_up and trim_down at every corner, and
       scbank_step at the crossings
   * - 55
     - Leakage of the hold node at ff and 70 C is not in the lock equation.
     - low
     - None in the plan. The loop runs carry it.
     - drift_standin (its 70 C run at fast); the model is not built, listed in signoff/pending
       (model)
   * - 56
     - The ota's supply rejection is not budgeted against the line row.
     - low
     - None needed.
     - line at every corner
   * - 57
     - The co-simulation bridge at VDD/2 counts a partial CKV pulse as an edge, and the order of
       GATE and CKV at the AND is outside any timing check.
     - low
     - None (row 24). GATE changes only in a low phase of CKV.
     - no_early_edge, clk_pulses_kept, clean_stop_rise and clean_stop_fall at every corner;
       seq_reset is not built, listed in signoff/pending
   * - 58
     - The timer leaves D3 at XF's trip for most of each cycle and ramps it slowly through it, so
       XF and ES may draw through-current near a microampere.
     - high
     - None needed. The macro drew 149.9 nA at tt, 114.9 nA at slow and 203.6 nA at fast, and the
       noc 20.7 nA at tt against 18.4 nA before the timer (wake, and nocbench with P2
       still gated).
     - active_current at tt, and the wake bench's current at slow and fast
   * - 59
     - D3 rests a few millivolts past the trip, so leakage, noise, coupling from P2's drivers or
       supply bounce can fire PS more than once in a cycle and take a wrong sample.
     - high
     - None yet.
     - no bench counts PS pulses a cycle, listed in signoff/pending (ps_pulse_count)
   * - 60
     - The plan leaves D3's state open while RUN is low. A floating D3 can draw current in
       power-down, and at RUN's rise a D3 above the trip skips the first PS, while one at VSS
       makes the first PS long.
     - high
     - None yet.
     - pd_current at fast; the start-up is in signoff/pending (noc_startup_overlap)
   * - 61
     - The PS width follows CKV's high time, and the plan bounds it only at nocbench's 50 % duty.
       A slow CKV at start-up stretches it, and the sink may run out of headroom at ff, 1.62 V.
     - medium
     - None yet.
     - noc_ps_width at every corner, noc_ps_width_mismatch, and nocbench at the four crossings;
       no sweep of CK's period and duty was run, listed in signoff/pending (ps_width_sweep)
   * - 62
     - The width ratio of 1/36 does not follow from 24 pull-ups against four stacks of ten, which
       give 1/60, so a kick on VBP may set it and the bias may not drop out.
     - low
     - None. The measured width is 394 to 422 ns at the corners, 386 to 439 ns at the crossings
       and 347 to 424 ns over five samples, against 300 to 500 ns; the source of the ratio was
       not run down.
     - noc_ps_width, noc_ps_width_mismatch, nocbench at the crossings
   * - 63
     - The disabled buffer, follower and lock amplifier leak onto OUT and VHOLD, an offset that
       grows with temperature and moves the drift.
     - medium
     - None in the plan. The loop runs carry it.
     - drift_standin at every corner (extracted ota)
   * - 64
     - The follower's load switches at every PS, and the loop during LOCK runs at twice its gain,
       with a margin the plan does not show.
     - medium
     - None yet.
     - preset_error and the wake bench at every corner and over five samples; no loop-gain run
       with the lock amplifier on was made, listed in signoff/pending (lock_loop_margin)
   * - 65
     - During LOCK the loop settles on a mix of both amplifiers' offsets, so the frequency steps
       when PRE falls.
     - low
     - None needed. The preset error is -1.56 to +0.93 % over five samples at tt.
     - wake_mismatch_time, wake_mismatch_accuracy and preset_error
   * - 66
     - The follower holds VHOLD, not VSC, so VSC meets VREF only through the hold capacitor.
     - low
     - None yet.
     - listed in signoff/pending (precharge)
   * - 67
     - No current budget was redone for the timer, the follower and the lock amplifier.
     - medium
     - None needed. The macro draws 149.9 nA at tt against 147.5 nA before (wake).
     - active_current at tt
   * - 68
     - PRE and LOCK are decodes of a binary count and can glitch in the routed sequencer, which
       zero-delay co-simulation cannot show.
     - low
     - None yet.
     - the sequencer's flow is not built, listed in signoff/pending (lock_glitch)
