* NORSA beta-multiplier start-up from pd falling and from a 1 us supply ramp
.include spice/norsa.spice
.include benches/detector.spice
.include benches/driver.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* PD FALLING, RAILS STEADY
* In power-down the clamps hold vp at VDDA and vn at VSSA, the zero-current state, so only the
* start-up can bring the reference out of it.
vdda_pd vdda_pd 0 {vdd}
vddd_pd vddd_pd 0 {vddd}
vpd_pd pdin_pd 0 pwl(0 {vddd} 2u {vddd} 2.003u 0)
vrst_pd rstin_pd 0 0
vblf_pd blfin_pd 0 0
xpd_pd pdin_pd pd_pd vddd_pd driver
xrst_pd rstin_pd rst_pd vddd_pd driver
xblf_pd blfin_pd blf_pd vddd_pd driver
xdet_pd vin_pd detector il=1n q1=0 q2=0
xdut_pd vdda_pd 0 vin_pd vout_pd pd_pd rst_pd rst_pd blf_pd norsa
cload_pd vout_pd 0 2p

* SUPPLY RAMP, PD LOW
vdda_ramp vdda_ramp 0 pwl(0 0 1u {vdd})
vddd_ramp vddd_ramp 0 pwl(0 0 1u {vddd})
vpd_ramp pdin_ramp 0 0
vrst_ramp rstin_ramp 0 0
vblf_ramp blfin_ramp 0 0
xpd_ramp pdin_ramp pd_ramp vddd_ramp driver
xrst_ramp rstin_ramp rst_ramp vddd_ramp driver
xblf_ramp blfin_ramp blf_ramp vddd_ramp driver
xdet_ramp vin_ramp detector il=1n q1=0 q2=0
xdut_ramp vdda_ramp 0 vin_ramp vout_ramp pd_ramp rst_ramp rst_ramp blf_ramp norsa
cload_ramp vout_ramp 0 2p

.control
save v(xdut_pd.xbias.vr) v(xdut_ramp.xbias.vr) v(pd_pd)
* 10 ns largest step: both start-up times within 0.02 us of a 5 ns run at tt
option klu
tran 10n 24u 0 10n

* SETTLING
* The reference current is the drop across the beta-multiplier resistor, so its ratio to the
* final drop needs no resistor value. A reference still below 10 mV (a fifth of its level) never
* started within the 20 us window, and the bench then reports the whole window, a lower bound.
let window_us = 20
meas tran pd_fall when v(pd_pd)=0.9 fall=1 from=1u to=4u
meas tran vr_pd_final avg v(xdut_pd.xbias.vr) from=20u to=24u
meas tran vr_ramp_final avg v(xdut_ramp.xbias.vr) from=20u to=24u

let pd_us = window_us
if vr_pd_final > 0.01
  let outside = abs(v(xdut_pd.xbias.vr) / vr_pd_final - 1) gt 0.02
  let pd_us = vecmax(time * outside) * 1e6 - pd_fall * 1e6
  if pd_us < 0
    let pd_us = 0
  end
end

let ramp_us = window_us
if vr_ramp_final > 0.01
  let outside = abs(v(xdut_ramp.xbias.vr) / vr_ramp_final - 1) gt 0.02
  let ramp_us = vecmax(time * outside) * 1e6 - 1
  if ramp_us < 0
    let ramp_us = 0
  end
end

echo "bias_us = $&pd_us"
echo "bias_us = $&ramp_us"
echo "bias_pd_us = $&pd_us"
echo "bias_ramp_us = $&ramp_us"
let vr_final_mv = vr_pd_final * 1e3
echo "vr_final_mv = $&vr_final_mv"
.endc
.end
