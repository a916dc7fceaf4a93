* NORSA peak gain at 2 fC and 15 fC and peaking time, 1 nA leakage, and its spread up to 10 nA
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

* CHANNEL
xdet vin detector il=1n q1=2f t1=5u q2=15f t2=25u
xdut vdda 0 vin vout pd rst rst blf norsa
cload vout 0 2p
xdet10 vin10 detector il=10n q1=2f t1=5u q2=15f t2=25u
xdut10 vdda 0 vin10 vout10 pd rst rst blf norsa
cload10 vout10 0 2p

.control
save v(vout) v(vout10) v(xdut.vbl) v(vin) v(xdut.csa) v(xdut.x) v(xdut.vgf) v(xdut.o) v(xdut.vrep)
* The operating point starts the channel settled, so the first pulse comes at 5 us. A 10 ns
* largest step keeps the gains within 0.2% and the peaking time within 1 ns of a 2 ns run at tt.
option klu
tran 10n 29u 0 10n

* REST LEVELS
meas tran vin_v find v(vin) at=4u
meas tran csa_v find v(xdut.csa) at=4u
meas tran x_v find v(xdut.x) at=4u
meas tran vgf_v find v(xdut.vgf) at=4u
meas tran o_v find v(xdut.o) at=4u
meas tran vout_v find v(vout) at=4u

* 2 FC PULSE
meas tran base2 avg v(vout) from=3u to=5u
meas tran peak2 max v(vout) from=5u to=9u
let slope = deriv(v(vout))
meas tran tpeak2 when slope=0 fall=1 from=5.1u to=9u
let gain_2fc = (peak2 - base2) / 2e-15 * 1e-12
let peak_ns = (tpeak2 - 5.011e-6) * 1e9

* 15 FC PULSE
meas tran base15 avg v(vout) from=23u to=25u
meas tran peak15 max v(vout) from=25u to=29u
let gain_15fc = (peak15 - base15) / 15e-15 * 1e-12
meas tran csa_min_v min v(xdut.csa) from=25u to=29u
meas tran o_max_v max v(xdut.o) from=25u to=29u
meas tran vout_max_v max v(vout) from=25u to=29u
meas tran x_hi max v(xdut.x) from=25u to=27u
meas tran x_lo min v(xdut.x) from=25u to=27u
let x_swing_mv = (x_hi - x_lo) * 1e3

* 10 NA CHANNEL
meas tran base2_10na avg v(vout10) from=3u to=5u
meas tran peak2_10na max v(vout10) from=5u to=9u
meas tran base15_10na avg v(vout10) from=23u to=25u
meas tran peak15_10na max v(vout10) from=25u to=29u
let gain_2fc_10na = (peak2_10na - base2_10na) / 2e-15 * 1e-12
let gain_15fc_10na = (peak15_10na - base15_10na) / 15e-15 * 1e-12

* SPREAD OF THE FOUR GAINS
let gains = vector(4)
let gains[0] = gain_2fc
let gains[1] = gain_15fc
let gains[2] = gain_2fc_10na
let gains[3] = gain_15fc_10na
let gain_spread_pct = 100 * (vecmax(gains) / vecmin(gains) - 1)

* BASELINE AGAINST LEAKAGE
let baseline_leakage_mv = (base2_10na - base2) * 1e3
meas tran vbl_v find v(xdut.vbl) at=4u

echo "gain_2fc = $&gain_2fc"
echo "gain_15fc = $&gain_15fc"
echo "peak_ns = $&peak_ns"
echo "vin_v = $&vin_v"
echo "csa_v = $&csa_v"
echo "x_v = $&x_v"
echo "vgf_v = $&vgf_v"
echo "o_v = $&o_v"
echo "vout_v = $&vout_v"
echo "csa_min_v = $&csa_min_v"
echo "o_max_v = $&o_max_v"
echo "vout_max_v = $&vout_max_v"
echo "x_swing_mv = $&x_swing_mv"
echo "gain_2fc_10na = $&gain_2fc_10na"
echo "gain_15fc_10na = $&gain_15fc_10na"
echo "gain_spread_pct = $&gain_spread_pct"
echo "baseline_leakage_mv = $&baseline_leakage_mv"
echo "vbl_v = $&vbl_v"
.endc
.end
