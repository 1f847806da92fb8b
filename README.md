# illwake

illwake is a 32.768 kHz always-on wake-up timer macro on SKY130 for a wearable patch SoC. A
resistive frequency-locked loop forces the equivalent resistance 1/(f·C) of a switched capacitor to
equal a series pair of kit poly resistors whose temperature coefficients cancel. A 6-bit capacitor
trim with geometric steps sets the frequency, and a SystemVerilog sequencer powers the core,
presets the loop and releases the clock once the loop has settled. No external reference or clock
is used.

```
 EN ──► illwake_seq ── RUN ──► every bias branch        TRIM[5:0] ──► illwake_seq ── T[62:0] ──► scbank
 POR ─►  (Verilog)  ── PRE, LOCK ──► VCTRL preset       CKB ────────► illwake_seq ── GATE ──► AND ──► CLK
                    ── READY ─────────────────────────────────────────────────────────────► buffer ──► READY

 bmref ── IR ──► rref (xhigh_po + high_po, C1) = VREF ─────────► ota (−)
       ── ISC ─► VSC (C2) ◄── scbank (C_fix + 63 units, P1/P2) ── PS ──► VHOLD ──► ota (+)
       ── IBOTA, IBVCO ──► ota ── VCTRL ──► vco ── CKV ──► noc ── P1 P2 PS
       ── IBNOC ───────► noc
```

At lock the held sample of VSC equals VREF, so f = (ISC/IR) / (R · C_sw(k) · (1 + V_os/VREF)).
The blocks, phases, loop and sequence are described in the illwake architecture, the review of
that plan in the illwake design review results, and every design failure met on the way in the
illwake design notes, all three in doc/.

## 1. Pins

The macro has the pins below, all in one 1.62 V to 1.98 V domain.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | analog blocks and the power-on reset |
| VDDL | supply | clock buffer, clock gate and output buffers, tied to VDD on chip |
| EN | input | high runs the timer; low stops it after the current CLK pulse and turns every bias branch off; it may be high while VDD ramps |
| TRIM[5:0] | input | static trim code, 28 untrimmed; it must not change while EN is high |
| CLK | output | 32.768 kHz clock, low until READY, whole first and last pulses |
| READY | output | high once the loop has settled; falls with EN, ahead of the last CLK pulse |

## 2. Results

The table below holds the figures of the sign-off run of commit 821bd87 (`.ci/run` on a clean
clone on 8 cores, 2026-12-25), with rref, scbank and ota extracted and the other blocks from
their schematics. It ended with SIGNOFF OPEN: every row with a bench was met, and the rows
without one stand in signoff/pending. A whole run writes every row, with its status, to
build/signoff/illwake/spec/table.md.

| row | limit | figure (corner) | unit |
|---|---|---|---|
| lock_typical | min 32.113, max 33.423 | 32.86 (tt) | kHz |
| lock | min 26.214, max 39.322 | 32.47 (fast), 34.12 (slow), 32.86 (tt) | kHz |
| clock_swing | min 90 | 100 (fast), 100 (slow), 100 (tt) | % of VDD |
| trim_accuracy | max 0.5 | 0.2343 (fast), 0.1861 (slow), 0.2064 (tt) | % |
| trim_confirmed | min 1 | 1 (fast), 1 (slow), 1 (tt) |  |
| trim_up | min 20 | 21.09 (fast), 20.49 (slow), 20.82 (tt) | % |
| trim_down | min 20 | 21.22 (fast), 20.99 (slow), 21.12 (tt) | % |
| trim_step | max 0.7 | 0.6889 (fast), 0.6807 (slow), 0.6834 (tt) | % |
| drift | max 150 | not run in CI, its bench runs by `make drift-kit` (signoff/pending) | ppm/C |
| drift_stretch | max 60 | not run in CI, as drift | ppm/C |
| line | max 1 | 0.1835 (fast), 0.2009 (slow), 0.1877 (tt) | %/V |
| active_current | max 350 | 149.9 (tt) | nA |
| pd_current | max 10 | 1.19 (fast) | nA |
| pd_outputs_low | max 0.1 | 3.588e-08 (fast), 3.271e-09 (slow), 4.672e-09 (tt) | V |
| ready_time | max 3 | 2.236 (fast), 2.274 (slow), 2.261 (tt) | ms |
| no_early_edge | max 0 | 0 (fast), 0 (slow), 0 (tt) |  |
| ready_accuracy | max 2 | 0.2864 (fast), 0.2295 (slow), 0.2534 (tt) | % |
| clean_stop | max 0 | 0 (fast), 0 (slow), 0 (tt) |  |
| spread | max 0.03 | 0.01077 (tt, sigma/mean of 30 samples) | |
| loop_stability | max 20 | 11.78 (fast), 11.79 (slow), 11.67 (tt) | % |
| bm_startup | max 200 | 52.1 (fast), 107.5 (slow), 20.73 (tt) | us |
| model_match | max 1 | no bench built | % |
| allan_stretch | max 20 | no bench built | ppm |
| seq_bench | max 0 | no bench built |  |
| seq_reset | max 0 | no bench built |  |
| flow_violations | max 0 | no bench built |  |
| flow_setup_slow | min 0 | no bench built | ns |
| flow_setup_fast | min 0 | no bench built | ns |
| flow_hold_slow | min 0 | no bench built | ns |
| flow_hold_fast | min 0 | no bench built | ns |
| drift_standin | max 150 | 77.52 (fast), 27.64 (slow), 49.27 (tt) | ppm/C |
| trim_prediction | min -0.05, max 0.05 | 0.02836 (fast), -0.02384 (slow), 0.003925 (tt) | % |
| preset_overshoot | max 5 | 0.1258 (fast), 0.1698 (slow), 0.1726 (tt) | % |
| preset_settling | max 350 | 63.31 (fast), 322 (slow), 185.8 (tt) | us |
| preset_ringing | max 5 | 0.3078 (fast), 0.3128 (slow), 0.2884 (tt) | % |
| preset_step_settling | max 100 | 29.87 (fast), 74.78 (slow), 47.25 (tt) | us |
| noc_p1_peak | min 90 | 100.3 (fast), 100.8 (slow), 100.5 (tt) | % of VDD |
| noc_p2_peak | min 90 | 100.5 (fast), 101.1 (slow), 100.7 (tt) | % of VDD |
| noc_ps_peak | min 90 | 100.8 (fast), 101.4 (slow), 101.1 (tt) | % of VDD |
| noc_ps_window | min 0, max 80 | 9.191 (fast), 12.4 (slow), 9.974 (tt) | ns |
| noc_ps_width | min 300, max 500 | 422.3 (fast), 394.2 (slow), 420.9 (tt) | ns |
| noc_ps_window_mismatch | min 0, max 80 | 9.792 (tt sample 1), 9.883 (tt sample 2), 10.11 (tt sample 3), 10.03 (tt sample 4), 9.943 (tt sample 5) | ns |
| noc_ps_width_mismatch | min 300, max 500 | 336.2 (tt sample 1), 388.5 (tt sample 2), 344.4 (tt sample 3), 423.5 (tt sample 4), 405 (tt sample 5) | ns |
| noc_nonoverlap_rise | min 200 | 814.4 (fast), 1277 (slow), 1047 (tt) | ns |
| noc_nonoverlap_fall | min 200 | 1669 (fast), 2518 (slow), 2095 (tt) | ns |
| clean_stop_rise | max 0 | 0 (fast), 0 (slow), 0 (tt) |  |
| clean_stop_fall | max 0 | 0 (fast), 0 (slow), 0 (tt) |  |
| clk_pulses_kept | max 0 | 0 (fast), 0 (slow), 0 (tt) |  |
| por_release | min 0.9 | 1.206 (fast), 1.477 (slow), 1.367 (tt) | V |
| por_static | max 0.1 | 0.009161 (fast), 0.005002 (slow), 0.005918 (tt) | nA |
| loop_margin | min 60 | 66.1 (fast), 68.5 (slow), 67 (tt) | deg |
| loop_settling | max 1 | 0.4011 (fast), 0.558 (slow), 0.6716 (tt) | ms |
| preset_error | min -30, max 30 | -0.4089 (fast), 1.751 (slow), 0.1236 (tt) | % |
| ready_time_margin | max 2.7 | 2.236 (fast), 2.274 (slow), 2.261 (tt) | ms |
| ready_accuracy_margin | max 2 | 0.1903 (fast), 0.1276 (slow), 0.101 (tt) | % |
| wake_mismatch_time | max 3 | 2.251 (tt sample 1), 2.324 (tt sample 2), 2.237 (tt sample 3), 2.208 (tt sample 4), 2.262 (tt sample 5) | ms |
| wake_mismatch_accuracy | max 2 | 0.2771 (tt sample 1), 0.2705 (tt sample 2), 0.2682 (tt sample 3), 0.2558 (tt sample 4), 0.253 (tt sample 5) | % |
| wake_mismatch_early | max 0 | 0 (tt sample 1), 0 (tt sample 2), 0 (tt sample 3), 0 (tt sample 4), 0 (tt sample 5) |  |
| ramp_ready_high | max 3 | 2.261 (fast), 2.272 (slow) | ms |
| ramp_early_high | max 0 | 0 (fast), 0 (slow) |  |
| ramp_ready_once | min 1, max 1 | 1 (fast), 1 (slow) |  |
| ramp_ready_low | max 3 | 2.246 (fast), 2.284 (slow) | ms |
| ramp_early_low | max 0 | 0 (fast), 0 (slow) |  |

## 3. Loop gain

The loop's sampled gain is estimated from block benches at each corner by the loopgain bench
(illwake/loopgain.py holds the model, section 4 of the architecture its equation). The table
below comes from the sign-off run of commit d642c51, before the two-part preset and the noc's new timer.

| corner | g_m (nS) | C_out (pF) | K_vco (%/mV) | branch share b | crossover (Hz) | ota lag (deg) | phase margin (deg) |
|---|---|---|---|---|---|---|---|
| tt | 16.12 | 10.67 | 2.544 | 0.429 | 1071 | -8.4 | 67.2 |
| slow | 12.48 | 9.51 | 2.838 | 0.436 | 907 | -8.8 | 68.7 |
| fast | 20.86 | 11.88 | 2.193 | 0.422 | 1204 | -7.8 | 66.3 |

## 4. Run time

CI aims at 30 minutes, and the sign-off run is far over that. The clean-clone `.ci/run` of
commit 821bd87 took 7878 s on this machine's 8 cores, of which the sign-off's spec check took
7785 s, over the 7200 s within which CI stopped the run of 9d121e7, and that of commit d642c51
took 5662 s. The noc's charge-balanced timer and the two-part preset came between the two, and
which of them costs the time was not run. Before its core runs settled at loose tolerances, the
CI run of commit 1c93f30 passed in 6539 s, and that of commit 9d121e7, with the same benches, did not end within CI's 7200 s.
The clean-clone run of commit 3edac99, with longer core records, took 8067 s here. The figure
stands in signoff/pending (ci_time).

Most of the time goes on the loop transients of the core. Each costs about 2000 time points per
CKV cycle, 1900 of them on the edges of the noc and the vco, and must run from the preset until
the halves of its record agree to 0.02 %. The record needs reltol 1e-4 and a charge tolerance
of 1e-15 C, since at the default 1e-14 C the simulator's own error moved 0.125 ms windows of a
settled run by 0.03 % (design notes, loop notes 11 to 17). The settling before it does not, so
a core run settles at reltol 1e-3 and the default charge tolerance and tightens both 0.5 ms
before its record opens (loop note 20). The CPU times below are of core runs alone, one thread
each, with two to six other runs on the machine (rref, scbank and ota extracted).

| core run | tolerances | CPU time |
|---|---|---|
| code 28 at tt, 1.75 ms | tight throughout | 466 s |
| code 28 at tt, 1.75 ms | tightened at 0.875 ms | 314 s |
| code 63 at tt, 2.5 ms | tight throughout | 603 s |
| code 63 at tt, 2.5 ms | tightened at 0.875 ms | 441 s |

Inside a sign-off run up to 20 runs share the 8 cores, and ngspice's analysis times there are
wall times. In the run of 3edac99, core runs of 2.0 ms took 1262 to 2807 s and whole-macro
wake runs of 6.1 ms at reltol 1e-3 took 936 to 2808 s.

## 5. Use

Two commands do all the set-up from a clean clone:

| command | what it does |
|---|---|
| `make` | builds the netlists, the drawn core and the sequencer, then runs the wake-up bench at the typical corner and prints frequency, active current and ready time |
| `make test` | what CI runs: pytest on the measurement code, then `signoff run` on every configuration in signoff/ that is not an included part |

Longer runs that are recorded but not part of CI are `make duty-skew` (the loop with P1's duty
skewed), `make crossings` (block benches at the crossed corners, recorded in the illwake corner
crossings), `make dip` (a supply dip with READY high), `make drift-kit` (the loop drift on
the kit's own resistors), `make drift-mismatch` (the loop drift over three fixed-seed mismatch
samples at tt) and `make restart` (EN dropped for one CKV cycle, the loop released from 0.4
to 1.1 MHz, and the noc's start-up). The duty-skew run moved the loop from 32.82928 to 32.82884 kHz,
-0.0013 %, for P1's duty moved from 47.7 % to 40.9 % (wake at tt, rref, scbank and ota
extracted). That run was made before the noc's charge-balanced sample timer and the two-part
preset, and was not repeated since.

The project needs the machine's SKY130 kit under `$PDK_ROOT`, ngspice with the XSPICE d_cosim
model and Icarus Verilog's libvvp, xschem, Magic, Icarus Verilog and the sign-off command
`signoff`. `signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI
prints.

## 6. Layout of the tree

| folder | contents |
|---|---|
| cells/ | xschem schematics of the leaf cells bmref, rref, scbank, ota, vco, noc and por |
| layout/ | Magic Tcl scripts that draw rref, scbank and ota |
| spice/ | hand-written SPICE above the leaves: core, analog macro, top with the sequencer |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice benches |
| illwake/ | measurement code, the loop-gain model and the command benches, in Python |
| tests/ | pytest tests of the measurement code and the co-simulated sequencer; planted faults |
| tools/ | generators of the scbank schematic and the layout pictures, the duty-skew run, and the configurations of the crossings, supply-dip and kit-run drift runs |
| signoff/ | sign-off configurations, the locked limits, the kit and cells that every run includes, and the pending list |
| doc/ | architecture, design review, design notes, crossings and layout pictures |
