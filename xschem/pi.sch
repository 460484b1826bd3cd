v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Voltage-mode interpolator: two equal inverters shorted at mix, then a 2x output inverter.
Branch a is tri-stated by en; branch b keeps the same series devices tied on, so mix never
floats and both branches stay alike.} -420 -420 0 0 0.25 0.25 {}
T {branch a} -20 -300 0 0 0.25 0.25 {}
T {branch b} 280 -300 0 0 0.25 0.25 {}
T {output} 580 -300 0 0 0.25 0.25 {}
T {en inverter} -420 220 0 0 0.25 0.25 {}
T {disable} 70 -210 0 0 0.2 0.2 {}
T {p/n 3.4 for the stack:
mix trip at vdd/2} 70 -110 0 0 0.2 0.2 {}
T {W 2: mismatch} 70 -10 0 0 0.2 0.2 {}
T {disable} 70 90 0 0 0.2 0.2 {}
T {tied on} 370 -210 0 0 0.2 0.2 {}
T {tied on} 370 90 0 0 0.2 0.2 {}
T {2x branch} 670 -110 0 0 0.2 0.2 {}
T {4 flop clocks
+ 20 fF} 670 -10 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=en}
C {opin.sym} -400 -80 0 0 {name=p4 lab=outp}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPA1 W=6.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=pa}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA2 W=6.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=pa}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l8 lab=mix}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=mix}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l12 lab=na}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNA1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=na}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPB1 W=6.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l20 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPB2 W=6.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -130 0 1 {name=l21 lab=pb}
C {lab_pin.sym} 280 -100 0 0 {name=l22 lab=b}
C {lab_pin.sym} 320 -100 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 320 -70 0 1 {name=l24 lab=mix}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNB2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l25 lab=mix}
C {lab_pin.sym} 280 0 0 0 {name=l26 lab=b}
C {lab_pin.sym} 320 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 30 0 1 {name=l28 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNB1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 70 0 1 {name=l29 lab=nb}
C {lab_pin.sym} 280 100 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 320 100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 130 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPO W=10.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l34 lab=mix}
C {lab_pin.sym} 620 -100 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 620 -70 0 1 {name=l36 lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNO W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=mix}
C {lab_pin.sym} 620 0 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 30 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -260 300 0 0 {name=MPE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -240 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -280 300 0 0 {name=l42 lab=en}
C {lab_pin.sym} -240 300 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} -240 330 0 1 {name=l44 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} -260 400 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -240 370 0 1 {name=l45 lab=enb}
C {lab_pin.sym} -280 400 0 0 {name=l46 lab=en}
C {lab_pin.sym} -240 400 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -240 430 0 1 {name=l48 lab=vss}
