* NORSA wake-up from power-down to ready at 1 nA and 10 nA, waveforms for the datasheet curves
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
asequencer [clk_d pd_d] [core_d rst_d ready_d blf_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/norsa_seq.vvp"]
adrive [core_d rst_d ready_d blf_d] [core_a rst_a ready_a blf_a] drive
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
save v(pd) v(half) v(ready) v(vout1) v(vout10)
tran 5n 40u 0 5n
meas tran pd_fall when v(pd)=v(half) fall=1 from=1u to=10u
meas tran ready_rise when v(ready)=v(half) rise=1 from=5u to=40u
let ready_us = (ready_rise - pd_fall) * 1e6
echo "ready_us = $&ready_us"

set wr_singlescale
set wr_vecnames
linearize v(pd) v(ready) v(vout1) v(vout10)
wrdata wake.dat v(pd) v(ready) v(vout1) v(vout10)
.endc
.end
