v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tri-state inverter, one unit of the tap multiplexer. The enable pair sits at the output,
so that an idle tap loads the element output with the drains of its enable pair only.
dly_tune puts units in parallel: four on tap 1, two on taps 2 and 3.} -420 -500 0 0 0.25 0.25 {}
T {unit: Wn 1.5 / Wp 4.0} 0 -300 0 0 0.25 0.25 {}
T {enable pair: two fingers,
one shared drain on out} 0 -160 0 0 0.25 0.25 {}
C {ipin.sym} -400 -340 0 0 {name=p1 lab=in}
C {opin.sym} -400 -300 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=sel}
C {ipin.sym} -400 -220 0 0 {name=p4 lab=selb}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=MPI W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -120 -300 0 0 {name=l2 lab=in}
C {lab_pin.sym} -80 -300 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -80 -270 0 1 {name=l4 lab=pi}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MPE W=4.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -230 0 1 {name=l5 lab=pi}
C {lab_pin.sym} -120 -200 0 0 {name=l6 lab=selb}
C {lab_pin.sym} -80 -200 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -80 -170 0 1 {name=l8 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=MNE W=1.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -130 0 1 {name=l9 lab=out}
C {lab_pin.sym} -120 -100 0 0 {name=l10 lab=sel}
C {lab_pin.sym} -80 -100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -80 -70 0 1 {name=l12 lab=ni}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MNI W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -30 0 1 {name=l13 lab=ni}
C {lab_pin.sym} -120 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} -80 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -80 30 0 1 {name=l16 lab=vss}
