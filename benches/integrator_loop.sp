Integrator reset loop gain and reset switch resistance
.include ../ip/yelmir_ota.spice
.include ../ip/yelmir_reset_switch.spice

* supplies and inputs
Vdd vdd 0 {vdd}
Vcm vcm_source 0 0.9
Rcm vcm_source vcm 1k
Vrst rst_source 0 {vdd}
Rrst rst_source rst 1k
Ven en_source 0 {vdd}
Ren en_source en 1k
* The core's Xib, a long PMOS unit, feeds IBIAS. Its output resistance is far above the
* 1/gm of XMB0, so an ideal current stands for it in this block bench.
Ibias 0 ibias 10u

* reset loop with the probe at the OTA output
Xota vdd 0 plate vcm ota_out en ibias yelmir_ota
Vprobe out ota_out dc 0 ac 1
Iprobe 0 out dc 0 ac 0
Xswitch vdd 0 rst sum plate out yelmir_reset_switch
Xcap1 plate out sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
Xcap2 plate out sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
Xcap3 plate out sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
Xcap4 plate out sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
Xcap5 plate out sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
Xcap6 plate out sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
Xcap7 plate out sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
Xcap8 plate out sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
Xcap9 plate out sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
Xcap10 plate out sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
Cload out 0 2p
* The core's wiring on IOUT extracts to 0.16 pF, its two cascode drains add their junctions,
* and a second core will add its own. The chip's own wire from IOUT to SUM comes on top, so
* rows may set csum to the largest capacitance that the datasheet allows on SUM.
.param csum=3p
Csum sum 0 {csum}

* resistance of the switch that shorts Cf, at 0.9 V
* Its SUM port reaches the test current only through the open XMJ.
Xron vdd 0 rst ron_sum ron_low ron_high yelmir_reset_switch
Vron ron_low 0 0.9
Iron 0 ron_high 10u

.control
set num_threads=1

* switch resistance
op
let switch_ron_ohm = (v(ron_high) - v(ron_low)) / 10e-6
print switch_ron_ohm

* voltage injection
ac dec 10 1k 1G
set voltage_run = $curplot
let vx1 = v(out)
let ip1 = i(vprobe)

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 10 1k 1G
let vx2 = v(out)
let ip2 = i(vprobe)

* loop gain
let ip1 = {$voltage_run}.ip1
let vx1 = {$voltage_run}.vx1
let loopgain = -1/(1 - 1/(2*(ip1*vx2 - vx1*ip2) + vx1 + ip2))
wrdata integrator_loop.data loopgain

* closed-loop peaking from VCM to OUT
alter iprobe acmag = 0
alter vcm acmag = 1
ac dec 20 1k 1G
let closed_db = db(v(out))
let peaking_db = vecmax(closed_db) - closed_db[0]
print peaking_db
.endc
.end
