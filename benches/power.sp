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
xdut vdda 0 vin vout pd rst blf norsa
cload vout 0 2p

.control
save v(vout) v(vdda) i(vdda)
tran 5n 30u 0 5n
meas tran idda avg i(vdda) from=28u to=30u
meas tran vdda_v avg v(vdda) from=28u to=30u
let active_uw = -idda * vdda_v * 1e6
let idda_ua = -idda * 1e6
echo "active_uw = $&active_uw"
echo "idda_ua = $&idda_ua"
.endc
.end
