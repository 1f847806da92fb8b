* ------------------------------------------------------------------------------
* supply.inc    steady supplies, analog blocks apart from the logic
* ------------------------------------------------------------------------------

vdda   vdda  0  {vdd}
vddl   vddl  0  {vdd}
