* yelmir supply current at x = +0.4, clock running, one period averaged
.include ../ip/yelmir.spice
.include ../ip/yelmir_integrator.spice
.include fixture.spice

* Trapezoidal integration rings in the branch currents of the large arm capacitances.
.option method=gear

.param x=0.4
Rref_kelvin ref_k ref 0.5
Ven en_source 0 {vdd}
Vrst rst_source 0 pulse({vdd} 0 2u 1n 1n 2u 4u)

.control
set num_threads=1
save i(vsupply)
tran 2n 12.1u 0 20n
meas tran supply_avg avg i(vsupply) from=8u to=12u
let idd_ma = -supply_avg*1000
print idd_ma
.endc
.end
