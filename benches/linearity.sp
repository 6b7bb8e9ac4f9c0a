* yelmir core transfer, reset closed, x from -0.2 to 0.4 in 25 steps
.include ../ip/yelmir.spice
.include ../ip/yelmir_integrator.spice
.include fixture.spice

Rref_kelvin ref_k ref 0.5
Ven en_source 0 {vdd}
Vrst rst_source 0 {vdd}

.control
set num_threads=1
save i(vmeter) v(iref) v(xdut.xcore.gref)
dc Rsensor 2000 3500 62.5
wrdata linearity.data i(vmeter)
meas dc iref_pin_v find v(iref) at=3500
meas dc gref_v find v(xdut.xcore.gref) at=3500
.endc
.end
