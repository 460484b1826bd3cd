* dly_tune: tunable delay element, four RC stages a rail with a tap after each
.subckt dly_tune inp inn en outp outn tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0 vdd vss

* Stages 1, 3 and 4 take the code as it is. Stage 2 takes it one bit down (half weight, LSB
* dropped, its 32-unit bit held off), so the spans of taps 1 to 4 grow as 1, 1.5, 2.5 and 3.5
* while their code-0 delays grow far less. The span of a tap must stay below the shortest period
* at which it is chosen.

* p rail
xsp1 inp p1 cap5 cap4 cap3 cap2 cap1 cap0 vdd vss dly_stage
xsp2 p1 p2 vss cap5 cap4 cap3 cap2 cap1 vdd vss dly_stage
xsp3 p2 p3 cap5 cap4 cap3 cap2 cap1 cap0 vdd vss dly_stage
xsp4 p3 p4 cap5 cap4 cap3 cap2 cap1 cap0 vdd vss dly_stage

* n rail
xsn1 inn n1 cap5 cap4 cap3 cap2 cap1 cap0 vdd vss dly_stage
xsn2 n1 n2 vss cap5 cap4 cap3 cap2 cap1 vdd vss dly_stage
xsn3 n2 n3 cap5 cap4 cap3 cap2 cap1 cap0 vdd vss dly_stage
xsn4 n3 n4 cap5 cap4 cap3 cap2 cap1 cap0 vdd vss dly_stage

* taps; taps 2 and 4 take the other rail's node, so that every tap inverts an even number of times.
* Each multiplexer also loads its tap-4 input while tap 4 is selected: that keeps tap 4 out of the
* band at ss, where its span would alias.
xmuxp p1 n2 p3 n4 tap4 tap3 tap2 tap1 outp vdd vss tap_mux
xmuxn n1 p2 n3 p4 tap4 tap3 tap2 tap1 outn vdd vss tap_mux

* en is unused: no keeper on the outputs (one cost about 15 ps at ss), and rails parked at one
* level draw nothing but leakage.
.ends
