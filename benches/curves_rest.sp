* NORSA output baseline at rest against leakage from 0 to 20 nA, waveforms for the datasheet curves
.include spice/norsa.spice
.include benches/detector.spice
.include benches/driver.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pdin 0 0
vrst rstin 0 0
vblf blfin 0 0
xpd pdin pd vddd driver
xrst rstin rst vddd driver
xblf blfin blf vddd driver

* CHANNELS
* One channel a leakage, each named by its leakage in nA.
xdet0 vin0 detector il=0n q1=0 q2=0
xdut0 vdda 0 vin0 vout0 pd rst rst blf norsa
cload0 vout0 0 2p
xdet1 vin1 detector il=1n q1=0 q2=0
xdut1 vdda 0 vin1 vout1 pd rst rst blf norsa
cload1 vout1 0 2p
xdet2 vin2 detector il=2n q1=0 q2=0
xdut2 vdda 0 vin2 vout2 pd rst rst blf norsa
cload2 vout2 0 2p
xdet5 vin5 detector il=5n q1=0 q2=0
xdut5 vdda 0 vin5 vout5 pd rst rst blf norsa
cload5 vout5 0 2p
xdet10 vin10 detector il=10n q1=0 q2=0
xdut10 vdda 0 vin10 vout10 pd rst rst blf norsa
cload10 vout10 0 2p
xdet15 vin15 detector il=15n q1=0 q2=0
xdut15 vdda 0 vin15 vout15 pd rst rst blf norsa
cload15 vout15 0 2p
xdet20 vin20 detector il=20n q1=0 q2=0
xdut20 vdda 0 vin20 vout20 pd rst rst blf norsa
cload20 vout20 0 2p

.control
save v(vout0) v(vout1) v(vout2) v(vout5) v(vout10) v(vout15) v(vout20)
tran 5n 20u 0 5n
set wr_singlescale
set wr_vecnames
linearize v(vout0) v(vout1) v(vout2) v(vout5) v(vout10) v(vout15) v(vout20)
wrdata rest.dat v(vout0) v(vout1) v(vout2) v(vout5) v(vout10) v(vout15) v(vout20)
meas tran baseline0 avg v(vout0) from=18u to=20u
let baseline0_mv = baseline0 * 1e3
echo "baseline_0na_mv = $&baseline0_mv"
meas tran baseline1 avg v(vout1) from=18u to=20u
let baseline1_mv = baseline1 * 1e3
echo "baseline_1na_mv = $&baseline1_mv"
meas tran baseline2 avg v(vout2) from=18u to=20u
let baseline2_mv = baseline2 * 1e3
echo "baseline_2na_mv = $&baseline2_mv"
meas tran baseline5 avg v(vout5) from=18u to=20u
let baseline5_mv = baseline5 * 1e3
echo "baseline_5na_mv = $&baseline5_mv"
meas tran baseline10 avg v(vout10) from=18u to=20u
let baseline10_mv = baseline10 * 1e3
echo "baseline_10na_mv = $&baseline10_mv"
meas tran baseline15 avg v(vout15) from=18u to=20u
let baseline15_mv = baseline15 * 1e3
echo "baseline_15na_mv = $&baseline15_mv"
meas tran baseline20 avg v(vout20) from=18u to=20u
let baseline20_mv = baseline20 * 1e3
echo "baseline_20na_mv = $&baseline20_mv"
.endc
.end
