* yelmir noise at OUT sampled at the end of the integration, .noise estimate
.include ../ip/yelmir.spice
.include ../ip/yelmir_integrator.spice
.include fixture.spice

* Trapezoidal integration rings in the branch currents of the large arm capacitances.
.option method=gear

.param x=0.4
Rref_kelvin ref_k ref 0.5
Ven en_source 0 {vdd}
Vrst rst_source 0 dc {vdd} pulse({vdd} 0 2u 1n 1n 2u 4u)

* The current in the ammeter is copied to a voltage, since .noise takes a voltage output. H is noiseless.
Hsum_current sum_current 0 vmeter 1

* operating point with reset open
* With RST low nothing sets the DC level of SUM against OUT, and the DC part of IOUT would drive
* OUT into a rail. For the reset-open point alone, the noiseless Ibalance takes IOUT away at SUM
* and Rhold, 100 MOhm across Cf, carries the few nA that put OUT where the integration ends. Both
* are zero and open otherwise. Rhold's noise current, 15 fA/rtHz at 125 C, is 1/200 of the core's
* at SUM, and the post script does not count it with the integrator's devices. A larger Rhold
* would need more than the six digits that $& hands to alter.
Ibalance sum 0 dc 0
Rhold sum out 1e15

.control
set num_threads=1
set filetype=ascii

* core current noise at SUM, reset closed
noise v(sum_current) Iiref dec 20 5 50Meg
setplot previous
wrdata output_noise_core.data onoise_spectrum

* integrator noise at OUT, reset closed
* The raw files keep every device's share, and the post script counts the integrator's devices
* alone. The bench's own sources, such as the 1 kOhm in series with VCM, are left out.
noise v(out) Iiref dec 10 10 1G 1
setplot previous
write output_noise_reset.raw

* reset-open operating point, OUT where the integration ends
op
let target = 0.9 - 2e-6 * i(vmeter) / 15e-12
let balance = i(vmeter) - (0.9 - target) / 1e8
set target = "$&target"
set balance = "$&balance"
alter vrst dc = 0
alter rhold = 1e8
repeat 3
  alter ibalance dc = $balance
  op
  let balance = $balance - (v(out) - $target) / 1e8
  set balance = "$&balance"
end
let open_out_error = v(out) - $target
print open_out_error

* integrator noise at OUT, reset open
noise v(out) Iiref dec 10 10 1G 1
setplot previous
write output_noise_open.raw

* span at OUT
* alterparam and reset rebuild the circuit from the netlist, which undoes the alters above and
* empties the save list.
alterparam x=-0.2
reset
save v(out) i(vmeter)
tran 2n 4.05u 0 20n
meas tran out_xm020 find v(out) at=3.999u
meas tran iout_xm020 avg i(vmeter) from=2u to=4u

alterparam x=0.4
reset
save v(out) i(vmeter)
tran 2n 4.05u 0 20n
meas tran out_xp040 find v(out) at=3.999u
meas tran iout_xp040 avg i(vmeter) from=2u to=4u
.endc
.end
