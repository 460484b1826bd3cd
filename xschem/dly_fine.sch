v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pseudo-differential inverter, outp = NOT inp and outn = NOT inn.} -560 -320 0 0 0.25 0.25 {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -560 -160 0 0 {name=p2 lab=inn}
C {ipin.sym} -560 -120 0 0 {name=p3 lab=en}
C {opin.sym} -560 -80 0 0 {name=p4 lab=outp}
C {opin.sym} -560 -40 0 0 {name=p5 lab=outn}
C {iopin.sym} -560 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -560 40 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=MPP W=8.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -120 -100 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -80 -100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -80 -70 0 1 {name=l4 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 0 0 0 {name=MNP W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -80 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -80 30 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MPN W=8.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 -100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -70 0 1 {name=l12 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MNN W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 220 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 30 0 1 {name=l16 lab=vss}
T {Wn 2.4 / Wp 8.0: Dt about 51 ps at tt and 75 ps at ss, short enough that R(1, 0)
stays below 600 ps at ss, long enough that a chosen tap's code step stays below Dt/2.
Wp/Wn balances rise and fall.} -120 -220 0 0 0.25 0.25 {}
C {keeper.sym} 0 200 0 0 {name=xkeeper}
C {lab_pin.sym} -60 180 0 0 {name=l17 lab=en}
C {lab_pin.sym} 60 180 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 60 220 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 0 140 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 0 260 0 1 {name=l21 lab=vss}
T {shared keeper across the outputs} -100 90 0 0 0.25 0.25 {}
