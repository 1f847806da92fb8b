..
   ---------------------------------------------------------------------------
   architecture.rst    blocks, sequencing and loop of the built macro
   ---------------------------------------------------------------------------

=====================
illwake architecture
=====================

1. Design
=========

A resistive frequency-locked loop forces the equivalent resistance 1/(f·C_sw) of a switched
capacitor to equal a poly resistor R whose two segments have opposite temperature coefficients.
The reference bmref feeds equal currents IR into R, giving VREF = IR·R, and ISC into the
switched node VSC. Each CKV cycle the noc shares C_sw with VSC during P1, samples VSC onto a
hold capacitor with PS in the last part of P1, and empties C_sw during P2. The ota integrates
VHOLD − VREF onto C_out, whose voltage VCTRL sets the current-starved ring vco. At lock

  f = (ISC/IR)·(1 − I_leak/ISC) / (R·C_sw(k)·(1 + V_os/VREF)).

A 6-bit thermometer trim sets C_sw(k) = C0·(1+g)^k with g = 0.68 %, C0 being C_fix and the
switched node's own capacitance. A SystemVerilog sequencer powers the core, presets the loop,
and releases READY and the gated clock CLK once a fixed count of cycles has passed.

2. Blocks
=========

The blocks and their ports are listed below. Leaf cells are xschem schematics; rref, scbank
and ota are also drawn in Magic and simulated extracted.

=========== ============================================== =====================================================
cell        ports                                          function
=========== ============================================== =====================================================
bmref       VDD VSS RUN IR ISC IBOTA IBVCO IBNOC           resistorless beta multiplier near 35 nA a branch, with
                                                           a start-up kick charged while RUN is low
rref        VREF VSS                                       61 high_po and 2 xhigh_po segments of 1.41 um in
                                                           series, about 5.1 MOhm, and C1 of 10 pF
scbank      VSC VHOLD P1 P1B P2 P2B PS PSB T[62:0] VDD VSS  121 plates of C_fix, 63 top-switched geometric units,
                                                           C2 of 2.5 pF on VSC, a 2 pF hold capacitor
ota         INP INN OUT IB RUN PRE LOCK IBVCO VDD VSS      PMOS-input folded cascode, gm near 16 nS at tt, C_out
                                                           near 10.6 pF; while PRE is high and LOCK low a buffer
                                                           of some 40 nA drives OUT to a replica of the vco's
                                                           control device and a follower holds INP at INN;
                                                           while LOCK is high a lock amplifier of about the
                                                           loop's own gm drives OUT from INP and INN
vco         VCTRL RUN CKV VDD VSS                          three-stage current-starved ring with a restoring stage
noc         CK RUN IB P1 P1B P2 P2B PS PSB VDD VSS         two starved delay nodes, each followed by a restoring
                                                           stage, a charge-balanced sample timer, and plain line
                                                           drivers
por         VDD VSS POR                                    power-on reset without static current
=========== ============================================== =====================================================

The macro illwake_analog adds the por, a kit clock buffer on CKV, a kit AND that gates the
buffered clock with GATE, and kit buffers on CLK and READY, all at transistor level. In every
whole-macro bench the sequencer runs through d_cosim with Icarus on one input vector
{por, en, ckb, trim[5:0]} and one output vector {t[62:0], run, pre, lock, gate, ready}; its input
bridge switches at VDD/2 with no unknown band.

3. Phases
=========

With d the delay of one starved node and its restoring stage (0.9 to 1.2 us over the corners),
w the delay of the sample timer, and CK being CKV:

* P2 falls at once when CK rises, and P1 rises d later.
* PS rises when CK falls and lasts w, near 0.4 us (section 3.1). PS ends when the timer node
  D3 climbs back to the trip of XF.
* P1 falls 9 to 12 ns after PS, through an L = 8 um inverter into a 3 x 3 um MIM.
* P2 rises d after K1, which itself rises d after CK falls.

So the held sample is VSC at the instant P1 opens, within the ramp of VSC over about 10 ns,
and the charge removed each cycle is C_sw·VHOLD. Duty and non-overlap drop out of f. The PS
width does not quite: while PS is high the hold node follows the ramp of VSC, the ota
integrates VHOLD over the whole cycle, and so the loop settles on the mean of VHOLD a little
below the sample. The offset grows with the square of w, and at 0.38 us it is near 0.004 mV
of the 179 mV sample (standalone noc with bmref and the scbank, tt). Two fixed shifts come on
top of it: VSC still ramps during the 9 to 12 ns from PS to P1, and PS injects charge into the
hold node as it falls. Both are inside every loop run and inside the trim bench's branch deck,
which clocks the real noc and scbank, so the computed code carries them.

3.1 Sample timer
----------------

While CK is high a sink of four stacks of ten units pulls D3 down. While PS is high 24 units
from VBP pull it up some 36 times faster, and PS ends when D3 reaches the trip of XF.
D3 stops there, so each cycle restores exactly the charge removed while CK was high, and

  w = (I_sink / I_up)·t_high,

with t_high the high time of CK. The bias current, the trip level, the capacitance of D3 and
the gate delays all drop out: a late trip leaves D3 higher and shortens the next PS by the
same charge. What remains is the ratio of the sink to the pull-up units, and the mismatch of
that ratio, to which the sink, the 24 units and the mirrors between IB and VBP contribute.
MNBM and MPB are therefore each five stacks of five units, with the ratio of one unit. The
loop through XF, ES, EB, PS and PSB back to D3 is negative, so no node of the noc has
positive feedback that a fast edge can close within one simulator step. Note that w follows
the duty of CK, which is 50 % on nocbench.

4. Loop
=======

Each cycle moves VCTRL by g_m·T·(VHOLD − VREF)/C_out and the frequency by K_vco times that.
PS joins the hold node to VSC until they are equal, so the two keep the share
b = (C2 + C_hold)/(C2 + C_hold + C_sw) of their last error, and the sampled loop gain is

  L(z) = k/(z − 1)·(1 − b)/(1 − b/z),  k = g_m·K_vco·VREF/(C_out·f0²),

whose 1/(z − 1) holds the integrator and one cycle of sampling delay. The loopgain bench takes
g_m, C_out, K_vco, C_sw, C2, the hold node and the ota's own phase lag from block benches at
each corner. With b near 0.43, the crossover is 0.9 to 1.2 kHz with 66 to 69 degrees of margin
at the signed-off corners.

5. Sequence
===========

The sequencer keeps two flags: a count of CKV rising edges, which ends in settled, and open,
taken from en && settled on each falling edge of CKV. Its outputs are below.

======== =========================================== ===================================================
output   equation                                    purpose
======== =========================================== ===================================================
RUN      (EN or open) and not POR                    every bias branch on
PRE      EN and not POR and count < 24              the ota presets VCTRL
LOCK     PRE and count >= 8                          the ota's lock amplifier replaces its buffer
GATE     open                                        the AND passes CKV to CLK
READY    EN and open                                 READY pin
T[62:0]  thermometer of TRIM                         trim units
======== =========================================== ===================================================

A clear of the count and of the reset synchroniser acts while POR is high, or while EN is low
and open is low, so a stop completes before the count restarts. The sequence is:

1. EN rises, RUN rises, and bmref starts from its kick.
2. Two CKV edges release the synchroniser. For the first 8 counted cycles PRE holds VCTRL at the
   replica and the ota's follower holds VHOLD at VREF, which VSC meets through the hold
   capacitor each time PS closes. While RUN is low the ota parks VCTRL at VSS, the vco's slow
   side.
3. For the last 16 cycles of PRE, LOCK turns the buffer and the follower off and the lock
   amplifier on, and the loop locks at about twice its normal gain. The preset thus ends on the
   loop's own frequency, whatever the vco's frequency at IBVCO.
4. PRE and LOCK fall together, and the loop settles to 0.05 % at its normal gain.
5. After 68 counted cycles settled rises, and on the next falling edge of CKV open, GATE and
   READY rise, in a low phase of CKV.
6. EN falls: READY falls at once. On the next falling edge of CKV open falls, closing the gate
   in a low phase, so the last CLK pulse is whole.
7. RUN then falls, or falls at once if the gate never opened.

POR holds RUN low while VDD ramps, which charges the reference's kick, clears the sequencer
and clears open, so GATE and READY fall with it. TRIM must be static while EN is high.

6. Changes from the plan
========================

The plan in the shared architecture, section 11, is built with the differences below, each
with the run that led to it in the design notes.

* The noc's last stages are plain gates fed by fast edges, not snap stages: two snap designs
  flipped inside single 100 ns simulator steps (noc notes 11 and 12).
* The clock gate is an AND, not the kit's latching gate, since GATE changes only in a low
  phase of CKV (loop note 8).
* VHOLD is precharged to VREF by a follower in the ota during the first 8 cycles of PRE, and
  VSC only through the hold capacitor while PS is high. VSC has no port on the ota.
* The preset tracks the frequency by locking the loop itself at about twice its gain for the
  last 16 cycles of PRE. The sequencer splits PRE with LOCK, counted in CKV cycles, so the
  buffer phase does not depend on a timer's corner and the buffer's own bench keeps LOCK low.
  Frequency-only core runs also keep LOCK low and preset from the buffer alone.
* The trim units are sized on C_fix plus the 0.384 pF that the drawn array puts on the
  switched node (loop note 9).
* Frequency-only benches run the analog core alone, with RUN, PRE and the code driven by the
  bench; the whole macro with the sequencer runs the wake, stop, power-down, power-up and step
  benches.
* Drift is run on transistors with the core extracted, as the loop at 0, 18, 35, 53 and 70 C
  at each corner, on the run-time copy of xhigh_po that carries its model-card coefficients.
  The same runs on the kit's own xhigh_po, which ngspice leaves flat over temperature, read a
  figure known to be wrong. They run outside CI (``make drift-kit``), and the kit-run drift
  row stays open with a reason that starts with "tool:". With both sets in CI a whole run did
  not end within CI's two hours (loop note 14).
* The supply-dip bench runs outside CI (``make dip``), since it has no row yet.
