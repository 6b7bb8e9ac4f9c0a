* yelmir supply rejection of the output current, reset closed, both span ends
.include ../ip/yelmir.spice
.include ../ip/yelmir_integrator.spice
.include fixture.spice

Rref_kelvin ref_k ref 0.5
Ven en_source 0 {vdd}
Vrst rst_source 0 {vdd}

.control
set num_threads=1
set wr_singlescale

* The fixture's supply has no AC value, and reset rebuilds the circuit from the netlist and
* empties the save list, so both are set again after each reset.
alterparam x=-0.2
reset
save i(vmeter)
alter vsupply acmag=1
ac dec 20 100 10meg
wrdata psrr_xm020.data i(vmeter)

alterparam x=0.4
reset
save i(vmeter)
alter vsupply acmag=1
ac dec 20 100 10meg
wrdata psrr_xp040.data i(vmeter)
.endc
.end
