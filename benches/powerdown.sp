* NORSA analog supply current in power-down
.include spice/norsa.spice
.include benches/detector.spice
.include benches/driver.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pdin 0 {vddd}
vrst rstin 0 {vddd}
vblf blfin 0 0
xpd pdin pd vddd driver
xrst rstin rst vddd driver
xblf blfin blf vddd driver

* CHANNEL
xdet vin detector il=10n q1=0 q2=0
xdut vdda 0 vin vout pd rst rst blf norsa
cload vout 0 2p

.control
save v(vout) v(vin) i(vdda)
* The supply current is the same from 2 us to 20 us, so a short run is enough.
option klu
tran 20n 4u 0 20n
meas tran idda avg i(vdda) from=2u to=4u
meas tran vout_pd_v max v(vout) from=2u to=4u
meas tran vin_pd_v max v(vin) from=2u to=4u
let ipd_na = -idda * 1e9
echo "ipd_na = $&ipd_na"
echo "vout_pd_v = $&vout_pd_v"
echo "vin_pd_v = $&vin_pd_v"
.endc
.end
