* NORSA peak heights from 0.5 to 15 fC at 1 nA leakage, for the integral nonlinearity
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
* The detector model carries two pulses, so the six charges come from a bench source of the
* same 20 ns shape, 20 us apart, and the model gives the capacitance, leakage and shot noise.
xdet vin detector il=1n q1=0 q2=0
iq 0 vin pwl(0 0
+ 30u 0 {30u+2n} {0.5f/20n} {30u+20n} {0.5f/20n} {30u+22n} 0
+ 50u 0 {50u+2n} {1f/20n} {50u+20n} {1f/20n} {50u+22n} 0
+ 70u 0 {70u+2n} {2f/20n} {70u+20n} {2f/20n} {70u+22n} 0
+ 90u 0 {90u+2n} {4f/20n} {90u+20n} {4f/20n} {90u+22n} 0
+ 110u 0 {110u+2n} {8f/20n} {110u+20n} {8f/20n} {110u+22n} 0
+ 130u 0 {130u+2n} {15f/20n} {130u+20n} {15f/20n} {130u+22n} 0)
xdut vdda 0 vin vout pd rst rst blf norsa
cload vout 0 2p

.control
save v(vout)
tran 2n 136u 0 2n

* PEAK HEIGHTS IN MV
meas tran base_0p5fc avg v(vout) from=28u to=30u
meas tran peak_0p5fc max v(vout) from=30u to=34u
meas tran base_1fc avg v(vout) from=48u to=50u
meas tran peak_1fc max v(vout) from=50u to=54u
meas tran base_2fc avg v(vout) from=68u to=70u
meas tran peak_2fc max v(vout) from=70u to=74u
meas tran base_4fc avg v(vout) from=88u to=90u
meas tran peak_4fc max v(vout) from=90u to=94u
meas tran base_8fc avg v(vout) from=108u to=110u
meas tran peak_8fc max v(vout) from=110u to=114u
meas tran base_15fc avg v(vout) from=128u to=130u
meas tran peak_15fc max v(vout) from=130u to=134u
let height_0p5fc = (peak_0p5fc - base_0p5fc) * 1e3
let height_1fc = (peak_1fc - base_1fc) * 1e3
let height_2fc = (peak_2fc - base_2fc) * 1e3
let height_4fc = (peak_4fc - base_4fc) * 1e3
let height_8fc = (peak_8fc - base_8fc) * 1e3
let height_15fc = (peak_15fc - base_15fc) * 1e3

echo "height_0p5fc = $&height_0p5fc"
echo "height_1fc = $&height_1fc"
echo "height_2fc = $&height_2fc"
echo "height_4fc = $&height_4fc"
echo "height_8fc = $&height_8fc"
echo "height_15fc = $&height_15fc"
.endc
.end
