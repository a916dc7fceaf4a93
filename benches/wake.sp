* NORSA wake-up from power-down to ready, with the sequencer in d_cosim, at 1 nA and 10 nA
.include spice/norsa.spice
.include benches/detector.spice
.include benches/driver.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* CLOCK AND PD
* pd falls 0.9 of a period before a clock edge, which gives the longest synchronisation
.param period=1u
vclock clockin 0 pulse(0 {vddd} {period/2} 3n 3n {period/2-3n} {period})
vpd pdin 0 pwl(0 {vddd} {5.6*period} {vddd} {5.6*period+3n} 0)
xclock clockin clk vddd driver
xpd pdin pd vddd driver

* SEQUENCER
* The bridges switch at half of VDDD, as the kit's logic does.
ehalf half 0 vddd 0 0.5
asense [%vd(clk half) %vd(pd half)] [clk_d pd_d] sense
.model sense adc_bridge in_low=-1m in_high=-1m
asequencer [clk_d pd_d] [rst_d ready_d blf_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/norsa_seq.vvp"]
adrive [rst_d ready_d blf_d] [rst_a ready_a blf_a] drive
.model drive dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
xrst rst_a 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
xready ready_a 0 0 vddd vddd ready sky130_fd_sc_hd__buf_2
xblf blf_a 0 0 vddd vddd blf sky130_fd_sc_hd__buf_2
cready ready 0 20f

* CHANNELS
* Two channels share the sequencer, one at each end of the leakage range.
xdet1 vin1 detector il=1n q1=0 q2=0
xdut1 vdda 0 vin1 vout1 pd rst blf norsa
cload1 vout1 0 2p
xdet10 vin10 detector il=10n q1=0 q2=0
xdut10 vdda 0 vin10 vout10 pd rst blf norsa
cload10 vout10 0 2p

* REST REFERENCES
* Two more channels stay enabled with rst and blf low from the start, so the operating point that
* the transient starts from is the settled rest level, with the holder in its working mode.
vrest restin 0 0
xrestpd restin pd_rest vddd driver
xrestrst restin rst_rest vddd driver
xrestblf restin blf_rest vddd driver
xdetr1 vinr1 detector il=1n q1=0 q2=0
xref1 vdda 0 vinr1 voutr1 pd_rest rst_rest blf_rest norsa
cloadr1 voutr1 0 2p
xdetr10 vinr10 detector il=10n q1=0 q2=0
xref10 vdda 0 vinr10 voutr10 pd_rest rst_rest blf_rest norsa
cloadr10 voutr10 0 2p

.control
save v(pd) v(half) v(rst) v(ready) v(blf) v(vout1) v(vout10) v(voutr1) v(voutr10) v(xdut1.vgf) v(xdut10.vgf) v(xdut10.csa)
let stop = 55.9e-6
tran 5n 56u 0 5n
meas tran pd_fall when v(pd)=v(half) fall=1 from=1u to=$&stop
meas tran rst_fall when v(rst)=v(half) fall=1 from=1u to=$&stop
meas tran ready_rise when v(ready)=v(half) rise=1 from=1u to=$&stop
meas tran blf_rise when v(blf)=v(half) rise=1 from=1u to=$&stop
meas tran blf_fall when v(blf)=v(half) fall=1 from=1u to=$&stop
let ready_us = (ready_rise - pd_fall) * 1e6
let rst_us = (rst_fall - pd_fall) * 1e6
let blf_us = (blf_fall - blf_rise) * 1e6

* REST LEVELS
* The settled rest level is the reference channels' operating point. Their drift over the run
* shows that the operating point had converged.
meas tran rest1 find v(voutr1) at=0
meas tran rest1_hi max v(voutr1) from=0 to=$&stop
meas tran rest1_lo min v(voutr1) from=0 to=$&stop
meas tran rest10 find v(voutr10) at=0
meas tran rest10_hi max v(voutr10) from=0 to=$&stop
meas tran rest10_lo min v(voutr10) from=0 to=$&stop
let drift1 = max(abs(rest1_hi - rest1), abs(rest1 - rest1_lo)) * 1e3
let drift10 = max(abs(rest10_hi - rest10), abs(rest10 - rest10_lo)) * 1e3

* SETTLING
* An output still outside its band at the end of the run counts as settling at the end.
let error1 = abs(v(vout1) - rest1) - 5e-3
meas tran settle1 when error1=0 cross=LAST from=1u to=$&stop
meas tran end_error1 find error1 at=$&stop
if end_error1 > 0
  let settle1 = stop
end
let settle1_us = (settle1 - pd_fall) * 1e6
let wake1_us = ready_us
if settle1_us > ready_us
  let wake1_us = settle1_us
end
meas tran vgf1_v find v(xdut1.vgf) at=ready_rise

let error10 = abs(v(vout10) - rest10) - 5e-3
meas tran settle10 when error10=0 cross=LAST from=1u to=$&stop
meas tran end_error10 find error10 at=$&stop
if end_error10 > 0
  let settle10 = stop
end
let settle10_us = (settle10 - pd_fall) * 1e6
let wake10_us = ready_us
if settle10_us > ready_us
  let wake10_us = settle10_us
end
meas tran vgf10_v find v(xdut10.vgf) at=ready_rise
meas tran csa10_min_v min v(xdut10.csa) from=$&rst_fall to=$&stop

* READY AFTER SETTLING
let margin1_us = ready_us - settle1_us
let margin10_us = ready_us - settle10_us
meas tran vout1_ready find v(vout1) at=ready_rise
meas tran vout10_ready find v(vout10) at=ready_rise
let residue1_mv = (vout1_ready - rest1) * 1e3
let residue10_mv = (vout10_ready - rest10) * 1e3

echo "wake_us = $&wake1_us"
echo "wake_us = $&wake10_us"
echo "ready_us = $&ready_us"
echo "rst_us = $&rst_us"
echo "blf_us = $&blf_us"
echo "settle_1na_us = $&settle1_us"
echo "settle_10na_us = $&settle10_us"
echo "ready_margin_us = $&margin1_us"
echo "ready_margin_us = $&margin10_us"
echo "residue_1na_mv = $&residue1_mv"
echo "residue_10na_mv = $&residue10_mv"
echo "rest_drift_mv = $&drift1"
echo "rest_drift_mv = $&drift10"
echo "rest_1na_v = $&rest1"
echo "rest_10na_v = $&rest10"
echo "vgf_ready_1na_v = $&vgf1_v"
echo "vgf_ready_10na_v = $&vgf10_v"
echo "csa_min_10na_v = $&csa10_min_v"
.endc
.end
