* NORSA undershoot after a 15 fC pulse at 10 nA leakage and at 1 nA, and the recovery from 150 fC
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
xdet vin detector il=10n q1=15f t1=5u q2=0
xdut vdda 0 vin vout pd rst rst blf norsa
cload vout 0 2p
xdet1 vin1 detector il=1n q1=15f t1=5u q2=150f t2=27u
xdut1 vdda 0 vin1 vout1 pd rst rst blf norsa
cload1 vout1 0 2p

.control
save v(vout) v(vin) v(xdut.csa) v(xdut.x) v(xdut.vgf) v(xdut.o) v(vout1)
* The operating point starts the channels settled, so the first pulse comes at 5 us. A 10 ns
* largest step keeps both undershoots within 0.001 percentage points of a 2 ns run at tt. The
* recovery from 150 fC scatters over 0.7 us for largest steps from 1 to 10 ns, which is the
* accuracy of that figure.
option klu
tran 10n 45u 0 10n

* REST LEVELS AT 10 NA
meas tran vin_10n_v find v(vin) at=4u
meas tran csa_10n_v find v(xdut.csa) at=4u
meas tran vgf_10n_v find v(xdut.vgf) at=4u
meas tran o_10n_v find v(xdut.o) at=4u

* PULSE
meas tran base avg v(vout) from=3u to=5u
meas tran peak max v(vout) from=5u to=8u
meas tran tail_min min v(vout) from=5.5u to=25u
let height = peak - base
let depth = base - tail_min
if depth < 0
  let depth = 0
end
let undershoot_pct = 100 * depth / height
meas tran csa_min_10n_v min v(xdut.csa) from=5u to=8u
meas tran o_max_10n_v max v(xdut.o) from=5u to=8u
let vout_peak_v = peak

* 1 NA
meas tran base1 avg v(vout1) from=3u to=5u
meas tran peak1 max v(vout1) from=5u to=8u
meas tran tail1_min min v(vout1) from=5.5u to=25u
let depth1 = base1 - tail1_min
if depth1 < 0
  let depth1 = 0
end
let undershoot_1na_pct = 100 * depth1 / (peak1 - base1)

* RECOVERY FROM 150 FC
* An output still outside its band at the end of the run counts as recovering at the end.
let recovery_error = abs(v(vout1) - base1) - 5e-3
meas tran recovered when recovery_error=0 cross=LAST from=27u to=45u
meas tran end_recovery_error find recovery_error at=45u
if end_recovery_error > 0
  let recovered = 45e-6
end
let overload_recovery_us = (recovered - 27e-6) * 1e6
meas tran overload_min min v(vout1) from=27u to=45u
let overload_dip_mv = (base1 - overload_min) * 1e3

echo "undershoot_pct = $&undershoot_pct"
echo "vin_10n_v = $&vin_10n_v"
echo "csa_10n_v = $&csa_10n_v"
echo "vgf_10n_v = $&vgf_10n_v"
echo "o_10n_v = $&o_10n_v"
echo "csa_min_10n_v = $&csa_min_10n_v"
echo "o_max_10n_v = $&o_max_10n_v"
echo "vout_peak_v = $&vout_peak_v"
echo "undershoot_1na_pct = $&undershoot_1na_pct"
echo "overload_recovery_us = $&overload_recovery_us"
echo "overload_dip_mv = $&overload_dip_mv"
.endc
.end
