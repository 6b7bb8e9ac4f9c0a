* yelmir beyond the span and with a broken sensor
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

* reset held closed, sensor from x = -0.9 to +3
* The pulse source starts high, so a DC sweep sees reset closed.
save i(vmeter) v(sense) v(ref) v(xdut.xcore.gref)
dc Rsensor 250 10k 25
wrdata sensor_sweep.data i(vmeter) v(sense) v(ref) v(xdut.xcore.gref)

* OUT at the end of the fourth integration
* x = 4e5 makes Rsensor 1 GOhm, an open sensor, and x = -1 + 4e-7 makes it 1 mOhm, a short.
alterparam x=4e5
reset
save v(out) i(vmeter) i(vsupply)
tran 2n 16.05u 0 20n
meas tran out_open_v find v(out) at=15.999u
meas tran iout_open avg i(vmeter) from=13u to=14u
meas tran supply_open avg i(vsupply) from=12u to=16u
let iout_open_ua = iout_open*1e6
let idd_open_ma = -supply_open*1e3
print iout_open_ua idd_open_ma

alterparam x=-0.9999996
reset
save v(out) i(vmeter) i(vsupply)
tran 2n 16.05u 0 20n
meas tran out_short_v find v(out) at=15.999u
meas tran iout_short avg i(vmeter) from=13u to=14u
meas tran supply_short avg i(vsupply) from=12u to=16u
let iout_short_ua = iout_short*1e6
let idd_short_ma = -supply_short*1e3
print iout_short_ua idd_short_ma

alterparam x=-0.5
reset
save v(out) i(vmeter)
tran 2n 16.05u 0 20n
meas tran out_xm050_v find v(out) at=15.999u
meas tran iout_xm050 avg i(vmeter) from=13u to=14u
let iout_xm050_ua = iout_xm050*1e6
print iout_xm050_ua

alterparam x=1.0
reset
save v(out) i(vmeter)
tran 2n 16.05u 0 20n
meas tran out_xp100_v find v(out) at=15.999u
meas tran iout_xp100 avg i(vmeter) from=13u to=14u
let iout_xp100_ua = iout_xp100*1e6
print iout_xp100_ua
.endc
.end
