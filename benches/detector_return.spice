.subckt detector_return vin return il=1n cdet=2p

* CAPACITANCE AND LEAKAGE
* As the detector model, with the diode's far side on the return node and no charge pulses.
cdet vin return {cdet}
ileak return vin {il}

* SHOT NOISE
* The 1 kohm resistor is held at 300.15 K and its thermal noise scaled to 2*q*il, as in the
* detector model.
rnoise nnoise 0 1k temp=0
gnoise return vin nnoise 0 {sqrt(2*1.602177e-19*il/(4*1.380649e-23*300.15*1k))}
.ends detector_return
