v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota    loop amplifier with VCTRL preset and lock} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=INP}
C {ipin.sym} 200 -120 0 0 {name=p2 lab=INN}
C {opin.sym} 400 -120 0 0 {name=p3 lab=OUT}
C {ipin.sym} 600 -120 0 0 {name=p4 lab=IB}
C {ipin.sym} 800 -120 0 0 {name=p5 lab=RUN}
C {ipin.sym} 1000 -120 0 0 {name=p6 lab=PRE}
C {ipin.sym} 1100 -120 0 0 {name=p10 lab=LOCK}
C {ipin.sym} 1200 -120 0 0 {name=p7 lab=IBVCO}
C {iopin.sym} 1400 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} 1600 -120 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MRI1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 170 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=RUN}
C {lab_pin.sym} 120 230 0 1 {name=l3 lab=run_b}
C {lab_pin.sym} 120 200 0 1 {name=l4 lab=VDD}
T {RUN inverter, L=1 for low leakage} 40 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MRI2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 1 {name=l5 lab=run_b}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=RUN}
C {lab_pin.sym} 620 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MPI1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 170 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1080 200 0 0 {name=l10 lab=PRE}
C {lab_pin.sym} 1120 230 0 1 {name=l11 lab=pre_b}
C {lab_pin.sym} 1120 200 0 1 {name=l12 lab=VDD}
T {PRE inverter} 1040 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MPI2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 170 0 1 {name=l13 lab=pre_b}
C {lab_pin.sym} 1580 200 0 0 {name=l14 lab=PRE}
C {lab_pin.sym} 1620 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MB1 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 570 0 1 {name=l17 lab=IB}
C {lab_pin.sym} 80 600 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 120 630 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 600 0 1 {name=l20 lab=VSS}
T {IB diode, short L so that 5 nA charges the fold gates in 0.1 ms} 40 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MB2 L=4 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 570 0 1 {name=l21 lab=bp}
C {lab_pin.sym} 580 600 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 620 630 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l24 lab=VSS}
T {about 2.7 nA into the PMOS diode} 540 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=MB3[6:0] L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 570 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1080 600 0 0 {name=l26 lab=bp}
C {lab_pin.sym} 1120 630 0 1 {name=l27 lab=bp}
C {lab_pin.sym} 1120 600 0 1 {name=l28 lab=VDD}
T {PMOS diode of 7 units, so taps ratio by unit} 1040 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MB4[1:0] L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 570 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l30 lab=bp}
C {lab_pin.sym} 1620 630 0 1 {name=l31 lab=cn}
C {lab_pin.sym} 1620 600 0 1 {name=l32 lab=VDD}
T {two units into the NMOS cascode bias} 1540 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MB5 L=10.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 570 0 1 {name=l33 lab=cn}
C {lab_pin.sym} 2080 600 0 0 {name=l34 lab=cn}
C {lab_pin.sym} 2120 630 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2120 600 0 1 {name=l36 lab=VSS}
T {25x the cascode's density: folds sit near U_T ln(100)} 2040 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MB6 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 570 0 1 {name=l37 lab=cp}
C {lab_pin.sym} 2580 600 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 2620 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2620 600 0 1 {name=l40 lab=VSS}
T {0.5 nA through the PMOS cascode bias} 2540 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 600 0 0 {name=MB7 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 570 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 3080 600 0 0 {name=l42 lab=cp}
C {lab_pin.sym} 3120 630 0 1 {name=l43 lab=cp}
C {lab_pin.sym} 3120 600 0 1 {name=l44 lab=VDD}
T {low density: top nodes sit near 0.1 V below VDD} 3040 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=MS1 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 570 0 1 {name=l45 lab=IB}
C {lab_pin.sym} 3580 600 0 0 {name=l46 lab=run_b}
C {lab_pin.sym} 3620 630 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 3620 600 0 1 {name=l48 lab=VSS}
T {RUN low: bias off} 3540 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 600 0 0 {name=MS2 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 570 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 4080 600 0 0 {name=l50 lab=RUN}
C {lab_pin.sym} 4120 630 0 1 {name=l51 lab=bp}
C {lab_pin.sym} 4120 600 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4600 600 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4620 570 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 4580 600 0 0 {name=l54 lab=run_b}
C {lab_pin.sym} 4620 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 4620 600 0 1 {name=l56 lab=VSS}
T {RUN low pulls OUT to VSS, L=4 for pA leakage} 4540 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MT[3:0] L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 970 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 80 1000 0 0 {name=l58 lab=bp}
C {lab_pin.sym} 120 1030 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 120 1000 0 1 {name=l60 lab=VDD}
T {tail of four units, 1.7 nA: gm near 17 nS} 40 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MI1 L=20 W=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 970 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 580 1000 0 0 {name=l62 lab=INP}
C {lab_pin.sym} 620 1030 0 1 {name=l63 lab=fold1}
C {lab_pin.sym} 620 1000 0 1 {name=l64 lab=VDD}
T {280 um2: 0.5 mV of offset sigma} 540 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1000 0 0 {name=MI2 L=20 W=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 970 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 1080 1000 0 0 {name=l66 lab=INN}
C {lab_pin.sym} 1120 1030 0 1 {name=l67 lab=fold2}
C {lab_pin.sym} 1120 1000 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MF1 L=10 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 970 0 1 {name=l69 lab=fold1}
C {lab_pin.sym} 1580 1000 0 0 {name=l70 lab=IB}
C {lab_pin.sym} 1620 1030 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 1000 0 1 {name=l72 lab=VSS}
T {fold near 1.6x input current; 90 um2 lets the IB node settle inside the preset} 1540 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MF2 L=10 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 970 0 1 {name=l73 lab=fold2}
C {lab_pin.sym} 2080 1000 0 0 {name=l74 lab=IB}
C {lab_pin.sym} 2120 1030 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2120 1000 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1000 0 0 {name=MC1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 970 0 1 {name=l77 lab=mirror}
C {lab_pin.sym} 2580 1000 0 0 {name=l78 lab=cn}
C {lab_pin.sym} 2620 1030 0 1 {name=l79 lab=fold1}
C {lab_pin.sym} 2620 1000 0 1 {name=l80 lab=VSS}
T {small cascodes keep the fold poles above 20 kHz} 2540 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1000 0 0 {name=MC2 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 970 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 3080 1000 0 0 {name=l82 lab=cn}
C {lab_pin.sym} 3120 1030 0 1 {name=l83 lab=fold2}
C {lab_pin.sym} 3120 1000 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1000 0 0 {name=MC3 L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 970 0 1 {name=l85 lab=top1}
C {lab_pin.sym} 3580 1000 0 0 {name=l86 lab=cp}
C {lab_pin.sym} 3620 1030 0 1 {name=l87 lab=mirror}
C {lab_pin.sym} 3620 1000 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4100 1000 0 0 {name=MC4 L=2 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 970 0 1 {name=l89 lab=top2}
C {lab_pin.sym} 4080 1000 0 0 {name=l90 lab=cp}
C {lab_pin.sym} 4120 1030 0 1 {name=l91 lab=OUT}
C {lab_pin.sym} 4120 1000 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1000 0 0 {name=MM1 L=12 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4620 970 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 4580 1000 0 0 {name=l94 lab=mirror}
C {lab_pin.sym} 4620 1030 0 1 {name=l95 lab=top1}
C {lab_pin.sym} 4620 1000 0 1 {name=l96 lab=VDD}
T {half the input current, small gate keeps the mirror pole above 2 kHz} 4540 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 1000 0 0 {name=MM2 L=12 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5120 970 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 5080 1000 0 0 {name=l98 lab=mirror}
C {lab_pin.sym} 5120 1030 0 1 {name=l99 lab=top2}
C {lab_pin.sym} 5120 1000 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MR L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1370 0 1 {name=l101 lab=IBVCO}
C {lab_pin.sym} 80 1400 0 0 {name=l102 lab=IBVCO}
C {lab_pin.sym} 120 1430 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 120 1400 0 1 {name=l104 lab=VSS}
T {replica of the VCO control device} 40 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MNB[3:0] L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1370 0 1 {name=l201 lab=bsw}
C {lab_pin.sym} 580 1400 0 0 {name=l202 lab=IBVCO}
C {lab_pin.sym} 620 1430 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 620 1400 0 1 {name=l204 lab=VSS}
T {buffer bias: four short copies of the replica, about 40 nA, small gates start in us} 540 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=MNBS L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1670 0 1 {name=l205 lab=bt}
C {lab_pin.sym} 580 1700 0 0 {name=l206 lab=early}
C {lab_pin.sym} 620 1730 0 1 {name=l207 lab=bsw}
C {lab_pin.sym} 620 1700 0 1 {name=l208 lab=VSS}
T {buffer enable} 540 1760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1700 0 0 {name=MPBD L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1670 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 1080 1700 0 0 {name=l210 lab=bt}
C {lab_pin.sym} 1120 1730 0 1 {name=l211 lab=bt}
C {lab_pin.sym} 1120 1700 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1700 0 0 {name=MPBO L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1670 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1580 1700 0 0 {name=l214 lab=early}
C {lab_pin.sym} 1620 1730 0 1 {name=l215 lab=bt}
C {lab_pin.sym} 1620 1700 0 1 {name=l216 lab=VDD}
T {buffer off: tail off} 1540 1760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1400 0 0 {name=MP2 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1370 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1080 1400 0 0 {name=l110 lab=bt}
C {lab_pin.sym} 1120 1430 0 1 {name=l111 lab=buf_tail}
C {lab_pin.sym} 1120 1400 0 1 {name=l112 lab=VDD}
T {buffer tail near 40 nA, mirrored 1:1} 1040 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MP3 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1370 0 1 {name=l113 lab=buf_tail}
C {lab_pin.sym} 1580 1400 0 0 {name=l114 lab=IBVCO}
C {lab_pin.sym} 1620 1430 0 1 {name=l115 lab=buf_left}
C {lab_pin.sym} 1620 1400 0 1 {name=l116 lab=VDD}
T {32 um2: preset sigma near 2 mV} 1540 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1400 0 0 {name=MP4 L=2 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1370 0 1 {name=l117 lab=buf_tail}
C {lab_pin.sym} 2080 1400 0 0 {name=l118 lab=OUT}
C {lab_pin.sym} 2120 1430 0 1 {name=l119 lab=OUT}
C {lab_pin.sym} 2120 1400 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1400 0 0 {name=MP5 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 1370 0 1 {name=l121 lab=buf_left}
C {lab_pin.sym} 2580 1400 0 0 {name=l122 lab=buf_left}
C {lab_pin.sym} 2620 1430 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2620 1400 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1400 0 0 {name=MP6 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 1370 0 1 {name=l125 lab=OUT}
C {lab_pin.sym} 3080 1400 0 0 {name=l126 lab=buf_left}
C {lab_pin.sym} 3120 1430 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 3120 1400 0 1 {name=l128 lab=VSS}
T {W/L=0.5 keeps its leakage into OUT at pA} 3040 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1400 0 0 {name=MP7 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 1370 0 1 {name=l129 lab=buf_tail}
C {lab_pin.sym} 3580 1400 0 0 {name=l130 lab=early_b}
C {lab_pin.sym} 3620 1430 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 3620 1400 0 1 {name=l132 lab=VSS}
T {buffer off: switch leakage to VSS} 3540 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 1400 0 0 {name=MP8 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 1370 0 1 {name=l133 lab=buf_left}
C {lab_pin.sym} 4080 1400 0 0 {name=l134 lab=early_b}
C {lab_pin.sym} 4120 1430 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 4120 1400 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 2000 0 0 {name=XCO[2:0] model=cap_mim_m3_1 W=41 L=41 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1970 0 1 {name=l137 lab=OUT}
C {lab_pin.sym} 100 2030 0 1 {name=l138 lab=VSS}
T {C_out 3 x 3.5 pF: gm/C near 770 1/s, more C slows the preset} 40 2060 0 0 0.3 0.3 {}
T {buffer enable: PRE and not LOCK} 40 2280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2400 0 0 {name=MEP1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 2370 0 1 {name=l300 lab=VDD}
C {lab_pin.sym} 80 2400 0 0 {name=l301 lab=pre_b}
C {lab_pin.sym} 120 2430 0 1 {name=l302 lab=early_x}
C {lab_pin.sym} 120 2400 0 1 {name=l303 lab=VDD}
T {nor, minimum devices} 40 2460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=MEP2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2370 0 1 {name=l304 lab=early_x}
C {lab_pin.sym} 580 2400 0 0 {name=l305 lab=LOCK}
C {lab_pin.sym} 620 2430 0 1 {name=l306 lab=early}
C {lab_pin.sym} 620 2400 0 1 {name=l307 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2400 0 0 {name=MEN1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 2370 0 1 {name=l308 lab=early}
C {lab_pin.sym} 1080 2400 0 0 {name=l309 lab=pre_b}
C {lab_pin.sym} 1120 2430 0 1 {name=l310 lab=VSS}
C {lab_pin.sym} 1120 2400 0 1 {name=l311 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=MEN2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2370 0 1 {name=l312 lab=early}
C {lab_pin.sym} 1580 2400 0 0 {name=l313 lab=LOCK}
C {lab_pin.sym} 1620 2430 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 1620 2400 0 1 {name=l315 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2400 0 0 {name=MFP L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2370 0 1 {name=l316 lab=VDD}
C {lab_pin.sym} 2080 2400 0 0 {name=l317 lab=early}
C {lab_pin.sym} 2120 2430 0 1 {name=l318 lab=early_b}
C {lab_pin.sym} 2120 2400 0 1 {name=l319 lab=VDD}
T {inverter} 2040 2460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2400 0 0 {name=MFN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 2370 0 1 {name=l320 lab=early_b}
C {lab_pin.sym} 2580 2400 0 0 {name=l321 lab=early}
C {lab_pin.sym} 2620 2430 0 1 {name=l322 lab=VSS}
C {lab_pin.sym} 2620 2400 0 1 {name=l323 lab=VSS}
T {hold precharge: follower from INN to INP while the buffer runs} 40 2680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2800 0 0 {name=MHT L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 2770 0 1 {name=l324 lab=VDD}
C {lab_pin.sym} 80 2800 0 0 {name=l325 lab=bt}
C {lab_pin.sym} 120 2830 0 1 {name=l326 lab=hold_tail}
C {lab_pin.sym} 120 2800 0 1 {name=l327 lab=VDD}
T {quarter of the buffer bias, near 10 nA} 40 2860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2800 0 0 {name=MHA L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2770 0 1 {name=l328 lab=hold_tail}
C {lab_pin.sym} 580 2800 0 0 {name=l329 lab=INN}
C {lab_pin.sym} 620 2830 0 1 {name=l330 lab=hold_left}
C {lab_pin.sym} 620 2800 0 1 {name=l331 lab=VDD}
T {small pair: light load on the hold node} 540 2860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2800 0 0 {name=MHB L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 2770 0 1 {name=l332 lab=hold_tail}
C {lab_pin.sym} 1080 2800 0 0 {name=l333 lab=INP}
C {lab_pin.sym} 1120 2830 0 1 {name=l334 lab=INP}
C {lab_pin.sym} 1120 2800 0 1 {name=l335 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2800 0 0 {name=MHM1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2770 0 1 {name=l336 lab=hold_left}
C {lab_pin.sym} 1580 2800 0 0 {name=l337 lab=hold_left}
C {lab_pin.sym} 1620 2830 0 1 {name=l338 lab=VSS}
C {lab_pin.sym} 1620 2800 0 1 {name=l339 lab=VSS}
T {mirror, off with the tail} 1540 2860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2800 0 0 {name=MHM2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 2770 0 1 {name=l340 lab=INP}
C {lab_pin.sym} 2080 2800 0 0 {name=l341 lab=hold_left}
C {lab_pin.sym} 2120 2830 0 1 {name=l342 lab=VSS}
C {lab_pin.sym} 2120 2800 0 1 {name=l343 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2800 0 0 {name=MHC L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 2770 0 1 {name=l344 lab=hold_left}
C {lab_pin.sym} 2580 2800 0 0 {name=l345 lab=early_b}
C {lab_pin.sym} 2620 2830 0 1 {name=l346 lab=VSS}
C {lab_pin.sym} 2620 2800 0 1 {name=l347 lab=VSS}
T {clamp: a slow mirror gate would pull INP down} 2540 2860 0 0 0.3 0.3 {}
T {lock amplifier: about the loop gm again while LOCK is high} 40 3080 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3200 0 0 {name=MLKN L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 3170 0 1 {name=l348 lab=lock_sink}
C {lab_pin.sym} 80 3200 0 0 {name=l349 lab=IBVCO}
C {lab_pin.sym} 120 3230 0 1 {name=l350 lab=VSS}
C {lab_pin.sym} 120 3200 0 1 {name=l351 lab=VSS}
T {replica copy, IBVCO} 40 3260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3200 0 0 {name=MLKE L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 3170 0 1 {name=l352 lab=lock_bias}
C {lab_pin.sym} 580 3200 0 0 {name=l353 lab=LOCK}
C {lab_pin.sym} 620 3230 0 1 {name=l354 lab=lock_sink}
C {lab_pin.sym} 620 3200 0 1 {name=l355 lab=VSS}
T {enable} 540 3260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 3200 0 0 {name=MLKD L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 3170 0 1 {name=l356 lab=VDD}
C {lab_pin.sym} 1080 3200 0 0 {name=l357 lab=lock_bias}
C {lab_pin.sym} 1120 3230 0 1 {name=l358 lab=lock_bias}
C {lab_pin.sym} 1120 3200 0 1 {name=l359 lab=VDD}
T {small diode: bias up in us} 1040 3260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3200 0 0 {name=MLKO L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 3170 0 1 {name=l360 lab=VDD}
C {lab_pin.sym} 1580 3200 0 0 {name=l361 lab=LOCK}
C {lab_pin.sym} 1620 3230 0 1 {name=l362 lab=lock_bias}
C {lab_pin.sym} 1620 3200 0 1 {name=l363 lab=VDD}
T {LOCK low: tail off} 1540 3260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3200 0 0 {name=MLKT L=2 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 3170 0 1 {name=l364 lab=VDD}
C {lab_pin.sym} 2080 3200 0 0 {name=l365 lab=lock_bias}
C {lab_pin.sym} 2120 3230 0 1 {name=l366 lab=lock_tail}
C {lab_pin.sym} 2120 3200 0 1 {name=l367 lab=VDD}
T {3/8 of IBVCO, near the loop tail} 2040 3260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 3200 0 0 {name=MLKA L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 3170 0 1 {name=l368 lab=lock_tail}
C {lab_pin.sym} 2580 3200 0 0 {name=l369 lab=INP}
C {lab_pin.sym} 2620 3230 0 1 {name=l370 lab=lock_left}
C {lab_pin.sym} 2620 3200 0 1 {name=l371 lab=VDD}
T {16 um2: offset sigma near 2 mV} 2540 3260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 3200 0 0 {name=MLKB L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 3170 0 1 {name=l372 lab=lock_tail}
C {lab_pin.sym} 3080 3200 0 0 {name=l373 lab=INN}
C {lab_pin.sym} 3120 3230 0 1 {name=l374 lab=OUT}
C {lab_pin.sym} 3120 3200 0 1 {name=l375 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 3200 0 0 {name=MLKM1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 3170 0 1 {name=l376 lab=lock_left}
C {lab_pin.sym} 3580 3200 0 0 {name=l377 lab=lock_left}
C {lab_pin.sym} 3620 3230 0 1 {name=l378 lab=VSS}
C {lab_pin.sym} 3620 3200 0 1 {name=l379 lab=VSS}
T {mirror} 3540 3260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 3200 0 0 {name=MLKM2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 3170 0 1 {name=l380 lab=OUT}
C {lab_pin.sym} 4080 3200 0 0 {name=l381 lab=lock_left}
C {lab_pin.sym} 4120 3230 0 1 {name=l382 lab=VSS}
C {lab_pin.sym} 4120 3200 0 1 {name=l383 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4600 3200 0 0 {name=MLKC L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4620 3170 0 1 {name=l384 lab=lock_left}
C {lab_pin.sym} 4580 3200 0 0 {name=l385 lab=pre_b}
C {lab_pin.sym} 4620 3230 0 1 {name=l386 lab=VSS}
C {lab_pin.sym} 4620 3200 0 1 {name=l387 lab=VSS}
T {clamp: a slow mirror gate would pull OUT down} 4540 3260 0 0 0.3 0.3 {}
