* integrator OTA
.subckt integrator_ota VDD VSS INN INP OUT EN IBIAS

* bias input and NMOS mirrors
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA, pin 0.62 to 0.72 V
XMT tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=102.4 l=4 ad=14.85 as=19.8 pd=104.14 ps=138.85 $ 64 uA, Vov 0.1 V at ss_cold
XMB1 vbp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA, 7 um width bin
XMB2 vbpc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA, 7 um width bin
XMB3 vbb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA

* fold reference
XMPr pr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=3 ad=14.5 as=17.4 pd=101.45 ps=121.74 $ 5 uA, density of MP1
XMPrc vbp vbpc pr VDD sky130_fd_pr__pfet_01v8_lvt w=150 l=2 ad=21.75 as=27.19 pd=152.32 ps=190.4 $ 5 uA, density of MPc1

* PMOS cascode gate
XRp VDD rp VSS sky130_fd_pr__res_high_po w=0.35 l=42 $ 43 kOhm, 0.21 V at 5 uA is the VSD of MP1
XMPcb vbpc vbpc rp VDD sky130_fd_pr__pfet_01v8_lvt w=150 l=2 ad=21.75 as=27.19 pd=152.32 ps=190.4 $ 5 uA, density of MPc1

* NMOS cascode gate
XMPn pn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=3 ad=14.5 as=17.4 pd=101.45 ps=121.74 $ 5 uA, copy of MPr
XMPnc vbnc vbpc pn VDD sky130_fd_pr__pfet_01v8_lvt w=150 l=2 ad=21.75 as=27.19 pd=152.32 ps=190.4 $ copy of MPrc
XMNcb vbnc vbnc rn VSS sky130_fd_pr__nfet_01v8 w=150 l=1 ad=21.75 as=27.19 pd=152.32 ps=190.4 $ 5 uA, density of M8
XRn rn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=28 $ 29 kOhm, 0.145 V at 5 uA is the VDS of M10

* bleed reference
XMPbr vbb vbb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ 10 uA diode

* pair cascode gate
* The stack returns its 4 uA into the tail, so c1 and c2 sit 0.25 V above the tail at every corner.
XMPs vbic vbb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ 4 uA
XMNs vbic vbic us VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 uA, density of M3
XRs us tail VSS sky130_fd_pr__res_high_po w=0.35 l=62 $ 63 kOhm, 0.25 V at 4 uA

* input pair and cascodes
XM1 c1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=1 ad=29 as=34.8 pd=202.9 ps=243.48 $ 30 uA in weak inversion, gm 0.7 mS
XM2 c2 INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=1 ad=29 as=34.8 pd=202.9 ps=243.48 $ matched to M1
XM3 f1 vbic c1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA, weak inversion
XM4 f2 vbic c2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to M3

* bleed sources
* The bleeds supply 25 uA of each pair current below the pair cascodes. The fold nodes then carry only 9 uA, which keeps their resistance high at VSD 0.2 V.
XMPb1 c1 vbb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=184 l=2 ad=26.68 as=32.02 pd=186.9 ps=224.28 $ 25 uA, 2.3 times MPbr
XMPb2 c2 vbb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=184 l=2 ad=26.68 as=32.02 pd=186.9 ps=224.28 $ matched to MPb1

* folding sources and cascodes
* The fold sources are standard-threshold pfet_01v8. Their larger VSG keeps the replica cascode MPrc saturated at ff_hot, where an LVT reference leaves it 0.04 V.
XMP1 f1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=3 ad=26.1 as=31.32 pd=182.61 ps=219.13 $ 9 uA, L 3 for output resistance at VSD 0.2 V
XMP2 f2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=3 ad=26.1 as=31.32 pd=182.61 ps=219.13 $ matched to MP1
XMPc1 mir vbpc f1 VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=17.4 as=23.2 pd=121.74 ps=162.32 $ 4 uA in weak inversion for OUT up to 1.23 V
XMPc2 OUT vbpc f2 VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=17.4 as=23.2 pd=121.74 ps=162.32 $ matched to MPc1

* wide-swing output mirror
XM7 mir vbnc n1 VSS sky130_fd_pr__nfet_01v8 w=120 l=1 ad=17.4 as=23.2 pd=121.74 ps=162.32 $ 4 uA, 4kT/q saturation for OUT down to 0.27 V
XM8 OUT vbnc n2 VSS sky130_fd_pr__nfet_01v8 w=120 l=1 ad=17.4 as=23.2 pd=121.74 ps=162.32 $ matched to M7
XM9 n1 mir VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ weak inversion, small gate keeps the mirror pole near 20 MHz
XM10 n2 mir VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ matched to M9

* input shunt capacitance
* The 16.5 pF on INN lowers the feedback factor to about 0.45 and puts the loop crossing near 5 MHz, below the fold and mirror poles. Its units match the integration capacitor, so the ratio holds over the MIM corners.
XCin1 INN VSS sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCin2 INN VSS sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCin3 INN VSS sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCin4 INN VSS sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCin5 INN VSS sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCin6 INN VSS sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCin7 INN VSS sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCin8 INN VSS sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCin9 INN VSS sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCin10 INN VSS sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCin11 INN VSS sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit

* enable
XMEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter
XMOP1 vbp EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds MP1 and MP2 off
XMOP2 vbpc EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds MPc1 and MPc2 off
XMOP3 vbb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds the bleeds off
XMON1 IBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds the NMOS mirrors off
XMON2 vbnc enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds M7 and M8 off
XMON3 mir enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds M9 and M10 off
XMON4 vbic enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds M3 and M4 off

* wire load estimate
Cw1 OUT VSS 20f
Cw2 INN VSS 20f
Cw3 f1 VSS 10f
Cw4 f2 VSS 10f
Cw5 c1 VSS 10f
Cw6 c2 VSS 10f
Cw7 mir VSS 10f
Cw8 tail VSS 10f
Cw9 vbp VSS 5f
Cw10 vbpc VSS 5f
Cw11 vbnc VSS 5f
Cw12 vbb VSS 5f
Cw13 vbic VSS 5f
.ends integrator_ota
