* NORSA equivalent noise charge at 1 nA and 10 nA, an estimate from .noise and a 2 fC transient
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
xdet vin detector il=1n q1=2f t1=5u q2=0
xdut vdda 0 vin vout pd rst rst blf norsa
cload vout 0 2p
xdet10 vin10 detector il=10n q1=2f t1=5u q2=0
xdut10 vdda 0 vin10 vout10 pd rst rst blf norsa
cload10 vout10 0 2p

* NOISE REFERENCE
* .noise needs an input source with an AC value; this one drives nothing of the channel
vreference reference 0 dc 0 ac 1
rreference reference 0 1k

.control
* OUTPUT NOISE
noise v(vout) vreference dec 20 10 1g 1
setplot noise2
let output_rms = onoise_total
noise v(vout10) vreference dec 20 10 1g 1
setplot noise4
let output_rms = onoise_total

* GAIN FOR 2 FC
save v(vout) v(vout10)
* KLU breaks .noise, so it is chosen only now, after the noise runs. The operating point starts
* the channels settled, so the pulse comes at 5 us, and a 10 ns largest step keeps both ENC
* figures within 0.05% of a 2 ns run at tt.
option klu
tran 10n 9u 0 10n
meas tran base avg v(vout) from=3u to=5u
meas tran peak max v(vout) from=5u to=9u
let volts_per_electron = (peak - base) / 2e-15 * 1.602177e-19
let enc_e = noise2.output_rms / volts_per_electron
meas tran base10 avg v(vout10) from=3u to=5u
meas tran peak10 max v(vout10) from=5u to=9u
let volts_per_electron10 = (peak10 - base10) / 2e-15 * 1.602177e-19
let enc_10na_e = noise4.output_rms / volts_per_electron10
echo "enc_e = $&enc_e"
echo "enc_10na_e = $&enc_10na_e"
.endc
.end
