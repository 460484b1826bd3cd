v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Weak cross-coupled pair that keeps a and b complementary. Both inverters are tri-stated by en,
so that rails parked at one level in power-down see no contention. Long L keeps the pair weak
(about a fifth of a driver's current); inbuf, dly_fine and dly_tune use this one cell, so
their rails are loaded alike.} -380 -420 0 0 0.25 0.25 {}
T {en inverter} -380 220 0 0 0.25 0.25 {}
T {a -> b} -100 -300 0 0 0.25 0.25 {}
T {b -> a} 260 -300 0 0 0.25 0.25 {}
C {ipin.sym} -360 -200 0 0 {name=p1 lab=en}
C {iopin.sym} -360 -160 0 0 {name=p2 lab=a}
C {iopin.sym} -360 -120 0 0 {name=p3 lab=b}
C {iopin.sym} -360 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -360 -40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MPA1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -120 -200 0 0 {name=l2 lab=a}
C {lab_pin.sym} -80 -200 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -80 -170 0 1 {name=l4 lab=pa}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=MPA2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -130 0 1 {name=l5 lab=pa}
C {lab_pin.sym} -120 -100 0 0 {name=l6 lab=enb}
C {lab_pin.sym} -80 -100 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -80 -70 0 1 {name=l8 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MNA2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -30 0 1 {name=l9 lab=b}
C {lab_pin.sym} -120 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} -80 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -80 30 0 1 {name=l12 lab=na}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=MNA1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 70 0 1 {name=l13 lab=na}
C {lab_pin.sym} -120 100 0 0 {name=l14 lab=a}
C {lab_pin.sym} -80 100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -80 130 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -200 0 0 {name=MPB1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 240 -200 0 0 {name=l18 lab=b}
C {lab_pin.sym} 280 -200 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 280 -170 0 1 {name=l20 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 260 -100 0 0 {name=MPB2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -130 0 1 {name=l21 lab=pb}
C {lab_pin.sym} 240 -100 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 280 -100 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 280 -70 0 1 {name=l24 lab=a}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNB2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -30 0 1 {name=l25 lab=a}
C {lab_pin.sym} 240 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} 280 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 280 30 0 1 {name=l28 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 260 100 0 0 {name=MNB1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 70 0 1 {name=l29 lab=nb}
C {lab_pin.sym} 240 100 0 0 {name=l30 lab=b}
C {lab_pin.sym} 280 100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 130 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -260 300 0 0 {name=MPE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -240 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -280 300 0 0 {name=l34 lab=en}
C {lab_pin.sym} -240 300 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -240 330 0 1 {name=l36 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} -260 400 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -240 370 0 1 {name=l37 lab=enb}
C {lab_pin.sym} -280 400 0 0 {name=l38 lab=en}
C {lab_pin.sym} -240 400 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -240 430 0 1 {name=l40 lab=vss}
