* NORSA output baseline at rest, 1 nA leakage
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
save v(vout) v(vin) v(xdut.vrep) v(xdut.x) v(xdut.o) v(xdut.vbl)
* The output is at rest from the operating point on (the same level at 3 us as at 29 us, also
* under mismatch), so a short run is enough.
option klu
tran 10n 4u 0 10n
meas tran baseline avg v(vout) from=2u to=4u
meas tran vin_vrep avg v(vin) from=2u to=4u
meas tran vrep_v avg v(xdut.vrep) from=2u to=4u
meas tran x_v avg v(xdut.x) from=2u to=4u
meas tran o_v avg v(xdut.o) from=2u to=4u
meas tran vbl_v avg v(xdut.vbl) from=2u to=4u
let vout_mv = baseline * 1e3
let vin_vrep_mv = (vin_vrep - vrep_v) * 1e3
let x_vrep_mv = (x_v - vrep_v) * 1e3
let holder_offset_mv = (baseline - vbl_v) * 1e3
let holder_offset_sq_mv2 = holder_offset_mv * holder_offset_mv
let vbl_mv = vbl_v * 1e3
echo "vout_mv = $&vout_mv"
echo "vin_vrep_mv = $&vin_vrep_mv"
echo "x_vrep_mv = $&x_vrep_mv"
echo "o_v = $&o_v"
echo "vbl_mv = $&vbl_mv"
echo "holder_offset_mv = $&holder_offset_mv"
echo "holder_offset_sq_mv2 = $&holder_offset_sq_mv2"
.endc
.end
