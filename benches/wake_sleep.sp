* NORSA wake-up after a long power-down, with the sequencer in d_cosim
.include spice/norsa.spice
.include benches/detector.spice
.include benches/driver.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* CLOCK AND PD
* pd is high from the start and falls a fraction phase of a period after the third clock edge:
* 0.1 of a period, and mid-period, when ready comes earliest against the settling of the slow
* lines. The clock stops two periods after ready, as in the wake bench.
.param period=1u
.param phase=0.1
.param pd_fall={(2.5+phase)*period}
vclock clockin 0 pulse(0 {vddd} {period/2} 3n 3n {period/2-3n} {period} 23)
vpd pdin 0 pwl(0 {vddd} {pd_fall} {vddd} {pd_fall+3n} 0)
xclock clockin clk vddd driver
xpd pdin pd vddd driver

* SEQUENCER
* The sequencer's flip-flops are reset by the first clock edge with pd high. Until then enable
* holds rst_core and rst high and blf and ready low, the state of power-down.
ehalf half 0 vddd 0 0.5
venable enablein 0 pwl(0 0 {period} 0 {period+3n} {vddd})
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
xcore core_a 0 0 vddd vddd rst_core sky130_fd_sc_hd__buf_2
xrst rst_a 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
xready ready_a 0 0 vddd vddd ready sky130_fd_sc_hd__buf_2
xblf blf_a 0 0 vddd vddd blf sky130_fd_sc_hd__buf_2
cready ready 0 20f

* SLEEP CHANNELS
* They start from the operating point of power-down, where every node has the level that a
* sleep of more than a few milliseconds leaves.
xdet_sleep1 vin_sleep1 detector il=1n q1=0 q2=0
xdut_sleep1 vdda 0 vin_sleep1 vout_sleep1 pd rst_core rst blf norsa
cload_sleep1 vout_sleep1 0 2p
xdet_sleep10 vin_sleep10 detector il=10n q1=0 q2=0
xdut_sleep10 vdda 0 vin_sleep10 vout_sleep10 pd rst_core rst blf norsa
cload_sleep10 vout_sleep10 0 2p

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
save v(pd) v(half) v(ready) v(vout_sleep1) v(vout_sleep10) v(vout_rest1) v(vout_rest10)
* ready comes near 20.5 us, so the run watches some 63 us after it
let stop = 83.9e-6
* the wake bench's step and solver
option klu
tran 5n 84u 0 40n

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
foreach start sleep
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
