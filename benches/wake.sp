* NORSA wake-up from power-down to ready, with the sequencer in d_cosim, at 1 nA and 10 nA
.include spice/norsa.spice
.include benches/detector.spice
.include benches/driver.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* CLOCK AND PD
* pd falls 0.9 us before a clock edge, which gives the longest synchronisation
vclock clockin 0 pulse(0 {vddd} 0.5u 3n 3n 0.497u 1u)
vpd pdin 0 pwl(0 {vddd} 5.6u {vddd} 5.603u 0)
xclock clockin clk vddd driver
xpd pdin pd vddd driver

* SEQUENCER
* The bridges switch at half of VDDD, as the kit's logic does.
ehalf half 0 vddd 0 0.5
asense [%vd(clk half) %vd(pd half)] [clk_d pd_d] sense
.model sense adc_bridge in_low=-1m in_high=-1m
asequencer [clk_d pd_d] [rst_d ready_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/norsa_seq.vvp"]
adrive [rst_d ready_d] [rst_a ready_a] drive
.model drive dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
xrst rst_a 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
xready ready_a 0 0 vddd vddd ready sky130_fd_sc_hd__buf_2
cready ready 0 20f

* CHANNELS
* Two channels share the sequencer, one at each end of the leakage range.
xdet1 vin1 detector il=1n q1=0 q2=0
xdut1 vdda 0 vin1 vout1 pd rst norsa
cload1 vout1 0 2p
xdet10 vin10 detector il=10n q1=0 q2=0
xdut10 vdda 0 vin10 vout10 pd rst norsa
cload10 vout10 0 2p

.control
save v(pd) v(half) v(rst) v(ready) v(vout1) v(vout10) v(xdut1.vgf) v(xdut10.vgf) v(xdut10.csa)
tran 5n 90u 0 5n
meas tran pd_fall when v(pd)=v(half) fall=1 from=1u to=10u
meas tran rst_fall when v(rst)=v(half) fall=1 from=5u to=40u
meas tran ready_rise when v(ready)=v(half) rise=1 from=5u to=40u
let ready_us = (ready_rise - pd_fall) * 1e6
let rst_us = (rst_fall - pd_fall) * 1e6

* 1 NA
meas tran final1 avg v(vout1) from=85u to=90u
let error1 = abs(v(vout1) - final1) - 5e-3
meas tran settle1 when error1=0 cross=LAST from=5u to=90u
let settle1_us = (settle1 - pd_fall) * 1e6
let wake1_us = ready_us
if settle1_us > ready_us
  let wake1_us = settle1_us
end
meas tran vgf1_v find v(xdut1.vgf) at=ready_rise

* 10 NA
meas tran final10 avg v(vout10) from=85u to=90u
let error10 = abs(v(vout10) - final10) - 5e-3
meas tran settle10 when error10=0 cross=LAST from=5u to=90u
let settle10_us = (settle10 - pd_fall) * 1e6
let wake10_us = ready_us
if settle10_us > ready_us
  let wake10_us = settle10_us
end
meas tran vgf10_v find v(xdut10.vgf) at=ready_rise
meas tran csa10_min_v min v(xdut10.csa) from=16u to=90u

* READY AFTER SETTLING
let margin1_us = ready_us - settle1_us
let margin10_us = ready_us - settle10_us

echo "wake_us = $&wake1_us"
echo "wake_us = $&wake10_us"
echo "ready_us = $&ready_us"
echo "rst_us = $&rst_us"
echo "settle_1na_us = $&settle1_us"
echo "settle_10na_us = $&settle10_us"
echo "ready_margin_us = $&margin1_us"
echo "ready_margin_us = $&margin10_us"
echo "vgf_ready_1na_v = $&vgf1_v"
echo "vgf_ready_10na_v = $&vgf10_v"
echo "csa_min_10na_v = $&csa10_min_v"
.endc
.end
