* detector shot noise at 10 kHz, against sqrt(2 q il) on the 2 pF of the diode
.include ../../benches/detector.spice
xdet vin detector il=1n q1=0 q2=0
* a noiseless path to ground for the leakage
rpath vin 0 1e12 noisy=0
vreference reference 0 dc 0 ac 1
rreference reference 0 1k
.control
option temp = 0
noise v(vin) vreference lin 2 10k 20k
option temp = 27
noise v(vin) vreference lin 2 10k 20k
option temp = 70
noise v(vin) vreference lin 2 10k 20k
let cold = noise1.onoise_spectrum[0] * 2 * pi * 10e3 * 2e-12
let typical = noise3.onoise_spectrum[0] * 2 * pi * 10e3 * 2e-12
let hot = noise5.onoise_spectrum[0] * 2 * pi * 10e3 * 2e-12
echo "shot_noise_0 = $&cold"
echo "shot_noise_27 = $&typical"
echo "shot_noise_70 = $&hot"
.endc
.end
