* yelmir channel waveforms over four clock periods at x = -0.2 and +0.4
.include ../ip/yelmir.spice
.include ../ip/yelmir_integrator.spice
.include fixture.spice

* Trapezoidal integration rings in the branch currents of the large arm capacitances.
.option method=gear

Rref_kelvin ref_k ref 0.5
Ven en_source 0 {vdd}

* reset high for 2 us, then 2 us of integration, 250 kHz
Vrst rst_source 0 pulse({vdd} 0 2u 1n 1n 2u 4u)

.control
set num_threads=1
set wr_singlescale

alterparam x=-0.2
reset
save v(out) v(sum) v(rst)
tran 2n 16.05u 0 20n
wrdata waveform_xm020.data v(out) v(sum) v(rst)
meas tran out_xm020 find v(out) at=15.999u

alterparam x=0.4
reset
save v(out) v(sum) v(rst)
tran 2n 16.05u 0 20n
wrdata waveform_xp040.data v(out) v(sum) v(rst)
meas tran out_xp040 find v(out) at=15.999u
.endc
.end
