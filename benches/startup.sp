* yelmir start-up of the output current after EN rises at 2 us, reset closed
.include ../ip/yelmir.spice
.include ../ip/yelmir_integrator.spice
.include fixture.spice

* Trapezoidal integration rings in the branch currents of the large arm capacitances.
.option method=gear

Rref_kelvin ref_k ref 0.5
Vrst rst_source 0 {vdd}
Ven en_source 0 pwl(0 0 2u 0 2.001u {vdd})

.control
set num_threads=1
save i(vmeter) i(vsupply)
tran 5n 40u 0 20n
meas tran supply_en_low avg i(vsupply) from=0.5u to=1.9u
let en_low_supply_ua = -supply_en_low*1e6
print en_low_supply_ua
wrdata startup.data i(vmeter)
.endc
.end
