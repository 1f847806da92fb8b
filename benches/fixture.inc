* ------------------------------------------------------------------------------
* fixture.inc    macro with its pins and output loads
* ------------------------------------------------------------------------------

* Trim pins: code, stepped to code_step at t_step
.param bit5  = {floor(code/32) - 2*floor(code/64)}
.param step5 = {floor(code_step/32) - 2*floor(code_step/64)}
.param bit4  = {floor(code/16) - 2*floor(code/32)}
.param step4 = {floor(code_step/16) - 2*floor(code_step/32)}
.param bit3  = {floor(code/8) - 2*floor(code/16)}
.param step3 = {floor(code_step/8) - 2*floor(code_step/16)}
.param bit2  = {floor(code/4) - 2*floor(code/8)}
.param step2 = {floor(code_step/4) - 2*floor(code_step/8)}
.param bit1  = {floor(code/2) - 2*floor(code/4)}
.param step1 = {floor(code_step/2) - 2*floor(code_step/4)}
.param bit0  = {floor(code/1) - 2*floor(code/2)}
.param step0 = {floor(code_step/1) - 2*floor(code_step/2)}
vt5    td5   0  pwl(0 {vdd*bit5} {t_step} {vdd*bit5} {t_step + 100n} {vdd*step5})
vt4    td4   0  pwl(0 {vdd*bit4} {t_step} {vdd*bit4} {t_step + 100n} {vdd*step4})
vt3    td3   0  pwl(0 {vdd*bit3} {t_step} {vdd*bit3} {t_step + 100n} {vdd*step3})
vt2    td2   0  pwl(0 {vdd*bit2} {t_step} {vdd*bit2} {t_step + 100n} {vdd*step2})
vt1    td1   0  pwl(0 {vdd*bit1} {t_step} {vdd*bit1} {t_step + 100n} {vdd*step1})
vt0    td0   0  pwl(0 {vdd*bit0} {t_step} {vdd*bit0} {t_step + 100n} {vdd*step0})
rt5    td5   t5 10k
rt4    td4   t4 10k
rt3    td3   t3 10k
rt2    td2   t2 10k
rt1    td1   t1 10k
rt0    td0   t0 10k

xdut   vdda vddl 0 en t5 t4 t3 t2 t1 t0 clk ready illwake

* Output loads: four gate inputs and 50 fF of wire on each pin
xlc1   clk   0 0 vddl vddl nc1 sky130_fd_sc_hd__inv_1
xlc2   clk   0 0 vddl vddl nc2 sky130_fd_sc_hd__inv_1
xlc3   clk   0 0 vddl vddl nc3 sky130_fd_sc_hd__inv_1
xlc4   clk   0 0 vddl vddl nc4 sky130_fd_sc_hd__inv_1
xlr1   ready 0 0 vddl vddl nr1 sky130_fd_sc_hd__inv_1
xlr2   ready 0 0 vddl vddl nr2 sky130_fd_sc_hd__inv_1
xlr3   ready 0 0 vddl vddl nr3 sky130_fd_sc_hd__inv_1
xlr4   ready 0 0 vddl vddl nr4 sky130_fd_sc_hd__inv_1
cwclk  clk   0  50f
cwrdy  ready 0  50f
