* yelmir_equipotential_amp: folded-cascode first stage, NMOS stage sinking into the PMOS diode that Mref mirrors

.subckt yelmir_equipotential_amp VDD VSS INP INN OUT IBIAS NB IREF EN ENB

* bias from IBIAS
XPB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 10 uA diode, VSG 0.92 V at ss_cold
XPEN IBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch only, off leakage negligible

* tail
XPT TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=8 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 1.4x XPB, 14 uA, 0.22 V margin at ss_cold

* input pair, INP on the output side
* The wells sit on the common source. With them on VDD, their gate-to-body capacitance,
* about 8 pF a side in weak inversion, carried supply ripple straight into SENSE and REF.
XP1A F1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=210 l=20 ad=60.9 as=60.9 pd=420.6 ps=420.6 $ quad unit, 8400 um2 a side for 0.17 mV sigma
XP1B F1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=210 l=20 ad=60.9 as=60.9 pd=420.6 ps=420.6 $ quad unit
XP2A F2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=210 l=20 ad=60.9 as=60.9 pd=420.6 ps=420.6 $ quad unit
XP2B F2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=210 l=20 ad=60.9 as=60.9 pd=420.6 ps=420.6 $ quad unit

* fold sinks
* Long and in strong inversion, so each adds well under the pair's gm of noise.
XNS1A F1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ quad unit, 0.6 of Xnref, 12 uA a side
XNS1B F1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ quad unit
XNS2A F2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ quad unit
XNS2B F2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ quad unit

* fold cascodes
XNC1A D1 VBC F1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quad unit, as XNBC
XNC1B D1 VBC F1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quad unit
XNC2A X VBC F2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quad unit
XNC2B X VBC F2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quad unit

* fold cascode gate, one cascode VGS over a resistor drop that sets the fold nodes near 0.4 V
XPBC VBC IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half XPB, 5 uA
XNBC VBC VBC BC VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode density at 5 uA
XRBC BC VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 51 kOhm, fold nodes at 0.2 V cold and 0.32 V hot

* cascoded PMOS mirror load
* The cascodes give both mirror halves the same drain voltage. Without them the output's
* drain followed XN5's gate across the span and bent the transfer by 0.5 mV at the input.
XPL1A P1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=10 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ quad unit, small gate keeps the mirror pole near 5 MHz
XPL1B P1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=10 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ quad unit
XPL2A P2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=10 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ quad unit
XPL2B P2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=10 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ quad unit
XPC1A D1 VBP P1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quad unit
XPC1B D1 VBP P1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quad unit
XPC2A X VBP P2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quad unit
XPC2B X VBP P2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ quad unit

* PMOS cascode gate, a strongly inverted diode one cascode VSG and some drain room below VDD
XNBP VBP NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ quarter of Xnref, 2.5 uA
XPBP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ VSG about 0.9 V

* dominant pole on the first stage's output, returned to VSS as XN5's source is
* The second stage gains about 1.4 into the diode, so the capacitor sets the crossing, about
* 0.4 MHz at ff_cold. XRZ puts a zero near the REF node's pole.
XRZ X RZ VSS sky130_fd_pr__res_high_po w=0.69 l=6 $ 3.4 kOhm, 63 deg least margin at ss_cold
XCC RZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=90 $ 90 units of the 30 um maximum, 162 pF

* second stage into the PMOS diode on Mref's gate
* GREF sits one VSG below VDD at every frequency, so VDD ripple leaves Mref's VSG alone.
XN5 OUT G5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=150 l=8 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ long for low gds, since its drain follows VDD
XG5N G5 EN X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate switch, carries no DC current
XG5P G5 ENB X VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XG5N
XG5OFF G5 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the stage off while EN is low
XPD OUT PDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ Mref's current, pole 3.5 times the crossing
XPDN PDG EN OUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate switch, carries no DC current
XPDP PDG ENB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XPDN
XPDOFF PDG EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the diode off while GREF is tied to IREF

* X held near its working level while EN is low
* A replica of XN5 at one unit's current puts X where XN5 carries about what the diode
* does at Ir = Iref, so the loop starts without slewing the capacitor.
XPRS PRS EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica only while EN is low
XPRI XPRE IREF PRS VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.76 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit W/L, about 10 uA
XNPR XPRE XPRE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1/12 of XN5
XNPRSW X ENB XPRE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles the capacitor in well under 1 us

.ends yelmir_equipotential_amp
