* dly_tune: tunable delay element, three RC stages a rail with a tap after each
.subckt dly_tune inp inn en outp outn tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0 vdd vss

* tap enables: a tap_inv held on is a plain inverter
xselb1 tap1 tap1b vdd vss vdd vss tap_inv
xselb2 tap2 tap2b vdd vss vdd vss tap_inv
xselb3 tap3 tap3b vdd vss vdd vss tap_inv

* p rail
xsp1 inp p1 cap5 cap4 cap3 cap2 cap1 cap0 vdd vss dly_stage
xsp2 p1 p2 cap5 cap4 cap3 cap2 cap1 cap0 vdd vss dly_stage
xsp3 p2 p3 cap5 cap4 cap3 cap2 cap1 cap0 vdd vss dly_stage

* n rail
xsn1 inn n1 cap5 cap4 cap3 cap2 cap1 cap0 vdd vss dly_stage
xsn2 n1 n2 cap5 cap4 cap3 cap2 cap1 cap0 vdd vss dly_stage
xsn3 n2 n3 cap5 cap4 cap3 cap2 cap1 cap0 vdd vss dly_stage

* taps; tap 2 takes the other rail's node, so that every tap inverts an even number of times.
* Tap 1 sets the shortest delay and gets four tap_inv units. Taps 2 and 3 get two each: their
* drains load tap 1's output, and two units still keep taps 1 and 2 overlapping at ff.
xtp1a p1 outp tap1 tap1b vdd vss tap_inv
xtp1b p1 outp tap1 tap1b vdd vss tap_inv
xtp1c p1 outp tap1 tap1b vdd vss tap_inv
xtp1d p1 outp tap1 tap1b vdd vss tap_inv
xtp2a n2 outp tap2 tap2b vdd vss tap_inv
xtp2b n2 outp tap2 tap2b vdd vss tap_inv
xtp3a p3 outp tap3 tap3b vdd vss tap_inv
xtp3b p3 outp tap3 tap3b vdd vss tap_inv

xtn1a n1 outn tap1 tap1b vdd vss tap_inv
xtn1b n1 outn tap1 tap1b vdd vss tap_inv
xtn1c n1 outn tap1 tap1b vdd vss tap_inv
xtn1d n1 outn tap1 tap1b vdd vss tap_inv
xtn2a p2 outn tap2 tap2b vdd vss tap_inv
xtn2b p2 outn tap2 tap2b vdd vss tap_inv
xtn3a n3 outn tap3 tap3b vdd vss tap_inv
xtn3b n3 outn tap3 tap3b vdd vss tap_inv

* en only disables the keeper: with both rails parked at one level nothing else draws current.
xkeep en outp outn vdd vss keeper
.ends
