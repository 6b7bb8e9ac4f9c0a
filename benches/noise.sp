* yelmir output current noise at SUM, reset closed, x = +0.4
.include ../ip/yelmir.spice
.include ../ip/yelmir_integrator.spice
.include fixture.spice

.param x=0.4
Rref_kelvin ref_k ref 0.5
Ven en_source 0 {vdd}
Vrst rst_source 0 {vdd}

* The current in the ammeter is copied to a voltage, since .noise takes a voltage output. H is noiseless.
Hsum_current sum_current 0 vmeter 1

.control
set num_threads=1
noise v(sum_current) Iiref dec 20 5 300k
setplot noise1
wrdata noise.data onoise_spectrum
.endc
.end
