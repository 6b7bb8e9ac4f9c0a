* yelmir model block run: core transfer with reset closed, x from -0.25 to +0.45
.include ../../ip/yelmir.spice
.include ../../ip/yelmir_integrator.spice
.include ../fixture.spice

Rref_kelvin ref_k ref 0.5
Ven en_source 0 {vdd}
Vrst rst_source 0 {vdd}

.control
set num_threads=1
save i(vmeter) v(out) v(sum)
dc Rsensor 1875 3625 31.25
wrdata core_transfer.data i(vmeter) v(out) v(sum)
.endc
.end
