* NORSA output pulses from 0.5 to 15 fC at 1 nA leakage, waveform for the datasheet curves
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
* Six charges 10 us apart from a bench source of the detector's 20 ns shape.
xdet vin detector il=1n q1=0 q2=0
iq 0 vin pwl(0 0
+ 10u 0 {10u+2n} {0.5f/20n} {10u+20n} {0.5f/20n} {10u+22n} 0
+ 20u 0 {20u+2n} {1f/20n} {20u+20n} {1f/20n} {20u+22n} 0
+ 30u 0 {30u+2n} {2f/20n} {30u+20n} {2f/20n} {30u+22n} 0
+ 40u 0 {40u+2n} {4f/20n} {40u+20n} {4f/20n} {40u+22n} 0
+ 50u 0 {50u+2n} {8f/20n} {50u+20n} {8f/20n} {50u+22n} 0
+ 60u 0 {60u+2n} {15f/20n} {60u+20n} {15f/20n} {60u+22n} 0)
xdut vdda 0 vin vout pd rst rst blf norsa
cload vout 0 2p

.control
save v(vout)
tran 2n 70u 0 2n
set wr_singlescale
set wr_vecnames
linearize v(vout)
wrdata pulse.dat v(vout)

meas tran base_2fc avg v(vout) from=28u to=30u
meas tran peak_2fc max v(vout) from=30u to=34u
meas tran base_15fc avg v(vout) from=58u to=60u
meas tran peak_15fc max v(vout) from=60u to=64u
let gain_2fc = (peak_2fc - base_2fc) / 2e-15 * 1e-15 * 1e3
let gain_15fc = (peak_15fc - base_15fc) / 15e-15 * 1e-15 * 1e3
echo "gain_2fc = $&gain_2fc"
echo "gain_15fc = $&gain_15fc"
.endc
.end
