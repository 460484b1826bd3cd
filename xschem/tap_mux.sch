v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap multiplexer: one transmission gate a tap into the shared node mix, then one output
inverter, so every tap leaves with the same edge rate. Exactly one select must be high: with
none, mix floats (the logic resets to tap 4).} -120 100 0 0 0.25 0.25 {}
T {select inverters} -120 220 0 0 0.25 0.25 {}
T {transmission gates; wider ones load the stage nodes
as much as they speed mix} -120 500 0 0 0.25 0.25 {}
T {output inverter, two fingers; Wp = 1.67 Wn: the strong
pull-down offsets the slower edges that the stages hand on at ss} 780 500 0 0 0.25 0.25 {}
T {tap 4 load, 50 fF at tt: on while tap 4 is selected,
so tap 4 starts above 1000 ps at ss and its span
cannot alias there. Off with taps 1 to 3, so it draws
no current at the 0.8 GHz lock.} 1260 160 0 0 0.25 0.25 {}
C {ipin.sym} -400 200 0 0 {name=p1 lab=in1}
C {ipin.sym} -400 240 0 0 {name=p2 lab=in2}
C {ipin.sym} -400 280 0 0 {name=p3 lab=in3}
C {ipin.sym} -400 320 0 0 {name=p4 lab=in4}
C {ipin.sym} -400 360 0 0 {name=p5 lab=sel4}
C {ipin.sym} -400 400 0 0 {name=p6 lab=sel3}
C {ipin.sym} -400 440 0 0 {name=p7 lab=sel2}
C {ipin.sym} -400 480 0 0 {name=p8 lab=sel1}
C {opin.sym} -400 520 0 0 {name=p9 lab=out}
C {iopin.sym} -400 560 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 600 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 300 0 0 {name=MPS1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -120 300 0 0 {name=l2 lab=sel1}
C {lab_pin.sym} -80 300 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -80 330 0 1 {name=l4 lab=selb1}
C {sky130_fd_pr/nfet_01v8.sym} -100 400 0 0 {name=MNS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 370 0 1 {name=l5 lab=selb1}
C {lab_pin.sym} -120 400 0 0 {name=l6 lab=sel1}
C {lab_pin.sym} -80 400 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -80 430 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 600 0 0 {name=MNT1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 570 0 1 {name=l9 lab=mix}
C {lab_pin.sym} -120 600 0 0 {name=l10 lab=sel1}
C {lab_pin.sym} -80 600 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -80 630 0 1 {name=l12 lab=in1}
C {sky130_fd_pr/pfet_01v8.sym} -100 700 0 0 {name=MPT1 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 670 0 1 {name=l13 lab=in1}
C {lab_pin.sym} -120 700 0 0 {name=l14 lab=selb1}
C {lab_pin.sym} -80 700 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -80 730 0 1 {name=l16 lab=mix}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=MPS2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 80 300 0 0 {name=l18 lab=sel2}
C {lab_pin.sym} 120 300 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 120 330 0 1 {name=l20 lab=selb2}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MNS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 370 0 1 {name=l21 lab=selb2}
C {lab_pin.sym} 80 400 0 0 {name=l22 lab=sel2}
C {lab_pin.sym} 120 400 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 120 430 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 600 0 0 {name=MNT2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 570 0 1 {name=l25 lab=mix}
C {lab_pin.sym} 80 600 0 0 {name=l26 lab=sel2}
C {lab_pin.sym} 120 600 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 120 630 0 1 {name=l28 lab=in2b}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=MPT2 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 670 0 1 {name=l29 lab=in2b}
C {lab_pin.sym} 80 700 0 0 {name=l30 lab=selb2}
C {lab_pin.sym} 120 700 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 120 730 0 1 {name=l32 lab=mix}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MPS3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l34 lab=sel3}
C {lab_pin.sym} 320 300 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 320 330 0 1 {name=l36 lab=selb3}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MNS3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 1 {name=l37 lab=selb3}
C {lab_pin.sym} 280 400 0 0 {name=l38 lab=sel3}
C {lab_pin.sym} 320 400 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 430 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MNT3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 570 0 1 {name=l41 lab=mix}
C {lab_pin.sym} 280 600 0 0 {name=l42 lab=sel3}
C {lab_pin.sym} 320 600 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 320 630 0 1 {name=l44 lab=in3}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MPT3 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 670 0 1 {name=l45 lab=in3}
C {lab_pin.sym} 280 700 0 0 {name=l46 lab=selb3}
C {lab_pin.sym} 320 700 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 320 730 0 1 {name=l48 lab=mix}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MPS4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 270 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l50 lab=sel4}
C {lab_pin.sym} 520 300 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 520 330 0 1 {name=l52 lab=selb4}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MNS4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 370 0 1 {name=l53 lab=selb4}
C {lab_pin.sym} 480 400 0 0 {name=l54 lab=sel4}
C {lab_pin.sym} 520 400 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 520 430 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=MNT4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 570 0 1 {name=l57 lab=mix}
C {lab_pin.sym} 480 600 0 0 {name=l58 lab=sel4}
C {lab_pin.sym} 520 600 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 520 630 0 1 {name=l60 lab=in4b}
C {sky130_fd_pr/pfet_01v8.sym} 500 700 0 0 {name=MPT4 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 670 0 1 {name=l61 lab=in4b}
C {lab_pin.sym} 480 700 0 0 {name=l62 lab=selb4}
C {lab_pin.sym} 520 700 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 520 730 0 1 {name=l64 lab=mix}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPO1 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l66 lab=mix}
C {lab_pin.sym} 820 600 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 820 630 0 1 {name=l68 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 700 0 0 {name=MNO1 W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 670 0 1 {name=l69 lab=out}
C {lab_pin.sym} 780 700 0 0 {name=l70 lab=mix}
C {lab_pin.sym} 820 700 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 820 730 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPO2 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l74 lab=mix}
C {lab_pin.sym} 1020 600 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1020 630 0 1 {name=l76 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 700 0 0 {name=MNO2 W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 670 0 1 {name=l77 lab=out}
C {lab_pin.sym} 980 700 0 0 {name=l78 lab=mix}
C {lab_pin.sym} 1020 700 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1020 730 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=CL4 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l81 lab=in4}
C {lab_pin.sym} 1300 330 0 1 {name=l82 lab=plate4}
C {sky130_fd_pr/nfet_01v8.sym} 1280 460 0 0 {name=MSL4 W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 430 0 1 {name=l83 lab=plate4}
C {lab_pin.sym} 1260 460 0 0 {name=l84 lab=sel4}
C {lab_pin.sym} 1300 460 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1300 490 0 1 {name=l86 lab=vss}
T {even taps: one more inversion, so that they come from the own rail;
a NAND with the select, so that it stands still while its tap is off} 1480 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MPI2 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 270 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l88 lab=in2}
C {lab_pin.sym} 1520 300 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1520 330 0 1 {name=l90 lab=in2b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=MNI2 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 370 0 1 {name=l91 lab=in2b}
C {lab_pin.sym} 1480 400 0 0 {name=l92 lab=in2}
C {lab_pin.sym} 1520 400 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1520 430 0 1 {name=l94 lab=ns2}
C {capa.sym} 1450 500 0 0 {name=CBL4 m=1 value=1.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1450 470 0 1 {name=l120 lab=plate4}
C {lab_pin.sym} 1450 530 0 1 {name=l121 lab=vss}
T {bottom-plate estimate of the tap-4 load} 1430 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 500 0 0 {name=MNG2 W=8.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 470 0 1 {name=l130 lab=ns2}
C {lab_pin.sym} 1480 500 0 0 {name=l131 lab=sel2}
C {lab_pin.sym} 1520 500 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1520 530 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPG2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 270 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l135 lab=sel2}
C {lab_pin.sym} 1620 300 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1620 330 0 1 {name=l137 lab=in2b}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=MPI4 W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 270 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1680 300 0 0 {name=l151 lab=in4}
C {lab_pin.sym} 1720 300 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 1720 330 0 1 {name=l153 lab=in4b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 400 0 0 {name=MNI4 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 370 0 1 {name=l154 lab=in4b}
C {lab_pin.sym} 1680 400 0 0 {name=l155 lab=in4}
C {lab_pin.sym} 1720 400 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 1720 430 0 1 {name=l157 lab=ns4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 500 0 0 {name=MNG4 W=8.0 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 470 0 1 {name=l158 lab=ns4}
C {lab_pin.sym} 1680 500 0 0 {name=l159 lab=sel4}
C {lab_pin.sym} 1720 500 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 1720 530 0 1 {name=l161 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MPG4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 270 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l163 lab=sel4}
C {lab_pin.sym} 1820 300 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 1820 330 0 1 {name=l165 lab=in4b}
