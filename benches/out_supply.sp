* yelmir channel at both supply ends, x = 0 and +0.4
.include ../ip/yelmir.spice
.include ../ip/yelmir_integrator.spice
.include fixture.spice

* Trapezoidal integration rings in the branch currents of the large arm capacitances.
.option method=gear

Rref_kelvin ref_k ref 0.5
Ven en_source 0 {vdd}

* reset high for 2 us, then 2 us of integration, 250 kHz
Vrst rst_source 0 pulse({vdd} 0 2u 1n 1n 2u 4u)

* Each run prints OUT at the end of the last integration, and OUT and the core's current just
* before reset opens. The supply replaces the corner's own, and the temperature stays the corner's.
.control
set num_threads=1

alterparam vdd=1.62
alterparam x=0
reset
save v(out) i(vmeter)
tran 2n 16.05u 0 20n
meas tran out_x000_v162 find v(out) at=15.999u
meas tran held_x000_v162 find v(out) at=13.99u
meas tran current_x000_v162 find i(vmeter) at=13.99u

alterparam vdd=1.98
alterparam x=0
reset
save v(out) i(vmeter)
tran 2n 16.05u 0 20n
meas tran out_x000_v198 find v(out) at=15.999u
meas tran held_x000_v198 find v(out) at=13.99u
meas tran current_x000_v198 find i(vmeter) at=13.99u

alterparam vdd=1.62
alterparam x=0.4
reset
save v(out) i(vmeter)
tran 2n 16.05u 0 20n
meas tran out_xp040_v162 find v(out) at=15.999u
meas tran held_xp040_v162 find v(out) at=13.99u
meas tran current_xp040_v162 find i(vmeter) at=13.99u

alterparam vdd=1.98
alterparam x=0.4
reset
save v(out) i(vmeter)
tran 2n 16.05u 0 20n
meas tran out_xp040_v198 find v(out) at=15.999u
meas tran held_xp040_v198 find v(out) at=13.99u
meas tran current_xp040_v198 find i(vmeter) at=13.99u
.endc
.end
