v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noc    non-overlapping phases P1 P2 and sample pulse PS} 0 -420 0 0 0.5 0.5 {}
T {D1 and D2 are starved delay nodes that ramp; a restoring stage as in the vco follows each and snaps once its} 0 -360 0 0 0.3 0.3 {}
T {starved sensor trips. K1 is CK inverted and delayed by d, K2 is CK delayed by 2d, both with fast edges.} 0 -340 0 0 0.3 0.3 {}
T {P1 = not K1, PS = CK low and K1 low (the last d of P1), P2 = CK low and K2 low. PS and P1 both fall on K1,} 0 -320 0 0 0.3 0.3 {}
T {P1 takes K1 through a weak inverter into 3x3 um, so P1 opens some 20 ns after PS ends.} 0 -300 0 0 0.3 0.3 {}
T {Each delay node sits next to its current source, not its switch: the switch's inner node, held at a rail,} 0 -280 0 0 0.3 0.3 {}
T {would otherwise share its charge with D as the switch closes and cut the delay short.} 0 -260 0 0 0.3 0.3 {}
T {No PMOS is shorter than 0.35 um, since an off 0.42/0.15 PMOS leaks nanoamps at ff and 70 C.} 0 -240 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=CK}
C {ipin.sym} 0 40 0 0 {name=p2 lab=RUN}
C {iopin.sym} 0 80 0 0 {name=p3 lab=IB}
C {opin.sym} 0 120 0 0 {name=p4 lab=P1}
C {opin.sym} 0 160 0 0 {name=p5 lab=P1B}
C {opin.sym} 0 200 0 0 {name=p6 lab=P2}
C {opin.sym} 0 240 0 0 {name=p7 lab=P2B}
C {opin.sym} 0 280 0 0 {name=p8 lab=PS}
C {opin.sym} 0 320 0 0 {name=p9 lab=PSB}
C {iopin.sym} 0 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} 0 400 0 0 {name=p11 lab=VSS}
T {bias and RUN} 260 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 570 0 1 {name=l1 lab=IB}
C {lab_pin.sym} 280 600 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 320 630 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l4 lab=VSS}
T {IB diode, one unit} 240 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=XCIB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 1 {name=l5 lab=IB}
C {lab_pin.sym} 700 630 0 1 {name=l6 lab=VSS}
T {holds IB against the stages' kicks} 640 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MNBOFF L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 570 0 1 {name=l7 lab=IB}
C {lab_pin.sym} 1080 600 0 0 {name=l8 lab=RUNB}
C {lab_pin.sym} 1120 630 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1120 600 0 1 {name=l10 lab=VSS}
T {RUN low: IB off} 1040 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNBM L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 570 0 1 {name=l11 lab=VBP}
C {lab_pin.sym} 1480 600 0 0 {name=l12 lab=IB}
C {lab_pin.sym} 1520 630 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l14 lab=VSS}
T {PMOS bias at one IB} 1440 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=MPB L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 570 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1880 600 0 0 {name=l16 lab=VBP}
C {lab_pin.sym} 1920 630 0 1 {name=l17 lab=VBP}
C {lab_pin.sym} 1920 600 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 600 0 0 {name=MPBOFF L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 570 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 2280 600 0 0 {name=l20 lab=RUN}
C {lab_pin.sym} 2320 630 0 1 {name=l21 lab=VBP}
C {lab_pin.sym} 2320 600 0 1 {name=l22 lab=VDD}
T {RUN low: VBP at VDD} 2240 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 600 0 0 {name=MPRB L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 570 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2680 600 0 0 {name=l24 lab=RUN}
C {lab_pin.sym} 2720 630 0 1 {name=l25 lab=RUNB}
C {lab_pin.sym} 2720 600 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 600 0 0 {name=MNRB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 570 0 1 {name=l27 lab=RUNB}
C {lab_pin.sym} 3080 600 0 0 {name=l28 lab=RUN}
C {lab_pin.sym} 3120 630 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 3120 600 0 1 {name=l30 lab=VSS}
T {delay 1: D1 ramps at eight IB, X1 follows it and snaps, K1 is its fast inverse} 260 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MPD1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1070 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 280 1100 0 0 {name=l32 lab=CK}
C {lab_pin.sym} 320 1130 0 1 {name=l33 lab=d1_p}
C {lab_pin.sym} 320 1100 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 1100 0 0 {name=MPD1S[7:0] L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1070 0 1 {name=l35 lab=d1_p}
C {lab_pin.sym} 680 1100 0 0 {name=l36 lab=VBP}
C {lab_pin.sym} 720 1130 0 1 {name=l37 lab=D1}
C {lab_pin.sym} 720 1100 0 1 {name=l38 lab=VDD}
T {eight units of the IB diode's width} 640 1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=MND1S[7:0] L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1070 0 1 {name=l39 lab=D1}
C {lab_pin.sym} 1080 1100 0 0 {name=l40 lab=IB}
C {lab_pin.sym} 1120 1130 0 1 {name=l41 lab=d1_n}
C {lab_pin.sym} 1120 1100 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1070 0 1 {name=l43 lab=d1_n}
C {lab_pin.sym} 1480 1100 0 0 {name=l44 lab=CK}
C {lab_pin.sym} 1520 1130 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1520 1100 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1100 0 0 {name=MND1Q L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 1070 0 1 {name=l47 lab=D1}
C {lab_pin.sym} 1880 1100 0 0 {name=l48 lab=RUNB}
C {lab_pin.sym} 1920 1130 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1920 1100 0 1 {name=l50 lab=VSS}
T {RUN low: parked} 1840 1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1100 0 0 {name=XCD1 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 1070 0 1 {name=l51 lab=D1}
C {lab_pin.sym} 2300 1130 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MPX1S[3:0] L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1370 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 280 1400 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 320 1430 0 1 {name=l55 lab=x1_p}
C {lab_pin.sym} 320 1400 0 1 {name=l56 lab=VDD}
T {restoring stage, four units so that X follows D} 240 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1400 0 0 {name=MPX1F L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 680 1400 0 0 {name=l58 lab=yr1}
C {lab_pin.sym} 720 1430 0 1 {name=l59 lab=x1_p}
C {lab_pin.sym} 720 1400 0 1 {name=l60 lab=VDD}
T {bypass} 640 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1400 0 0 {name=MPX1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1370 0 1 {name=l61 lab=x1_p}
C {lab_pin.sym} 1080 1400 0 0 {name=l62 lab=D1}
C {lab_pin.sym} 1120 1430 0 1 {name=l63 lab=X1}
C {lab_pin.sym} 1120 1400 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MNX1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1370 0 1 {name=l65 lab=X1}
C {lab_pin.sym} 1480 1400 0 0 {name=l66 lab=D1}
C {lab_pin.sym} 1520 1430 0 1 {name=l67 lab=x1_n}
C {lab_pin.sym} 1520 1400 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1400 0 0 {name=MNX1S[3:0] L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 1370 0 1 {name=l69 lab=x1_n}
C {lab_pin.sym} 1880 1400 0 0 {name=l70 lab=IB}
C {lab_pin.sym} 1920 1430 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1920 1400 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1400 0 0 {name=MNX1F L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 1370 0 1 {name=l73 lab=x1_n}
C {lab_pin.sym} 2280 1400 0 0 {name=l74 lab=yf1}
C {lab_pin.sym} 2320 1430 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2320 1400 0 1 {name=l76 lab=VSS}
T {bypass} 2240 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1400 0 0 {name=MPX1Q L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 1370 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 2680 1400 0 0 {name=l78 lab=RUN}
C {lab_pin.sym} 2720 1430 0 1 {name=l79 lab=X1}
C {lab_pin.sym} 2720 1400 0 1 {name=l80 lab=VDD}
T {RUN low: parked high, as D is low} 2640 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1700 0 0 {name=MPR1S L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1670 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 280 1700 0 0 {name=l82 lab=VBP}
C {lab_pin.sym} 320 1730 0 1 {name=l83 lab=yrs1}
C {lab_pin.sym} 320 1700 0 1 {name=l84 lab=VDD}
T {sensors starved at one IB} 240 1760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1700 0 0 {name=MPR1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1670 0 1 {name=l85 lab=yrs1}
C {lab_pin.sym} 680 1700 0 0 {name=l86 lab=X1}
C {lab_pin.sym} 720 1730 0 1 {name=l87 lab=yr1}
C {lab_pin.sym} 720 1700 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1700 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1670 0 1 {name=l89 lab=yr1}
C {lab_pin.sym} 1080 1700 0 0 {name=l90 lab=X1}
C {lab_pin.sym} 1120 1730 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1120 1700 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1700 0 0 {name=MPF1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1670 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1480 1700 0 0 {name=l94 lab=X1}
C {lab_pin.sym} 1520 1730 0 1 {name=l95 lab=yf1}
C {lab_pin.sym} 1520 1700 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1700 0 0 {name=MNF1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 1670 0 1 {name=l97 lab=yf1}
C {lab_pin.sym} 1880 1700 0 0 {name=l98 lab=X1}
C {lab_pin.sym} 1920 1730 0 1 {name=l99 lab=yfs1}
C {lab_pin.sym} 1920 1700 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1700 0 0 {name=MNF1S L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 1670 0 1 {name=l101 lab=yfs1}
C {lab_pin.sym} 2280 1700 0 0 {name=l102 lab=IB}
C {lab_pin.sym} 2320 1730 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2320 1700 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1700 0 0 {name=MPK1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 1670 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2680 1700 0 0 {name=l106 lab=X1}
C {lab_pin.sym} 2720 1730 0 1 {name=l107 lab=K1}
C {lab_pin.sym} 2720 1700 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1700 0 0 {name=MNK1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 1670 0 1 {name=l109 lab=K1}
C {lab_pin.sym} 3080 1700 0 0 {name=l110 lab=X1}
C {lab_pin.sym} 3120 1730 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3120 1700 0 1 {name=l112 lab=VSS}
T {delay 2: D2 ramps at eight IB, X2 follows it and snaps, K2 is its fast inverse} 260 2100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2200 0 0 {name=MPD2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2170 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 280 2200 0 0 {name=l114 lab=K1}
C {lab_pin.sym} 320 2230 0 1 {name=l115 lab=d2_p}
C {lab_pin.sym} 320 2200 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 2200 0 0 {name=MPD2S[7:0] L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 2170 0 1 {name=l117 lab=d2_p}
C {lab_pin.sym} 680 2200 0 0 {name=l118 lab=VBP}
C {lab_pin.sym} 720 2230 0 1 {name=l119 lab=D2}
C {lab_pin.sym} 720 2200 0 1 {name=l120 lab=VDD}
T {eight units of the IB diode's width} 640 2260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2200 0 0 {name=MND2S[7:0] L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 2170 0 1 {name=l121 lab=D2}
C {lab_pin.sym} 1080 2200 0 0 {name=l122 lab=IB}
C {lab_pin.sym} 1120 2230 0 1 {name=l123 lab=d2_n}
C {lab_pin.sym} 1120 2200 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2200 0 0 {name=MND2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 2170 0 1 {name=l125 lab=d2_n}
C {lab_pin.sym} 1480 2200 0 0 {name=l126 lab=K1}
C {lab_pin.sym} 1520 2230 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1520 2200 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2200 0 0 {name=MND2Q L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 2170 0 1 {name=l129 lab=D2}
C {lab_pin.sym} 1880 2200 0 0 {name=l130 lab=RUNB}
C {lab_pin.sym} 1920 2230 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1920 2200 0 1 {name=l132 lab=VSS}
T {RUN low: parked} 1840 2260 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 2200 0 0 {name=XCD2 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 2170 0 1 {name=l133 lab=D2}
C {lab_pin.sym} 2300 2230 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 2500 0 0 {name=MPX2S[3:0] L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2470 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 280 2500 0 0 {name=l136 lab=VBP}
C {lab_pin.sym} 320 2530 0 1 {name=l137 lab=x2_p}
C {lab_pin.sym} 320 2500 0 1 {name=l138 lab=VDD}
T {restoring stage, four units so that X follows D} 240 2560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2500 0 0 {name=MPX2F L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 2470 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 680 2500 0 0 {name=l140 lab=yr2}
C {lab_pin.sym} 720 2530 0 1 {name=l141 lab=x2_p}
C {lab_pin.sym} 720 2500 0 1 {name=l142 lab=VDD}
T {bypass} 640 2560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2500 0 0 {name=MPX2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 2470 0 1 {name=l143 lab=x2_p}
C {lab_pin.sym} 1080 2500 0 0 {name=l144 lab=D2}
C {lab_pin.sym} 1120 2530 0 1 {name=l145 lab=X2}
C {lab_pin.sym} 1120 2500 0 1 {name=l146 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2500 0 0 {name=MNX2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 2470 0 1 {name=l147 lab=X2}
C {lab_pin.sym} 1480 2500 0 0 {name=l148 lab=D2}
C {lab_pin.sym} 1520 2530 0 1 {name=l149 lab=x2_n}
C {lab_pin.sym} 1520 2500 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2500 0 0 {name=MNX2S[3:0] L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 2470 0 1 {name=l151 lab=x2_n}
C {lab_pin.sym} 1880 2500 0 0 {name=l152 lab=IB}
C {lab_pin.sym} 1920 2530 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1920 2500 0 1 {name=l154 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2500 0 0 {name=MNX2F L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 2470 0 1 {name=l155 lab=x2_n}
C {lab_pin.sym} 2280 2500 0 0 {name=l156 lab=yf2}
C {lab_pin.sym} 2320 2530 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 2320 2500 0 1 {name=l158 lab=VSS}
T {bypass} 2240 2560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2500 0 0 {name=MPX2Q L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 2470 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 2680 2500 0 0 {name=l160 lab=RUN}
C {lab_pin.sym} 2720 2530 0 1 {name=l161 lab=X2}
C {lab_pin.sym} 2720 2500 0 1 {name=l162 lab=VDD}
T {RUN low: parked high, as D is low} 2640 2560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2800 0 0 {name=MPR2S L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2770 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 280 2800 0 0 {name=l164 lab=VBP}
C {lab_pin.sym} 320 2830 0 1 {name=l165 lab=yrs2}
C {lab_pin.sym} 320 2800 0 1 {name=l166 lab=VDD}
T {sensors starved at one IB} 240 2860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2800 0 0 {name=MPR2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 2770 0 1 {name=l167 lab=yrs2}
C {lab_pin.sym} 680 2800 0 0 {name=l168 lab=X2}
C {lab_pin.sym} 720 2830 0 1 {name=l169 lab=yr2}
C {lab_pin.sym} 720 2800 0 1 {name=l170 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2800 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 2770 0 1 {name=l171 lab=yr2}
C {lab_pin.sym} 1080 2800 0 0 {name=l172 lab=X2}
C {lab_pin.sym} 1120 2830 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 1120 2800 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2800 0 0 {name=MPF2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 2770 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 1480 2800 0 0 {name=l176 lab=X2}
C {lab_pin.sym} 1520 2830 0 1 {name=l177 lab=yf2}
C {lab_pin.sym} 1520 2800 0 1 {name=l178 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2800 0 0 {name=MNF2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 2770 0 1 {name=l179 lab=yf2}
C {lab_pin.sym} 1880 2800 0 0 {name=l180 lab=X2}
C {lab_pin.sym} 1920 2830 0 1 {name=l181 lab=yfs2}
C {lab_pin.sym} 1920 2800 0 1 {name=l182 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2800 0 0 {name=MNF2S L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 2770 0 1 {name=l183 lab=yfs2}
C {lab_pin.sym} 2280 2800 0 0 {name=l184 lab=IB}
C {lab_pin.sym} 2320 2830 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 2320 2800 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2800 0 0 {name=MPK2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 2770 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 2680 2800 0 0 {name=l188 lab=X2}
C {lab_pin.sym} 2720 2830 0 1 {name=l189 lab=K2}
C {lab_pin.sym} 2720 2800 0 1 {name=l190 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 2800 0 0 {name=MNK2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 2770 0 1 {name=l191 lab=K2}
C {lab_pin.sym} 3080 2800 0 0 {name=l192 lab=X2}
C {lab_pin.sym} 3120 2830 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 3120 2800 0 1 {name=l194 lab=VSS}
T {line drivers, every input with a fast edge} 260 3300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3400 0 0 {name=MPPS1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 3370 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 280 3400 0 0 {name=l196 lab=CK}
C {lab_pin.sym} 320 3430 0 1 {name=l197 lab=ps_1}
C {lab_pin.sym} 320 3400 0 1 {name=l198 lab=VDD}
T {PS = CK low and K1 low} 240 3460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3400 0 0 {name=MPPS2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 3370 0 1 {name=l199 lab=ps_1}
C {lab_pin.sym} 680 3400 0 0 {name=l200 lab=K1}
C {lab_pin.sym} 720 3430 0 1 {name=l201 lab=ps_2}
C {lab_pin.sym} 720 3400 0 1 {name=l202 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 3400 0 0 {name=MPPS3 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 3370 0 1 {name=l203 lab=ps_2}
C {lab_pin.sym} 1080 3400 0 0 {name=l204 lab=RUNB}
C {lab_pin.sym} 1120 3430 0 1 {name=l205 lab=PS}
C {lab_pin.sym} 1120 3400 0 1 {name=l206 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3400 0 0 {name=MNPS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 3370 0 1 {name=l207 lab=PS}
C {lab_pin.sym} 1480 3400 0 0 {name=l208 lab=CK}
C {lab_pin.sym} 1520 3430 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1520 3400 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3400 0 0 {name=MNPS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 3370 0 1 {name=l211 lab=PS}
C {lab_pin.sym} 1880 3400 0 0 {name=l212 lab=K1}
C {lab_pin.sym} 1920 3430 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 1920 3400 0 1 {name=l214 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3400 0 0 {name=MNPS3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 3370 0 1 {name=l215 lab=PS}
C {lab_pin.sym} 2280 3400 0 0 {name=l216 lab=RUNB}
C {lab_pin.sym} 2320 3430 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 2320 3400 0 1 {name=l218 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 3700 0 0 {name=MPKA L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 3670 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 280 3700 0 0 {name=l220 lab=K1}
C {lab_pin.sym} 320 3730 0 1 {name=l221 lab=K1A}
C {lab_pin.sym} 320 3700 0 1 {name=l222 lab=VDD}
T {K1 delayed for P1: an L=8 inverter into 3x3 um, about 20 ns} 240 3760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3700 0 0 {name=MNKA L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 3670 0 1 {name=l223 lab=K1A}
C {lab_pin.sym} 680 3700 0 0 {name=l224 lab=K1}
C {lab_pin.sym} 720 3730 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 720 3700 0 1 {name=l226 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 3700 0 0 {name=XCKA model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 3670 0 1 {name=l227 lab=K1A}
C {lab_pin.sym} 1100 3730 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3700 0 0 {name=MPKB L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 3670 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 1480 3700 0 0 {name=l230 lab=K1A}
C {lab_pin.sym} 1520 3730 0 1 {name=l231 lab=K1D}
C {lab_pin.sym} 1520 3700 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3700 0 0 {name=MNKB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 3670 0 1 {name=l233 lab=K1D}
C {lab_pin.sym} 1880 3700 0 0 {name=l234 lab=K1A}
C {lab_pin.sym} 1920 3730 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1920 3700 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 4000 0 0 {name=MPP1A L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 3970 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 280 4000 0 0 {name=l238 lab=K1D}
C {lab_pin.sym} 320 4030 0 1 {name=l239 lab=p1_1}
C {lab_pin.sym} 320 4000 0 1 {name=l240 lab=VDD}
T {P1 = not K1, opening after PS has ended} 240 4060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 4000 0 0 {name=MPP1B L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 3970 0 1 {name=l241 lab=p1_1}
C {lab_pin.sym} 680 4000 0 0 {name=l242 lab=RUNB}
C {lab_pin.sym} 720 4030 0 1 {name=l243 lab=P1}
C {lab_pin.sym} 720 4000 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 4000 0 0 {name=MNP1A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 3970 0 1 {name=l245 lab=P1}
C {lab_pin.sym} 1080 4000 0 0 {name=l246 lab=K1D}
C {lab_pin.sym} 1120 4030 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 1120 4000 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4000 0 0 {name=MNP1B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 3970 0 1 {name=l249 lab=P1}
C {lab_pin.sym} 1480 4000 0 0 {name=l250 lab=RUNB}
C {lab_pin.sym} 1520 4030 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 1520 4000 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 4300 0 0 {name=MPP21 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 4270 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 280 4300 0 0 {name=l254 lab=CK}
C {lab_pin.sym} 320 4330 0 1 {name=l255 lab=p2_1}
C {lab_pin.sym} 320 4300 0 1 {name=l256 lab=VDD}
T {P2 = CK low and K2 low} 240 4360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 4300 0 0 {name=MPP22 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 4270 0 1 {name=l257 lab=p2_1}
C {lab_pin.sym} 680 4300 0 0 {name=l258 lab=K2}
C {lab_pin.sym} 720 4330 0 1 {name=l259 lab=p2_2}
C {lab_pin.sym} 720 4300 0 1 {name=l260 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 4300 0 0 {name=MPP23 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 4270 0 1 {name=l261 lab=p2_2}
C {lab_pin.sym} 1080 4300 0 0 {name=l262 lab=RUNB}
C {lab_pin.sym} 1120 4330 0 1 {name=l263 lab=P2}
C {lab_pin.sym} 1120 4300 0 1 {name=l264 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4300 0 0 {name=MNP21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 4270 0 1 {name=l265 lab=P2}
C {lab_pin.sym} 1480 4300 0 0 {name=l266 lab=CK}
C {lab_pin.sym} 1520 4330 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 1520 4300 0 1 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 4300 0 0 {name=MNP22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 4270 0 1 {name=l269 lab=P2}
C {lab_pin.sym} 1880 4300 0 0 {name=l270 lab=K2}
C {lab_pin.sym} 1920 4330 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 1920 4300 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 4300 0 0 {name=MNP23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 4270 0 1 {name=l273 lab=P2}
C {lab_pin.sym} 2280 4300 0 0 {name=l274 lab=RUNB}
C {lab_pin.sym} 2320 4330 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 2320 4300 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 4600 0 0 {name=MPC0 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 4570 0 1 {name=l277 lab=VDD}
C {lab_pin.sym} 280 4600 0 0 {name=l278 lab=PS}
C {lab_pin.sym} 320 4630 0 1 {name=l279 lab=PSB}
C {lab_pin.sym} 320 4600 0 1 {name=l280 lab=VDD}
T {complements} 240 4660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 4600 0 0 {name=MNC0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 4570 0 1 {name=l281 lab=PSB}
C {lab_pin.sym} 680 4600 0 0 {name=l282 lab=PS}
C {lab_pin.sym} 720 4630 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 720 4600 0 1 {name=l284 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 4600 0 0 {name=MPC1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 4570 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 1080 4600 0 0 {name=l286 lab=P1}
C {lab_pin.sym} 1120 4630 0 1 {name=l287 lab=P1B}
C {lab_pin.sym} 1120 4600 0 1 {name=l288 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4600 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 4570 0 1 {name=l289 lab=P1B}
C {lab_pin.sym} 1480 4600 0 0 {name=l290 lab=P1}
C {lab_pin.sym} 1520 4630 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 1520 4600 0 1 {name=l292 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 4600 0 0 {name=MPC2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 4570 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 1880 4600 0 0 {name=l294 lab=P2}
C {lab_pin.sym} 1920 4630 0 1 {name=l295 lab=P2B}
C {lab_pin.sym} 1920 4600 0 1 {name=l296 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 4600 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 4570 0 1 {name=l297 lab=P2B}
C {lab_pin.sym} 2280 4600 0 0 {name=l298 lab=P2}
C {lab_pin.sym} 2320 4630 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 2320 4600 0 1 {name=l300 lab=VSS}
