v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {por    power-on reset without static current} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} 200 -120 0 0 {name=p2 lab=VSS}
C {opin.sym} 400 -120 0 0 {name=p3 lab=POR}
T {X lags VDD by a PMOS drop while VDD ramps, so POR holds until VDD passes about twice that drop} 0 -60 0 0 0.3 0.3 {}
T {Once POR falls, MPL ties X to VDD, so no branch conducts and the inverters settle at the rails} 0 -30 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=XCX model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 1 {name=l1 lab=x}
C {lab_pin.sym} 100 230 0 1 {name=l2 lab=VSS}
T {1 pF: lag of a few us on a fast ramp} 40 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MPC L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 170 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 480 200 0 0 {name=l4 lab=x}
C {lab_pin.sym} 520 230 0 1 {name=l5 lab=x}
C {lab_pin.sym} 520 200 0 1 {name=l6 lab=VDD}
T {charge diode, no current once X is at VDD} 440 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPL L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l8 lab=POR}
C {lab_pin.sym} 920 230 0 1 {name=l9 lab=x}
C {lab_pin.sym} 920 200 0 1 {name=l10 lab=VDD}
T {holds X at VDD after release} 840 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MPD L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 170 0 1 {name=l11 lab=x}
C {lab_pin.sym} 1280 200 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 1320 230 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1320 200 0 1 {name=l14 lab=VDD}
T {empties X into VDD when the supply falls} 1240 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MP1 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 570 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 80 600 0 0 {name=l16 lab=x}
C {lab_pin.sym} 120 630 0 1 {name=l17 lab=nx}
C {lab_pin.sym} 120 600 0 1 {name=l18 lab=VDD}
T {first inverter trips near VDD/2} 40 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 570 0 1 {name=l19 lab=nx}
C {lab_pin.sym} 480 600 0 0 {name=l20 lab=x}
C {lab_pin.sym} 520 630 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MP2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 570 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l24 lab=nx}
C {lab_pin.sym} 920 630 0 1 {name=l25 lab=a}
C {lab_pin.sym} 920 600 0 1 {name=l26 lab=VDD}
T {L of 1 to 2 um: off leakage at fast stays near pA} 840 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MN2 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 570 0 1 {name=l27 lab=a}
C {lab_pin.sym} 1280 600 0 0 {name=l28 lab=nx}
C {lab_pin.sym} 1320 630 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1320 600 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=MP3 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 570 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1680 600 0 0 {name=l32 lab=a}
C {lab_pin.sym} 1720 630 0 1 {name=l33 lab=POR}
C {lab_pin.sym} 1720 600 0 1 {name=l34 lab=VDD}
T {output driver} 1640 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MN3 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 570 0 1 {name=l35 lab=POR}
C {lab_pin.sym} 2080 600 0 0 {name=l36 lab=a}
C {lab_pin.sym} 2120 630 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 2120 600 0 1 {name=l38 lab=VSS}
