v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two stages per rail: NAND2(in, en), then a copy of the fine delay's inverters and keeper.} -560 -580 0 0 0.25 0.25 {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -560 -160 0 0 {name=p2 lab=inn}
C {ipin.sym} -560 -120 0 0 {name=p3 lab=en}
C {opin.sym} -560 -80 0 0 {name=p4 lab=outp}
C {opin.sym} -560 -40 0 0 {name=p5 lab=outn}
C {iopin.sym} -560 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -560 40 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=MPIP W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -120 -300 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -80 -300 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -80 -270 0 1 {name=l4 lab=firstp}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MPEP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=l6 lab=en}
C {lab_pin.sym} 120 -300 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 120 -270 0 1 {name=l8 lab=firstp}
C {sky130_fd_pr/nfet_01v8.sym} -100 -200 0 0 {name=MNIP W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -230 0 1 {name=l9 lab=firstp}
C {lab_pin.sym} -120 -200 0 0 {name=l10 lab=inp}
C {lab_pin.sym} -80 -200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -80 -170 0 1 {name=l12 lab=stackp}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=MNEP W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -130 0 1 {name=l13 lab=stackp}
C {lab_pin.sym} -120 -100 0 0 {name=l14 lab=en}
C {lab_pin.sym} -80 -100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -80 -70 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPIN W=2.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 420 -300 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -270 0 1 {name=l20 lab=firstn}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPEN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l22 lab=en}
C {lab_pin.sym} 620 -300 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 620 -270 0 1 {name=l24 lab=firstn}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MNIN W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -230 0 1 {name=l25 lab=firstn}
C {lab_pin.sym} 380 -200 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 420 -200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 -170 0 1 {name=l28 lab=stackn}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MNEN W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -130 0 1 {name=l29 lab=stackn}
C {lab_pin.sym} 380 -100 0 0 {name=l30 lab=en}
C {lab_pin.sym} 420 -100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 -70 0 1 {name=l32 lab=vss}
T {NAND2: Wn 1.2 stacked / Wp 2.6 puts P0's duty cycle at 50 % at tt; the two stages'
rise/fall errors cancel in part over the corners. Clock device next to the output.
The en pull-up only holds the node in power-down: minimum width.} -100 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 100 0 0 {name=MPP W=8.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 70 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -120 100 0 0 {name=l34 lab=firstp}
C {lab_pin.sym} -80 100 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -80 130 0 1 {name=l36 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 200 0 0 {name=MNP W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 170 0 1 {name=l37 lab=outp}
C {lab_pin.sym} -120 200 0 0 {name=l38 lab=firstp}
C {lab_pin.sym} -80 200 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -80 230 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPN W=8.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 70 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l42 lab=firstn}
C {lab_pin.sym} 420 100 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 420 130 0 1 {name=l44 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MNN W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 380 200 0 0 {name=l46 lab=firstn}
C {lab_pin.sym} 420 200 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=l48 lab=vss}
T {Output stage: exact copy of the fine delay (Wn 2.4 / Wp 8.0) and its keeper,
so that P0/N0 and B have one edge rate.} -100 280 0 0 0.25 0.25 {}
C {keeper.sym} 0 420 0 0 {name=xkeeper}
C {lab_pin.sym} -60 400 0 0 {name=l49 lab=en}
C {lab_pin.sym} 60 400 0 1 {name=l50 lab=outp}
C {lab_pin.sym} 60 440 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 0 360 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 0 480 0 1 {name=l53 lab=vss}
