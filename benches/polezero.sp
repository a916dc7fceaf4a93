* NORSA pole-zero cancellation under mismatch, undershoot after 15 fC at 1 nA leakage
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
* 1 nA, where the reset pole is slowest and a ratio error between Mc and Mf shows as a tail
xdet vin detector il=1n q1=15f t1=5u q2=0
xdut vdda 0 vin vout pd rst rst blf norsa
cload vout 0 2p

.control
save v(vout)
* The operating point starts the channel settled, so the pulse comes at 5 us. A 10 ns largest
* step keeps the undershoot within 0.001 percentage points of a 2 ns run.
option klu
tran 10n 25u 0 10n
meas tran base avg v(vout) from=3u to=5u
meas tran peak max v(vout) from=5u to=8u
meas tran tail_min min v(vout) from=5.5u to=25u
let depth = base - tail_min
if depth < 0
  let depth = 0
end
let undershoot_pct = 100 * depth / (peak - base)
let height_mv = (peak - base) * 1e3
echo "undershoot_pct = $&undershoot_pct"
echo "height_mv = $&height_mv"
.endc
.end
