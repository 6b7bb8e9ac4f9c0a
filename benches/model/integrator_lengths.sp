* yelmir model block run: integrator alone, an ideal current into SUM, two integration lengths
.include ../../ip/yelmir_integrator.spice

* Trapezoidal integration rings in the branch currents of the large capacitances.
.option method=gear

.param itest=0 length=1u

* supply and inputs through the fixture's source resistances
Vsupply vdd 0 {vdd}
Vvcm vcm_source 0 0.9
Rvcm vcm_source vcm 1k
Ven en_source 0 {vdd}
Ren en_source en 1k
Rrst rst_source rst 1k

* reset high for 2 us, then one integration of the chosen length
Vrst rst_source 0 pulse({vdd} 0 2u 1n 1n {length} {2u+length})

* The core's Xib, a long PMOS unit, feeds IBIAS, so an ideal current stands for it.
Ibias 0 ibias 10u

* In place of the core, an ideal current into SUM beside the drawn core's 0.27 pF at IOUT
* (tt, AC at IOUT of the extracted core).
Itest 0 sum dc {itest}
Ccore sum 0 0.27p
Cout out 0 2p

Xintegrator vdd 0 sum out vcm rst en ibias yelmir_integrator

.control
set num_threads=1

* Each length is sampled at the end of its second integration, 1 ns before RST rises. The
* currents keep OUT inside 0.27 to 1.23 V at the low MIM corner.
foreach length 1e-6 3e-6
  alterparam length = $length
  let start = 4.0005e-6 + $length
  let sample = 4e-6 + 2 * $length - 1e-9
  let before = 3.98e-6 + $length
  let stop = sample + 50e-9
  set start = "$&start"
  set sample = "$&sample"
  set before = "$&before"
  set stop = "$&stop"
  if $length < 2e-6
    set currents = ( -2.5e-6 -1.5e-6 -0.5e-6 0.5e-6 1.5e-6 2.5e-6 3.5e-6 4.5e-6 )
  else
    set currents = ( -1.2e-6 -0.6e-6 0 0.6e-6 1.2e-6 1.8e-6 2.4e-6 )
  end
  foreach current $currents
    alterparam itest = $current
    reset
    save v(out) v(sum)
    tran 2n $stop 0 20n
    meas tran out_reset find v(out) at=$before
    meas tran sum_reset find v(sum) at=$before
    meas tran out_end find v(out) at=$sample
    meas tran sum_end find v(sum) at=$sample
    echo integrator_run $current $start $sample $&out_reset $&sum_reset $&out_end $&sum_end >> integrator_lengths.data
  end
end
.endc
.end
