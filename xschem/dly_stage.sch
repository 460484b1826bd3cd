v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverter into a binary bank of 1 x 1 um MIM units (2.6 fF each at typical).
Each bit's bottom plates go to vss through its own NMOS.} -420 -560 0 0 0.25 0.25 {}
T {driver: the R of the RC, its sources on vdrv
so that a stage can be stopped;
about 2.4 ps a unit at tt;
Wp = 3 Wn evens rise
and fall; two fingers
drawn as separate
devices (nf = 1)} -60 -260 0 0 0.25 0.25 {}
T {1 unit} 140 -260 0 0 0.25 0.25 {}
T {2 units} 300 -260 0 0 0.25 0.25 {}
T {4 units} 460 -260 0 0 0.25 0.25 {}
T {8 units} 620 -260 0 0 0.25 0.25 {}
T {16 units} 780 -260 0 0 0.25 0.25 {}
T {32 units} 940 -260 0 0 0.25 0.25 {}
T {Switch width per unit is about 0.1 um, with long L on bits 0 and 1 where 0.42 um is the
narrowest switch. Bit 2 is widened to 0.5 and bits 4 and 5 narrowed to 1.4 and 2.8 because
narrow switches are weaker than their W/L: this evens the bit weights at ss_hot, where the
switch RC is closest to the edge time, and keeps every step positive at ff.
Off switches load out through their drains, so none is wider than needed.} 120 -100 0 0 0.25 0.25 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=in}
C {opin.sym} -400 -400 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=cap5}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=cap4}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=cap3}
C {ipin.sym} -400 -240 0 0 {name=p6 lab=cap2}
C {ipin.sym} -400 -200 0 0 {name=p7 lab=cap1}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=cap0}
C {iopin.sym} -500 -120 0 0 {name=p11 lab=vdrv}
C {iopin.sym} -400 -120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=MP1 W=4.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -330 0 1 {name=l1 lab=vdrv}
C {lab_pin.sym} -120 -300 0 0 {name=l2 lab=in}
C {lab_pin.sym} -80 -300 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -80 -270 0 1 {name=l4 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -160 0 0 {name=MN1 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -190 0 1 {name=l5 lab=out}
C {lab_pin.sym} -120 -160 0 0 {name=l6 lab=in}
C {lab_pin.sym} -80 -160 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -80 -130 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -300 0 0 {name=C0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l9 lab=out}
C {lab_pin.sym} 120 -270 0 1 {name=l10 lab=plate0}
C {sky130_fd_pr/nfet_01v8.sym} 100 -160 0 0 {name=MS0 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -190 0 1 {name=l11 lab=plate0}
C {lab_pin.sym} 80 -160 0 0 {name=l12 lab=cap0}
C {lab_pin.sym} 120 -160 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 120 -130 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -300 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 -330 0 1 {name=l15 lab=out}
C {lab_pin.sym} 280 -270 0 1 {name=l16 lab=plate1}
C {sky130_fd_pr/nfet_01v8.sym} 260 -160 0 0 {name=MS1 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -190 0 1 {name=l17 lab=plate1}
C {lab_pin.sym} 240 -160 0 0 {name=l18 lab=cap1}
C {lab_pin.sym} 280 -160 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 280 -130 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -300 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 -330 0 1 {name=l21 lab=out}
C {lab_pin.sym} 440 -270 0 1 {name=l22 lab=plate2}
C {sky130_fd_pr/nfet_01v8.sym} 420 -160 0 0 {name=MS2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -190 0 1 {name=l23 lab=plate2}
C {lab_pin.sym} 400 -160 0 0 {name=l24 lab=cap2}
C {lab_pin.sym} 440 -160 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 440 -130 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=C3[7:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=l27 lab=out}
C {lab_pin.sym} 600 -270 0 1 {name=l28 lab=plate3}
C {sky130_fd_pr/nfet_01v8.sym} 580 -160 0 0 {name=MS3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 -190 0 1 {name=l29 lab=plate3}
C {lab_pin.sym} 560 -160 0 0 {name=l30 lab=cap3}
C {lab_pin.sym} 600 -160 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 600 -130 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -300 0 0 {name=C4[15:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 -330 0 1 {name=l33 lab=out}
C {lab_pin.sym} 760 -270 0 1 {name=l34 lab=plate4}
C {sky130_fd_pr/nfet_01v8.sym} 740 -160 0 0 {name=MS4 W=1.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 -190 0 1 {name=l35 lab=plate4}
C {lab_pin.sym} 720 -160 0 0 {name=l36 lab=cap4}
C {lab_pin.sym} 760 -160 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 760 -130 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -300 0 0 {name=C5[31:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l39 lab=out}
C {lab_pin.sym} 920 -270 0 1 {name=l40 lab=plate5}
C {sky130_fd_pr/nfet_01v8.sym} 900 -160 0 0 {name=MS5 W=2.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -190 0 1 {name=l41 lab=plate5}
C {lab_pin.sym} 880 -160 0 0 {name=l42 lab=cap5}
C {lab_pin.sym} 920 -160 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 -130 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -260 -300 0 0 {name=MP2 W=4.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -240 -330 0 1 {name=l45 lab=vdrv}
C {lab_pin.sym} -280 -300 0 0 {name=l46 lab=in}
C {lab_pin.sym} -240 -300 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -240 -270 0 1 {name=l48 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -260 -160 0 0 {name=MN2 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -240 -190 0 1 {name=l49 lab=out}
C {lab_pin.sym} -280 -160 0 0 {name=l50 lab=in}
C {lab_pin.sym} -240 -160 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -240 -130 0 1 {name=l52 lab=vss}
T {bottom-plate estimates, 0.3 fF a unit (met3 area
and fringe to substrate) until the bank is drawn} 150 20 0 0 0.25 0.25 {}
C {capa.sym} 150 -40 0 0 {name=CB0 m=1 value=0.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 150 -70 0 1 {name=l200 lab=plate0}
C {lab_pin.sym} 150 -10 0 1 {name=l201 lab=vss}
C {capa.sym} 310 -40 0 0 {name=CB1 m=1 value=0.6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 310 -70 0 1 {name=l202 lab=plate1}
C {lab_pin.sym} 310 -10 0 1 {name=l203 lab=vss}
C {capa.sym} 470 -40 0 0 {name=CB2 m=1 value=1.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 470 -70 0 1 {name=l204 lab=plate2}
C {lab_pin.sym} 470 -10 0 1 {name=l205 lab=vss}
C {capa.sym} 630 -40 0 0 {name=CB3 m=1 value=2.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 630 -70 0 1 {name=l206 lab=plate3}
C {lab_pin.sym} 630 -10 0 1 {name=l207 lab=vss}
C {capa.sym} 790 -40 0 0 {name=CB4 m=1 value=4.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 790 -70 0 1 {name=l208 lab=plate4}
C {lab_pin.sym} 790 -10 0 1 {name=l209 lab=vss}
C {capa.sym} 950 -40 0 0 {name=CB5 m=1 value=9.6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 950 -70 0 1 {name=l210 lab=plate5}
C {lab_pin.sym} 950 -10 0 1 {name=l211 lab=vss}
