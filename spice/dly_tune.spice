* dly_tune: tunable delay element, four RC stages a rail with a tap after each
.subckt dly_tune inp inn en outp outn tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0 vdd vss

* Every stage takes the whole code, so the spans of taps 1 to 4 grow as 1, 2, 3 and 4 while their
* code-0 delays grow far less. The span of a tap must stay below the shortest period at which it
* is chosen.

* p rail
xsp1 inp p1 cap5 cap4 cap3 cap2 cap1 cap0 vdd vdd vss dly_stage
xsp2 p1 p2 cap5 cap4 cap3 cap2 cap1 cap0 vdd vdd vss dly_stage
xsp3 p2 p3 cap5 cap4 cap3 cap2 cap1 cap0 vdd vdd vss dly_stage
xsp4 p3 p4 cap5 cap4 cap3 cap2 cap1 cap0 vdrv4 vdd vss dly_stage

* n rail
xsn1 inn n1 cap5 cap4 cap3 cap2 cap1 cap0 vdd vdd vss dly_stage
xsn2 n1 n2 cap5 cap4 cap3 cap2 cap1 cap0 vdd vdd vss dly_stage
xsn3 n2 n3 cap5 cap4 cap3 cap2 cap1 cap0 vdd vdd vss dly_stage
xsn4 n3 n4 cap5 cap4 cap3 cap2 cap1 cap0 vdrv4 vdd vss dly_stage

* Stage 4's drivers take their supply through a header that only tap 4 turns on. With taps 1
* to 3 the stage's output stays low and draws nothing, which saves its current at the 0.8 GHz
* lock. The header is wide, so it adds little to the stage's pull-up, and it is the same in DT1
* and DT2.
xhead4 vdrv4 tap4b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtap4b_p tap4b tap4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap4b_n tap4b tap4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* taps, each from its own rail; the multiplexer inverts taps 2 and 4 once more, so every tap
* inverts an even number of times. Each multiplexer also loads its tap-4 input while tap 4 is selected: that
* keeps tap 4 out of the band at ss, where its span would alias.
xmuxp p1 p2 p3 p4 tap4 tap3 tap2 tap1 outp vdd vss tap_mux
xmuxn n1 n2 n3 n4 tap4 tap3 tap2 tap1 outn vdd vss tap_mux

* en is unused: no keeper on the outputs (one cost about 15 ps at ss), and rails parked at one
* level draw nothing but leakage.
.ends
