dly_tune power-down: rails parked at one level, en low
* includes
.include ../../build/sch/dly_stage.spice
.include ../../build/sch/tap_mux.spice
.include ../../build/sch/keeper.spice
.include ../../spice/dly_tune.spice

* options
.options method=gear

* parameters
.csparam supply={vdd}

* sources
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
ven en 0 0
vtap4 tap4 0 {vdd}
vtap3 tap3 0 0
vtap2 tap2 0 0
vtap1 tap1 0 0
vcap5 cap5 0 0
vcap4 cap4 0 0
vcap3 cap3 0 0
vcap2 cap2 0 0
vcap1 cap1 0 0
vcap0 cap0 0 0
* both rails parked at the same level, as the input buffer leaves them
vclkp clkp 0 0
vclkn clkn 0 0

* driver: a copy of the fine delay's pseudo-differential inverter, its keeper off too
xdp inp clkp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdn inp clkp 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdpb inn clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xdnb inn clkn 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdkeep en inp inn vdd 0 keeper

* DUT
xdut inp inn en outp outn tap4 tap3 tap2 tap1 cap5 cap4 cap3 cap2 cap1 cap0 vdut 0 dly_tune

* loads
xlp loadp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xln loadp outp 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlpb loadn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xlnb loadn outn 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwp outp 0 18f
cwn outn 0 18f

* measures
* Idle current is taken from a transient (an operating point can hide a wrong state): the
* element's supply averaged over the last 20 ns, with both input levels, codes 0 and 63 and taps
* 1 and 4.
.save i(vdut) v(outp) v(outn)

* control
.control
let worst_low = 0
let worst_high = 0
foreach level 0 1
  foreach code 0 63
    foreach tap 1 4
      alter vtap4 dc = ($tap eq 4) * supply
      alter vtap1 dc = ($tap eq 1) * supply
      alter vclkp dc = (1 - $level) * supply
      alter vclkn dc = (1 - $level) * supply
      alter vcap5 dc = ($code / 63) * supply
      alter vcap4 dc = ($code / 63) * supply
      alter vcap3 dc = ($code / 63) * supply
      alter vcap2 dc = ($code / 63) * supply
      alter vcap1 dc = ($code / 63) * supply
      alter vcap0 dc = ($code / 63) * supply
      tran 100p 30n
      meas tran iavg avg i(vdut) from=10n to=30n > /dev/null
      meas tran outp_level find v(outp) at=30n > /dev/null
      meas tran outn_level find v(outn) at=30n > /dev/null
      let ipark = abs(iavg) * 1e6
      echo point inputs_high $level code $code tap $tap ipark_ua $&ipark outp_v $&outp_level outn_v $&outn_level
      if $level
        let worst_high = worst_high + (ipark gt worst_high) * (ipark - worst_high)
      else
        let worst_low = worst_low + (ipark gt worst_low) * (ipark - worst_low)
      end
      destroy all
    end
  end
end
echo "ipark_inputs_low_ua = $&worst_low"
echo "ipark_inputs_high_ua = $&worst_high"
.endc
.end
