* NORSA analog supply power, enabled and at rest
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
xdet vin detector il=1n q1=0 q2=0
xdut vdda 0 vin vout pd rst rst blf norsa
cload vout 0 2p

.control
save v(vout) v(vdda) i(vdda)
* The supply current is the same from 2 us to 30 us, so a short run is enough.
option klu
tran 10n 4u 0 10n
meas tran idda avg i(vdda) from=2u to=4u
meas tran vdda_v avg v(vdda) from=2u to=4u
let active_uw = -idda * vdda_v * 1e6
let idda_ua = -idda * 1e6
echo "active_uw = $&active_uw"
echo "idda_ua = $&idda_ua"
.endc
.end
