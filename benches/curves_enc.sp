* NORSA equivalent noise charge against detector capacitance at 1 nA, an estimate from .noise
.param cdet=2p
.include spice/norsa.spice
.include benches/detector_return.spice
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
* 2 fC at 10 us from a bench source of the detector's 20 ns shape, for the gain.
xdet vin 0 detector_return il=1n cdet={cdet}
iq 0 vin pwl(0 0 10u 0 {10u+2n} {2f/20n} {10u+20n} {2f/20n} {10u+22n} 0)
xdut vdda 0 vin vout pd rst rst blf norsa
cload vout 0 2p

* NOISE REFERENCE
* .noise needs an input source with an AC value; this one drives nothing of the channel
vreference reference 0 dc 0 ac 1
rreference reference 0 1k

.control
save v(vout)
foreach capacitance 1p 1.5p 2p 2.5p 3p 3.5p 4p
  alterparam cdet=$capacitance
  reset

* OUTPUT NOISE
  noise v(vout) vreference dec 20 10 1g 1
  let output_rms = onoise_total
  set rms = "$&output_rms"

* GAIN FOR 2 FC
  tran 2n 14u 0 2n
  meas tran base avg v(vout) from=8u to=10u
  meas tran peak max v(vout) from=10u to=14u
  let volts_per_electron = (peak - base) / 2e-15 * 1.602177e-19
  let enc_e = $rms / volts_per_electron
  echo "enc_e_$capacitance = $&enc_e"
  destroy all
end
.endc
.end
