* yelmir channel fixture

.param x=0

* supply
Vsupply vdd 0 {vdd}

* sensor and reference resistor, 50 pF on each pin, Kelvin leads joined at the resistors
Rsensor sense 0 {2.5k*(1+x)}
Rsense_kelvin sense_k sense 0.5
Rreference ref 0 2.5k
Csense sense 0 50p
Csense_k sense_k 0 50p
Cref ref 0 50p
Cref_k ref_k 0 50p

* excitation reference, 100 uA drawn out of IREF
Iiref iref 0 dc 100u ac 0
Riref iref 0 10Meg
Ciref iref 0 1p

* VCM, RST and EN through their source resistance
Vvcm vcm_source 0 0.9
Rvcm vcm_source vcm 1k
Rrst rst_source rst 1k
Ren en_source en 1k

* OUT load and the ammeter between IOUT and SUM
Cout out 0 2p
Vmeter iout sum 0

Xdut vdd 0 iref sense sense_k ref ref_k iout sum out vcm rst en yelmir
