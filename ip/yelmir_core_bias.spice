* Yelmir core bias

.subckt yelmir_core_bias VDD VSS IREF EN ENB VCPI VCPC VCPR VCP2 VCN AMPBIAS IBIAS nb

* enable inverter
Xinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives switch gates only
Xinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives switch gates only

* NMOS reference from the input diode
* The noise of this branch reaches the amplifier's bias through Xab, so the
* reference runs 1:1 with Xab and every NMOS on nb is long, for low gm.
Xnrefp nb IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=17.6 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ unit size, 10 uA
Xnref nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 uA, long for low gm

* PMOS cascode gates
* The top device runs in triode with its gate on VCPI, so its drop tracks the
* saturation voltage of a matched unit over corners. The Mref side has a gate
* line of its own, VCPR, about 25 mV below VCPI, since its units carry up to
* 14 uA and need more drain room, while the input cascode above the 10 uA units
* has none to give at ff_hot. VCP2 sits one more resistor drop below, which puts
* the inner arm cascodes at about 0.25 V VSD.
Xcptop pm VCPI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=26 l=20 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ unit VSD 0.35 V cold, 0.53 V hot
Xcprep VCPI VCPI pm pm sky130_fd_pr__pfet_01v8_lvt w=176 l=2 ad=51.04 as=51.04 pd=352.58 ps=352.58 $ half arm cascode at 5 uA
Xcptap VCPI VCPR VSS sky130_fd_pr__res_high_po w=0.35 l=4 $ 5 kOhm with heads, 25 mV at 5 uA
Xcpres VCPR VCP2 VSS sky130_fd_pr__res_high_po w=0.35 l=62 $ 63 kOhm with heads, 0.32 V at 5 uA
Xcpsink VCP2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA, half of nref

* copy cascode gate switches
* Each switch is slow on purpose, with one copy cascode gate as its load. At EN
* rise the falling arm drains kick VCPI and VCPR below VSS for a few ns. A fast
* switch would pass the kick on, pull the Mref/10 cascode source under IOUT
* and forward-bias its drain to well junction.
Xcpn VCPC EN VCPI VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, filters the VCPI kick
Xcpp VCPC ENB VCPI VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xcpn
Xcpoff VCPC EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard Vt, leaks under 1 nA hot

* NMOS cascode gate
Xcnsrc vcnb IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=17.6 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ half unit, 5 uA
Xcnrep vcnb vcnb nm VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=21.58 ps=21.58 $ half NMOS cascode at 5 uA
Xcntop1 nm vcnb nm2 VSS sky130_fd_pr__nfet_01v8 w=5 l=15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ triode, sets mirror VDS
Xcntop2 nm2 vcnb VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ triode, sets mirror VDS

* NMOS cascode gate switch
Xcnn VCN EN vcnb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load only
Xcnp VCN ENB vcnb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load only
Xcnoff VCN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the subtraction mirror

* amplifier bias sink
Xabsw AMPBIAS EN abd VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ under 10 mV drop
Xab abd nb VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 uA, 1:1 with nref

* integrator bias source
Xibsw ibs ENB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ standard Vt for low off leakage hot
Xib IBIAS IREF ibs VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=17.6 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ unit copy, 10 uA

.ends yelmir_core_bias
