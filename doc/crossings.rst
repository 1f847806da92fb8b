..
   ---------------------------------------------------------------------------
   crossings.rst    block benches and the loop at the crossed corners
   ---------------------------------------------------------------------------

==========================
illwake corner crossings
==========================

1. Corners
==========

Each block's shortest bench was run once at the corners below, which cross what the
specification's ranges allow beyond the three signed-off corners. The slow corner is already
slow and cold, so it is repeated here for reference. The runs come from ``make crossings``
(``signoff run tools/crossings.toml``, 2026-12-24), with rref, scbank and ota extracted and the
other blocks as schematics. The noc rows come from nocbench alone at the four crossings after
the noc took its charge-balanced sample timer (``signoff sim tools/crossings.toml nocbench``).

============= ======= ========= ======= ====== ======
corner        process VDD (V)   T (C)   res    cap
============= ======= ========= ======= ====== ======
slow_cold     ss      1.62      0       high   low
fast_hot_low  ff      1.62      70      low    high
ss_res_low    ss      1.62      0       low    high
ff_res_high   ff      1.98      70      high   low
============= ======= ========= ======= ====== ======

2. Results
==========

The table below gives the worst figure of each row over the four corners and where it fell.

================================================= ============ ========== ============== ======
row                                               limit        worst      where          status
================================================= ============ ========== ============== ======
reference start-up (bm_startup)                   <= 200 us    107.45 us  slow_cold      met
power-on reset release level (por_release)        >= 0.9 V     1.179 V    ff_res_high    met
power-on reset current (por_static)               <= 0.1 nA    0.009 nA   ff_res_high    met
P1, P2 and PS peaks (noc rows)                    >= 90 %      100.35 %   ff_res_high    met
PS end to P1 opening (noc_ps_window)              0 to 80 ns   8.0 ns     ff_res_high    met
PS width (noc_ps_width)                           300 to 500   439.2 ns   ff_res_high    met
non-overlap, both sides (noc rows)                >= 200 ns    732.9 ns   ff_res_high    met
loop phase margin (loop_margin)                   >= 60 deg    51.7 deg   ff_res_high    missed
resistor ratio (rref_ratio)                       4.47 to 5.14 4.728      slow_cold      met
largest trim step (scbank_step)                   <= 0.7 %     0.687 %    ss_res_low     met
ota offset (ota_offset)                           +-1 mV       -0.269 mV  ff_res_high    met
================================================= ============ ========== ============== ======

The PS width lasts 385.9 ns at ss_res_low, 394.2 ns at slow_cold, 419.2 ns at fast_hot_low
and 439.2 ns at ff_res_high. Before the charge-balanced timer it fell to 295.7 ns at
fast_hot_low, where the old timer ended PS at VDD less a PMOS threshold.

3. The missed rows
==================

At ff with the resistors high and the capacitors low, the loop constant doubles against the
fast corner (0.40 against 0.24): the ota's gm stays near 21 nS while C_out falls to 9.5 pF and
VREF rises with R. The crossover moves to 1.95 kHz, where the sampling delay and the ota's own
12.6 degrees of lag leave 51.7 degrees of margin. At ss with the resistors low and the
capacitors high the same constant falls to 0.105, a crossover of 545 Hz with 77 degrees. A
loop that met 60 degrees at ff_res_high would settle too slowly at ss_res_low for the 1 ms
settling row, so the case is not mended and stands in signoff/pending (crossing_margin).

The whole macro was run at ff_res_high once (``signoff sim tools/crossings.toml wake --corner
ff_res_high``, before the noc's new sample timer and the two-part preset). It locked at 32.603 kHz, READY rose 2.03 ms
after EN with 0.35 % error and no early edge, and from 1.75 ms into the run every 0.5 ms window sat
within 0.02 % of the settled frequency. The preset error was +29.9 %, against the 30 % of
preset_error. The bench's settling figure read 5.0 ms, because one eight-cycle average at
5.3 ms fell 0.057 % low, within the scatter of the wake bench's reltol of 1e-3. The loop was
not run at the other three crossings.
