v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch, buffered onto a NOR SR latch. rst clears q (the tie state).
d and db reach the input pair through one inverter each, crossed over: that delay
matches the sense amplifier's own aperture, so that the decision threshold sits at
the 50 % crossing of clk. x1 and x2 are not precharged (shorter aperture). The weak bypass
devices keep a path to the tail on both sides once the data has steered the input pair,
so that a decision near the threshold still regenerates within about 100 ps.} -460 -520 0 0 0.25 0.25 {}
T {data delay} -300 120 0 0 0.25 0.25 {}
T {aperture match} -210 190 0 0 0.2 0.2 {}
T {sense amplifier} 0 -400 0 0 0.25 0.25 {}
T {full precharge
at ss} 70 -310 0 0 0.2 0.2 {}
T {offset} 190 -70 0 0 0.2 0.2 {}
T {fast turn-on} 310 50 0 0 0.2 0.2 {}
T {bypass} 70 50 0 0 0.2 0.2 {}
T {buffers} 660 -400 0 0 0.25 0.25 {}
T {state-free load
on sn, rn} 730 -310 0 0 0.2 0.2 {}
T {q = NOR(r, qb, rst)} 900 -400 0 0 0.25 0.25 {}
T {qb = NOR(s, q), reset pair tied off} 1140 -400 0 0 0.25 0.25 {}
T {symmetry} 1210 -110 0 0 0.2 0.2 {}
C {ipin.sym} -440 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -440 -260 0 0 {name=p2 lab=d}
C {ipin.sym} -440 -220 0 0 {name=p3 lab=db}
C {ipin.sym} -440 -180 0 0 {name=p4 lab=rst}
C {opin.sym} -440 -140 0 0 {name=p5 lab=q}
C {opin.sym} -440 -100 0 0 {name=p6 lab=qb}
C {iopin.sym} -440 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -440 -20 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -280 200 0 0 {name=MDP1 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -260 170 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -300 200 0 0 {name=l2 lab=db}
C {lab_pin.sym} -260 200 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -260 230 0 1 {name=l4 lab=dl}
C {sky130_fd_pr/nfet_01v8.sym} -280 300 0 0 {name=MDN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -260 270 0 1 {name=l5 lab=dl}
C {lab_pin.sym} -300 300 0 0 {name=l6 lab=db}
C {lab_pin.sym} -260 300 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -260 330 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -280 420 0 0 {name=MDP2 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -260 390 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -300 420 0 0 {name=l10 lab=d}
C {lab_pin.sym} -260 420 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -260 450 0 1 {name=l12 lab=dbl}
C {sky130_fd_pr/nfet_01v8.sym} -280 520 0 0 {name=MDN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -260 490 0 1 {name=l13 lab=dbl}
C {lab_pin.sym} -300 520 0 0 {name=l14 lab=d}
C {lab_pin.sym} -260 520 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -260 550 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MC1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 20 -300 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l20 lab=sn}
C {sky130_fd_pr/pfet_01v8.sym} 120 -300 0 0 {name=MLP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 140 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 100 -300 0 0 {name=l22 lab=rn}
C {lab_pin.sym} 140 -300 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 140 -270 0 1 {name=l24 lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} 120 -180 0 0 {name=ML1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 140 -210 0 1 {name=l25 lab=sn}
C {lab_pin.sym} 100 -180 0 0 {name=l26 lab=rn}
C {lab_pin.sym} 140 -180 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 140 -150 0 1 {name=l28 lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 120 -60 0 0 {name=MI1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 140 -90 0 1 {name=l29 lab=x1}
C {lab_pin.sym} 100 -60 0 0 {name=l30 lab=dl}
C {lab_pin.sym} 140 -60 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 140 -30 0 1 {name=l32 lab=ts}
C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 0 {name=MC2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 460 -300 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 500 -300 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 500 -270 0 1 {name=l36 lab=rn}
C {sky130_fd_pr/pfet_01v8.sym} 360 -300 0 0 {name=MLP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -330 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 340 -300 0 0 {name=l38 lab=sn}
C {lab_pin.sym} 380 -300 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 380 -270 0 1 {name=l40 lab=rn}
C {sky130_fd_pr/nfet_01v8.sym} 360 -180 0 0 {name=ML2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -210 0 1 {name=l41 lab=rn}
C {lab_pin.sym} 340 -180 0 0 {name=l42 lab=sn}
C {lab_pin.sym} 380 -180 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 380 -150 0 1 {name=l44 lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 360 -60 0 0 {name=MI2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -90 0 1 {name=l45 lab=x2}
C {lab_pin.sym} 340 -60 0 0 {name=l46 lab=dbl}
C {lab_pin.sym} 380 -60 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 380 -30 0 1 {name=l48 lab=ts}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=MT W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 30 0 1 {name=l49 lab=ts}
C {lab_pin.sym} 220 60 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 260 60 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 260 90 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MY1 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l53 lab=x1}
C {lab_pin.sym} -20 60 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l56 lab=ts}
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=MY2 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 30 0 1 {name=l57 lab=x2}
C {lab_pin.sym} 460 60 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 500 60 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 500 90 0 1 {name=l60 lab=ts}
C {sky130_fd_pr/pfet_01v8.sym} 660 -300 0 0 {name=MBSP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -330 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 640 -300 0 0 {name=l62 lab=sn}
C {lab_pin.sym} 680 -300 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 680 -270 0 1 {name=l64 lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 660 -200 0 0 {name=MBSN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -230 0 1 {name=l65 lab=s}
C {lab_pin.sym} 640 -200 0 0 {name=l66 lab=sn}
C {lab_pin.sym} 680 -200 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 680 -170 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 -60 0 0 {name=MBRP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 -90 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 640 -60 0 0 {name=l70 lab=rn}
C {lab_pin.sym} 680 -60 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 680 -30 0 1 {name=l72 lab=r}
C {sky130_fd_pr/nfet_01v8.sym} 660 40 0 0 {name=MBRN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 680 10 0 1 {name=l73 lab=r}
C {lab_pin.sym} 640 40 0 0 {name=l74 lab=rn}
C {lab_pin.sym} 680 40 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 680 70 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MQP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -330 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l78 lab=r}
C {lab_pin.sym} 920 -300 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 920 -270 0 1 {name=l80 lab=qu1}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MQP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -230 0 1 {name=l81 lab=qu1}
C {lab_pin.sym} 880 -200 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 920 -200 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 920 -170 0 1 {name=l84 lab=qu2}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MQP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -130 0 1 {name=l85 lab=qu2}
C {lab_pin.sym} 880 -100 0 0 {name=l86 lab=rst}
C {lab_pin.sym} 920 -100 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 920 -70 0 1 {name=l88 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MQN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l89 lab=q}
C {lab_pin.sym} 880 0 0 0 {name=l90 lab=r}
C {lab_pin.sym} 920 0 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 920 30 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MQN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 70 0 1 {name=l93 lab=q}
C {lab_pin.sym} 880 100 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 920 100 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 920 130 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MQN3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 1 {name=l97 lab=q}
C {lab_pin.sym} 880 200 0 0 {name=l98 lab=rst}
C {lab_pin.sym} 920 200 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 920 230 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -300 0 0 {name=MBP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -330 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1120 -300 0 0 {name=l102 lab=s}
C {lab_pin.sym} 1160 -300 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1160 -270 0 1 {name=l104 lab=bu1}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -200 0 0 {name=MBP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -230 0 1 {name=l105 lab=bu1}
C {lab_pin.sym} 1120 -200 0 0 {name=l106 lab=q}
C {lab_pin.sym} 1160 -200 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1160 -170 0 1 {name=l108 lab=bu2}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -100 0 0 {name=MBP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -130 0 1 {name=l109 lab=bu2}
C {lab_pin.sym} 1120 -100 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1160 -100 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1160 -70 0 1 {name=l112 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=MBN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -30 0 1 {name=l113 lab=qb}
C {lab_pin.sym} 1120 0 0 0 {name=l114 lab=s}
C {lab_pin.sym} 1160 0 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1160 30 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 0 {name=MBN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 70 0 1 {name=l117 lab=qb}
C {lab_pin.sym} 1120 100 0 0 {name=l118 lab=q}
C {lab_pin.sym} 1160 100 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1160 130 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 200 0 0 {name=MBN3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 170 0 1 {name=l121 lab=qb}
C {lab_pin.sym} 1120 200 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1160 200 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1160 230 0 1 {name=l124 lab=vss}
