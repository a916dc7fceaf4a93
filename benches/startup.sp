* NORSA beta-multiplier start-up after a 10 us supply ramp, pd held low
.include spice/norsa.spice
.include benches/detector.spice
.include benches/driver.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND CONTROLS
* Both rails ramp from zero together. pd is low from the start, the hardest case for the start-up.
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
vpd pdin 0 0
vrst rstin 0 0
xpd pdin pd vddd driver
xrst rstin rst vddd driver

* CHANNEL
xdet vin detector il=1n q1=0 q2=0
xdut vdda 0 vin vout pd rst norsa
cload vout 0 2p

.control
save v(xdut.xbias.vr) v(vdda) v(vout)
tran 5n 40u 0 5n

* The reference current is the drop across the beta-multiplier resistor, so its ratio to the
* final drop needs no resistor value.
meas tran vr_final avg v(xdut.xbias.vr) from=35u to=40u
let error = abs(v(xdut.xbias.vr) / vr_final - 1) - 0.02
meas tran settled when error=0 cross=LAST from=0 to=40u
let bias_us = (settled - 10e-6) * 1e6
if bias_us < 0
  let bias_us = 0
end

let settled_from_start_us = settled * 1e6
echo "bias_us = $&bias_us"
echo "settled_from_start_us = $&settled_from_start_us"
let vr_final_mv = vr_final * 1e3
echo "vr_final_mv = $&vr_final_mv"
.endc
.end
