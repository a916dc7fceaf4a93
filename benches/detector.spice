* PIN diode model: 2 pF, leakage into vin, 20 ns charge pulses of holes at t1 and t2
.subckt detector vin il=1n q1=2f t1=20u q2=0 t2=1
cdet vin 0 2p
ileak 0 vin {il}
iq 0 vin pwl(0 0 {t1} 0 {t1+2n} {q1/20n} {t1+20n} {q1/20n} {t1+22n} 0
+ {t2} 0 {t2+2n} {q2/20n} {t2+20n} {q2/20n} {t2+22n} 0)

* SHOT NOISE
* ngspice current sources are silent, so the thermal noise of a 1 kohm resistor held at 27 C
* is scaled to 2*q*il and injected into vin
rnoise nnoise 0 1k temp=27
gnoise 0 vin nnoise 0 {sqrt(2*1.602177e-19*il/(4*1.380649e-23*300.15*1k))}
.ends detector
