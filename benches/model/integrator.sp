* yelmir model block run: integrator transfer, x = 0 and a test current added at SUM
.include ../../ip/yelmir.spice
.include ../../ip/yelmir_integrator.spice
.include ../fixture.spice

* Trapezoidal integration rings in the branch currents of the large arm capacitances.
.option method=gear

.param itest=0
Rref_kelvin ref_k ref 0.5
Ven en_source 0 {vdd}
Vrst rst_source 0 pulse({vdd} 0 2u 1n 1n 2u 4u)

* The test current joins the core's at SUM, as a second core's would.
Itest 0 sum dc {itest}

.control
set num_threads=1
foreach current -2.5e-6 -1.5e-6 -0.5e-6 0.5e-6 1.5e-6 2.5e-6 3.5e-6 4.5e-6
  alterparam itest = $current
  reset
  save v(out) v(sum) i(vmeter)
  tran 2n 16.05u 0 20n
  meas tran out_reset find v(out) at=13.98u
  meas tran sum_reset find v(sum) at=13.98u
  meas tran out_ramp1 find v(out) at=14.9u
  meas tran out_ramp2 find v(out) at=15.9u
  meas tran out_end find v(out) at=15.999u
  meas tran sum_end find v(sum) at=15.999u
  meas tran core_current avg i(vmeter) from=14u to=16u
  echo integrator_run $current $&out_reset $&sum_reset $&out_ramp1 $&out_ramp2 $&out_end $&sum_end $&core_current >> integrator.data
end
.endc
.end
