.subckt detector vin il=1n q1=2f t1=20u q2=0 t2=1

* CAPACITANCE, LEAKAGE AND CHARGE
* Holes flow into vin. Each pulse lasts 20 ns with 2 ns edges, so it carries q.
cdet vin 0 2p
ileak 0 vin {il}
iq 0 vin pwl(0 0 {t1} 0 {t1+2n} {q1/20n} {t1+20n} {q1/20n} {t1+22n} 0
+ {t2} 0 {t2+2n} {q2/20n} {t2+20n} {q2/20n} {t2+22n} 0)

* SHOT NOISE
* ngspice current sources are silent, so the thermal noise of a 1 kohm resistor held at 27 C
* is scaled to 2*q*il and injected into vin. ngspice counts a resistor's instance temperature
* from 27 C, so temp=0 holds it at 300.15 K at every corner.
rnoise nnoise 0 1k temp=0
gnoise 0 vin nnoise 0 {sqrt(2*1.602177e-19*il/(4*1.380649e-23*300.15*1k))}
.ends detector
