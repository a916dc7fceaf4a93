* NORSA first wake-up after power-up, with the sequencer in d_cosim
.include spice/norsa.spice
.include benches/detector.spice
.include benches/driver.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* The reference channels run from steady rails. The power-up channels have rails of their own
* that ramp from 0 V in ramp, so their operating point has every node at 0 V.
.param ramp=1u
.csparam ramp_c={ramp}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vdda_up vdda_up 0 pwl(0 0 {ramp} {vdd})
vddd_up vddd_up 0 pwl(0 0 {ramp} {vddd})

* CLOCK AND PD
* The clock starts once the ramp has ended, so that a slow ramp costs no clock edges, and stops
* two periods after ready, as in the wake bench. pd is high from the start and falls 0.1 of a
* period after a clock edge, 5.6 periods after the ramp ends. The power-up channels take pd
* through a driver on their own VDDD, so it rises with that rail, as the datasheet's power-up
* rule asks.
.param period=1u
.param start={ramp}
.param pd_fall={start+5.6*period}
vclock clockin 0 pulse(0 {vddd} {start+period/2} 3n 3n {period/2-3n} {period} 26)
vpd pdin 0 pwl(0 {vddd} {pd_fall} {vddd} {pd_fall+3n} 0)
xclock clockin clk vddd driver
xpd pdin pd vddd driver
xpd_up pdin pd_up vddd_up driver

* SEQUENCER
* The sequencer's flip-flops are reset by the first clock edge with pd high. Until then enable
* holds rst_core and rst high and blf and ready low, the state of power-down.
ehalf half 0 vddd 0 0.5
venable enablein 0 pwl(0 0 {start+period} 0 {start+period+3n} {vddd})
asense [%vd(clk half) %vd(pd half) %vd(enablein half)] [clk_d pd_d enable_d] sense
.model sense adc_bridge in_low=-1m in_high=-1m
asequencer [clk_d pd_d] [core_d rst_d ready_d blf_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/norsa_seq.vvp"]
adisable enable_d disable_d invert
.model invert d_inverter
acoregate [core_d disable_d] core_g hold
arstgate [rst_d disable_d] rst_g hold
.model hold d_or
areadygate [ready_d enable_d] ready_g gate
ablfgate [blf_d enable_d] blf_g gate
.model gate d_and
adrive [core_g rst_g ready_g blf_g] [core_a rst_a ready_a blf_a] drive
.model drive dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
xready ready_a 0 0 vddd vddd ready sky130_fd_sc_hd__buf_2
cready ready 0 20f
xcore_up core_a 0 0 vddd_up vddd_up rst_core_up sky130_fd_sc_hd__buf_2
xrst_up rst_a 0 0 vddd_up vddd_up rst_up sky130_fd_sc_hd__buf_2
xblf_up blf_a 0 0 vddd_up vddd_up blf_up sky130_fd_sc_hd__buf_2

* POWER-UP CHANNELS
* The diode leaks only once its bias is up, so the leakage ramps with the rails.
xdet_powerup1 vin_powerup1 detector il=0 q1=0 q2=0
ileak_powerup1 0 vin_powerup1 pwl(0 0 {ramp} 1n)
xdut_powerup1 vdda_up 0 vin_powerup1 vout_powerup1 pd_up rst_core_up rst_up blf_up norsa
cload_powerup1 vout_powerup1 0 2p
xdet_powerup10 vin_powerup10 detector il=0 q1=0 q2=0
ileak_powerup10 0 vin_powerup10 pwl(0 0 {ramp} 10n)
xdut_powerup10 vdda_up 0 vin_powerup10 vout_powerup10 pd_up rst_core_up rst_up blf_up norsa
cload_powerup10 vout_powerup10 0 2p

* REFERENCE CHANNELS
* Enabled from the start with rst and blf low, so their output is the working rest level at
* each leakage, which the woken channels are judged against.
vlow lowin 0 0
xlow lowin low vddd driver
xdet_rest1 vin_rest1 detector il=1n q1=0 q2=0
xdut_rest1 vdda 0 vin_rest1 vout_rest1 low low low low norsa
cload_rest1 vout_rest1 0 2p
xdet_rest10 vin_rest10 detector il=10n q1=0 q2=0
xdut_rest10 vdda 0 vin_rest10 vout_rest10 low low low low norsa
cload_rest10 vout_rest10 0 2p

.control
save v(pd) v(half) v(ready) v(vout_powerup1) v(vout_powerup10) v(vout_rest1) v(vout_rest10)
* ready comes 23.5 periods after the ramp ends, so the run watches some 61 us after it
let stop = ramp_c + 84.9e-6
let tstop = ramp_c + 85e-6
* the wake bench's step and solver, through the ramp too: with a largest step of 1 us and a
* breakpoint every 40 ns from the end of the ramp, Icarus in d_cosim refused a step back in time
* at ready (200 us ramp, ss_cold)
option klu
tran 5n $&tstop 0 40n

* REST LEVELS
meas tran rest1 find v(vout_rest1) at=0
meas tran rest10 find v(vout_rest10) at=0
let ref1 = abs(v(vout_rest1) - rest1)
let ref10 = abs(v(vout_rest10) - rest10)
meas tran ref1_drift max ref1 from=0 to=$&stop
meas tran ref10_drift max ref10 from=0 to=$&stop
let reference_drift_mv = max(ref1_drift, ref10_drift) * 1e3

* SEQUENCE
meas tran pd_fall when v(pd)=v(half) fall=1 from=1u to=$&stop
meas tran ready_rise when v(ready)=v(half) rise=1 from=1u to=$&stop
let ready_us = (ready_rise - pd_fall) * 1e6

* SETTLING
* For each woken channel: the last time its output enters the 5 mV band about the working rest
* level, the end of the run if it is outside the band there, its error at ready and the largest
* error from ready to the end of the run.
foreach leakage 1 10
foreach start powerup
  set channel = {$start}{$leakage}
  let rest = rest{$leakage}
  let error = abs(v(vout_$channel) - rest) - 5e-3
  let settle = stop
  meas tran settle when error=0 cross=LAST from=$&pd_fall to=$&stop
  meas tran end_error find error at=$&stop
  if end_error > 0
    let settle = stop
  end
  let settle_us = (settle - pd_fall) * 1e6
  let wake_us = ready_us
  if settle_us > ready_us
    let wake_us = settle_us
  end
  let margin_us = ready_us - settle_us
  meas tran at_ready find v(vout_$channel) at=$&ready_rise
  meas tran worst max error from=$&ready_rise to=$&stop
  let residue_mv = (at_ready - rest) * 1e3
  let after_ready_mv = (worst + 5e-3) * 1e3
  echo "wake_{$start}_us = $&wake_us"
  echo "margin_{$start}_us = $&margin_us"
  echo "residue_{$start}_{$leakage}na_mv = $&residue_mv"
  echo "after_ready_{$start}_{$leakage}na_mv = $&after_ready_mv"
end
end

echo "ready_us = $&ready_us"
echo "reference_drift_mv = $&reference_drift_mv"
echo "rest_1na_v = $&rest1"
echo "rest_10na_v = $&rest10"
.endc
.end
