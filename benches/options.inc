* ------------------------------------------------------------------------------
* options.inc    simulator options of the whole-macro runs
* ------------------------------------------------------------------------------

* The macro runs at reltol 1e-3, trtol = 1 and steps of 50 ns or less. That
* moves the settled frequency by 0.07 % against 1e-4, well inside the 2 % of
* every row these benches hold, and halves their CPU time. The benches that
* read frequency to 0.05 % run the core alone at 1e-4 with chgtol = 1e-15.
.option reltol=1e-3 trtol=1
