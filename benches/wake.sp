* NORSA wake-up from power-down to ready, with the sequencer in d_cosim, at 1 nA and 10 nA
.include spice/norsa.spice
.include benches/detector.spice
.include benches/driver.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* CLOCK AND PD
* The run starts enabled with rst and blf low, so that its operating point is the channel's own
* rest level with the holder in its working mode, mismatch included. pd then holds the channel
* down for 5.1 us and falls 0.9 of a period before a clock edge, which gives the longest
* synchronisation.
.param period=1u
* The clock stops two periods after ready, when the sequencer holds every output, because its
* edges took a third of the run time.
vclock clockin 0 pulse(0 {vddd} {period/2} 3n 3n {period/2-3n} {period} 26)
vpd pdin 0 pwl(0 0 {0.5*period} 0 {0.5*period+3n} {vddd} {5.6*period} {vddd} {5.6*period+3n} 0)
xclock clockin clk vddd driver
xpd pdin pd vddd driver

* SEQUENCER
* The bridges switch at half of VDDD, as the kit's logic does. The sequencer's flip-flops have
* seen no reset at the operating point, so enable holds its outputs low until pd has reset them.
ehalf half 0 vddd 0 0.5
venable enablein 0 pwl(0 0 {period} 0 {period+3n} {vddd})
asense [%vd(clk half) %vd(pd half) %vd(enablein half)] [clk_d pd_d enable_d] sense
.model sense adc_bridge in_low=-1m in_high=-1m
asequencer [clk_d pd_d] [core_d rst_d ready_d blf_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/norsa_seq.vvp"]
acoregate [core_d enable_d] core_g gate
arstgate [rst_d enable_d] rst_g gate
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

* CHANNELS
* Two channels share the sequencer, one at each end of the leakage range.
xdet1 vin1 detector il=1n q1=0 q2=0
xdut1 vdda 0 vin1 vout1 pd rst_core rst blf norsa
cload1 vout1 0 2p
xdet10 vin10 detector il=10n q1=0 q2=0
xdut10 vdda 0 vin10 vout10 pd rst_core rst blf norsa
cload10 vout10 0 2p

.control
save v(pd) v(half) v(rst) v(ready) v(blf) v(vout1) v(vout10) v(xdut1.vbl) v(xdut10.vbl) v(xdut1.vgf) v(xdut10.vgf) v(xdut10.csa)
let stop = 63.9e-6
* 40 ns largest step and KLU: the margins within 0.01 us of a 20 ns run at ss_cold, 0.7 of the time
option klu
tran 5n 64u 0 40n

* REST LEVELS
* The holder holds vout at vbl plus its offset, so a rest level far from vbl would show an
* operating point that did not converge.
meas tran rest1 find v(vout1) at=0
meas tran rest10 find v(vout10) at=0
meas tran vbl1 find v(xdut1.vbl) at=0
meas tran vbl10 find v(xdut10.vbl) at=0
let held1_mv = (rest1 - vbl1) * 1e3
let held10_mv = (rest10 - vbl10) * 1e3

* SEQUENCE
meas tran pd_fall when v(pd)=v(half) fall=1 from=5u to=$&stop
meas tran rst_fall when v(rst)=v(half) fall=1 from=5u to=$&stop
meas tran ready_rise when v(ready)=v(half) rise=1 from=5u to=$&stop
meas tran blf_rise when v(blf)=v(half) rise=1 from=5u to=$&stop
meas tran blf_fall when v(blf)=v(half) fall=1 from=5u to=$&stop
let ready_us = (ready_rise - pd_fall) * 1e6
let rst_us = (rst_fall - pd_fall) * 1e6
let blf_us = (blf_fall - blf_rise) * 1e6

* SETTLING
* An output still outside its band at the end of the run counts as settling at the end.
let error1 = abs(v(vout1) - rest1) - 5e-3
meas tran settle1 when error1=0 cross=LAST from=5.6u to=$&stop
meas tran end_error1 find error1 at=$&stop
if end_error1 > 0
  let settle1 = stop
end
let settle1_us = (settle1 - pd_fall) * 1e6
let wake1_us = ready_us
if settle1_us > ready_us
  let wake1_us = settle1_us
end

let error10 = abs(v(vout10) - rest10) - 5e-3
meas tran settle10 when error10=0 cross=LAST from=5.6u to=$&stop
meas tran end_error10 find error10 at=$&stop
if end_error10 > 0
  let settle10 = stop
end
let settle10_us = (settle10 - pd_fall) * 1e6
let wake10_us = ready_us
if settle10_us > ready_us
  let wake10_us = settle10_us
end

* AT AND AFTER READY
let margin1_us = ready_us - settle1_us
let margin10_us = ready_us - settle10_us
let before = ready_rise - 1e-6
let after = ready_rise + 40e-6
let release = rst_fall + 0.1e-6
meas tran vout1_ready find v(vout1) at=ready_rise
meas tran vout10_ready find v(vout10) at=ready_rise
meas tran vout1_before find v(vout1) at=$&before
meas tran vout10_before find v(vout10) at=$&before
let drift1 = abs(v(vout1) - rest1)
let drift10 = abs(v(vout10) - rest10)
meas tran worst1 max drift1 from=$&ready_rise to=$&after
meas tran worst10 max drift10 from=$&ready_rise to=$&after
meas tran start1 find v(vout1) at=$&release
meas tran start10 find v(vout10) at=$&release
meas tran vgf1_v find v(xdut1.vgf) at=ready_rise
meas tran vgf10_v find v(xdut10.vgf) at=ready_rise
meas tran csa10_min_v min v(xdut10.csa) from=$&rst_fall to=$&stop
let residue1_mv = (vout1_ready - rest1) * 1e3
let residue10_mv = (vout10_ready - rest10) * 1e3
let slope1_mv_us = (vout1_ready - vout1_before) * 1e3
let slope10_mv_us = (vout10_ready - vout10_before) * 1e3
let worst1_mv = worst1 * 1e3
let worst10_mv = worst10 * 1e3
let start1_mv = (start1 - rest1) * 1e3
let start10_mv = (start10 - rest10) * 1e3

echo "wake_us = $&wake1_us"
echo "wake_us = $&wake10_us"
echo "ready_margin_us = $&margin1_us"
echo "ready_margin_us = $&margin10_us"
echo "ready_us = $&ready_us"
echo "rst_us = $&rst_us"
echo "blf_us = $&blf_us"
echo "settle_1na_us = $&settle1_us"
echo "settle_10na_us = $&settle10_us"
echo "residue_1na_mv = $&residue1_mv"
echo "residue_10na_mv = $&residue10_mv"
echo "slope_1na_mv_us = $&slope1_mv_us"
echo "slope_10na_mv_us = $&slope10_mv_us"
echo "after_ready_1na_mv = $&worst1_mv"
echo "after_ready_10na_mv = $&worst10_mv"
echo "start_1na_mv = $&start1_mv"
echo "start_10na_mv = $&start10_mv"
echo "rest_held_mv = $&held1_mv"
echo "rest_held_mv = $&held10_mv"
echo "rest_1na_v = $&rest1"
echo "rest_10na_v = $&rest10"
echo "vgf_ready_1na_v = $&vgf1_v"
echo "vgf_ready_10na_v = $&vgf10_v"
echo "csa_min_10na_v = $&csa10_min_v"
.endc
.end
