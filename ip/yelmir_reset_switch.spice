* reset switches
.subckt yelmir_reset_switch VDD VSS RST SUM PLATE OUT

* gate drivers
* The join gate is driven from the reset gate, so XMJ closes only after XMS and XMC have opened.
XMI1P rstb RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter on the pin
XMI1N rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter on the pin
XMI2P gate rstb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.4 pF of XMS and XMC gates to VDD in about 1 ns
XMI2N gate rstb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.4 pF of XMS and XMC gates to VSS in about 1 ns
XMI3P join gate VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.15 pF of XMJ gate to VDD in about 1 ns
XMI3N join gate VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 0.15 pF of XMJ gate to VSS in about 1 ns

* switches
* NMOS only, because a PMOS half has no overdrive at 0.9 V. L 0.5 avoids both the short-channel
* threshold rise and the channel leakage of shorter devices, so the off current at 125 C is
* junction leakage, which does not depend on OUT.
* While reset is closed XMS carries IOUT to OUT and XMC shorts Cf with no current through it, so
* Cf starts each integration from zero whatever the switches' resistance, which follows VDD.
* XMJ joins SUM to PLATE during the integration and takes up the channel charge that XMS and XMC
* release into SUM and PLATE when they open.
XMC PLATE gate OUT VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=8.35 as=8.35 pd=59.34 ps=59.34 $ 5 fingers of 9.6 um, 1.27 kOhm at ss_cold in the reset loop as before
XMS SUM gate OUT VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 4 fingers of 8 um, the width of XMJ, so that SUM sits at the same level in both phases
XMJ PLATE join SUM VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 4 fingers of 8 um, its channel equal to the charge that XMS and XMC release on its side, PLATE on the inner drains
.ends yelmir_reset_switch
