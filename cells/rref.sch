v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rref    composite reference resistor and IR filter} 0 -120 0 0 0.5 0.5 {}
T {xhigh_po -2.47e-3/C against high_po +5.14e-4/C: R_high/R_xhigh = 4.8 cancels tc1} 0 -80 0 0 0.3 0.3 {}
T {both 1.41 um wide, so the poly width corner moves neither share by more than 0.8 %} 0 -60 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VREF}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
T {high_po body, 61 x 299.9 um, 4.22 MOhm, as long as the xhigh_po segments so that they interleave} 200 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 200 0 0 {name=XRH[60:0] L=299.935 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 1 {name=l1 lab=VREF,h[60:1]}
C {lab_pin.sym} 300 230 0 1 {name=l2 lab=h[60:1],mid}
C {lab_pin.sym} 280 200 0 0 {name=l3 lab=VSS}
T {xhigh_po body, 2 x 297.5 um, 0.88 MOhm} 700 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 200 0 0 {name=XRX[1:0] L=297.5 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l6 lab=mid,x1}
C {lab_pin.sym} 800 230 0 1 {name=l7 lab=x1,VSS}
C {lab_pin.sym} 780 200 0 0 {name=l8 lab=VSS}
T {C1 4 x 2.5 pF: R*C1 = 51 us filters IR noise} 1100 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=XC1[3:0] model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l13 lab=VREF}
C {lab_pin.sym} 1200 230 0 1 {name=l14 lab=VSS}
