* Yelmir reference arm, copies and subtraction mirror

.subckt yelmir_copy_mirrors VDD VSS GREF IREF VCPR VCP2 VCN EXC10 REF IOUT EN ENB

* Mref
Xref1 dref GREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=17.6 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matched unit, 8 to 14 uA
Xref2 dref GREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=17.6 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matched unit, 8 to 14 uA
Xref3 dref GREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=17.6 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matched unit, 8 to 14 uA
Xref4 dref GREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=17.6 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matched unit, 8 to 14 uA
Xref5 dref GREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=17.6 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matched unit, 8 to 14 uA
Xref6 dref GREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=17.6 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matched unit, 8 to 14 uA
Xref7 dref GREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=17.6 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matched unit, 8 to 14 uA
Xref8 dref GREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=17.6 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matched unit, 8 to 14 uA
Xref9 dref GREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=17.6 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matched unit, 8 to 14 uA
Xref10 dref GREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=17.6 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matched unit, 8 to 14 uA

* Mref cascodes, wells tied to their sources, gates on the Mref side line
Xrefc1 mref VCPR dref dref sky130_fd_pr__pfet_01v8_lvt w=352 l=2 ad=102.08 as=102.08 pd=704.58 ps=704.58 $ as input cascode
Xrefc2 mref VCPR dref dref sky130_fd_pr__pfet_01v8_lvt w=352 l=2 ad=102.08 as=102.08 pd=704.58 ps=704.58 $ as input cascode
Xrefc3 mref VCPR dref dref sky130_fd_pr__pfet_01v8_lvt w=352 l=2 ad=102.08 as=102.08 pd=704.58 ps=704.58 $ as input cascode
Xrefc4 mref VCPR dref dref sky130_fd_pr__pfet_01v8_lvt w=352 l=2 ad=102.08 as=102.08 pd=704.58 ps=704.58 $ as input cascode
Xrefc5 mref VCPR dref dref sky130_fd_pr__pfet_01v8_lvt w=352 l=2 ad=102.08 as=102.08 pd=704.58 ps=704.58 $ as input cascode
Xrefc6 mref VCPR dref dref sky130_fd_pr__pfet_01v8_lvt w=352 l=2 ad=102.08 as=102.08 pd=704.58 ps=704.58 $ as input cascode
Xrefc7 mref VCPR dref dref sky130_fd_pr__pfet_01v8_lvt w=352 l=2 ad=102.08 as=102.08 pd=704.58 ps=704.58 $ as input cascode
Xrefc8 mref VCPR dref dref sky130_fd_pr__pfet_01v8_lvt w=352 l=2 ad=102.08 as=102.08 pd=704.58 ps=704.58 $ as input cascode
Xrefc9 mref VCPR dref dref sky130_fd_pr__pfet_01v8_lvt w=352 l=2 ad=102.08 as=102.08 pd=704.58 ps=704.58 $ as input cascode
Xrefc10 mref VCPR dref dref sky130_fd_pr__pfet_01v8_lvt w=352 l=2 ad=102.08 as=102.08 pd=704.58 ps=704.58 $ as input cascode

* Mref outer cascodes
Xrefo1 oref VCP2 mref mref sky130_fd_pr__pfet_01v8_lvt w=88 l=2 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ outer cascode, Rout over 0.2 GOhm
Xrefo2 oref VCP2 mref mref sky130_fd_pr__pfet_01v8_lvt w=88 l=2 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ outer cascode, Rout over 0.2 GOhm
Xrefo3 oref VCP2 mref mref sky130_fd_pr__pfet_01v8_lvt w=88 l=2 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ outer cascode, Rout over 0.2 GOhm
Xrefo4 oref VCP2 mref mref sky130_fd_pr__pfet_01v8_lvt w=88 l=2 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ outer cascode, Rout over 0.2 GOhm
Xrefo5 oref VCP2 mref mref sky130_fd_pr__pfet_01v8_lvt w=88 l=2 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ outer cascode, Rout over 0.2 GOhm
Xrefo6 oref VCP2 mref mref sky130_fd_pr__pfet_01v8_lvt w=88 l=2 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ outer cascode, Rout over 0.2 GOhm
Xrefo7 oref VCP2 mref mref sky130_fd_pr__pfet_01v8_lvt w=88 l=2 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ outer cascode, Rout over 0.2 GOhm
Xrefo8 oref VCP2 mref mref sky130_fd_pr__pfet_01v8_lvt w=88 l=2 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ outer cascode, Rout over 0.2 GOhm
Xrefo9 oref VCP2 mref mref sky130_fd_pr__pfet_01v8_lvt w=88 l=2 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ outer cascode, Rout over 0.2 GOhm
Xrefo10 oref VCP2 mref mref sky130_fd_pr__pfet_01v8_lvt w=88 l=2 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ outer cascode, Rout over 0.2 GOhm

* arm enable
Xrefen REF EN oref VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 19 mV at 140 uA, ss_cold

* Mref/10 into IOUT
Xrefdiv drefdiv grefdiv VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=17.6 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ matched unit, 1:10 copy
Xrefdivc IOUT VCPRC drefdiv drefdiv sky130_fd_pr__pfet_01v8_lvt w=352 l=2 ad=102.08 as=102.08 pd=704.58 ps=704.58 $ as input cascode

* subtraction mirror
* Each matched device is two series segments, since the kit bins stop at
* L = 20. LVT segments run at a lower gm/Id than standard ones for the same
* input voltage, so they make less white noise, and their flicker noise is
* lower too (noia 9e41, ef 1.2 against 2.5e42, 0.84).
Xsin1 nsi EXC10 nmi VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched segment, W/L 0.6 a side, gm/Id 5.8 at ss_hot
Xsin2 nmi EXC10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched segment, W/L 0.6 a side, gm/Id 5.8 at ss_hot
Xsout1 nso EXC10 nmo VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched segment, W/L 0.6 a side, gm/Id 5.8 at ss_hot
Xsout2 nmo EXC10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched segment, W/L 0.6 a side, gm/Id 5.8 at ss_hot
Xsinc EXC10 VCN nsi VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide for low VGS, segments keep 80 mV at ff_cold
Xsoutc IOUT VCN nso VSS sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide for low VGS, segments keep 80 mV at ff_cold

* mirror input clamp
* The mirror input is held at VSS while EN is low. It would otherwise float up
* on Mexc/10 leakage and start the mirror fully on at EN rise.
Xsoff EXC10 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum W, long L for low leakage

* Mref/10 gate switch
* The copy unit is turned off at its gate while EN is low. Its LVT cascode alone
* would still leak about 0.2 uA into SUM at ff_hot.
Xdivtn grefdiv EN GREF VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Ron, its thermal noise reaches the copy gate
Xdivtp grefdiv ENB GREF VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as Xdivtn
Xdivoff grefdiv EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard Vt, leaks under 1 nA hot

* Mref/10 drain held at Mref's own
* At 1.62 V and 125 C the copy and its cascode share 0.72 V under IOUT, so the cascode's
* gm*ro falls to about 23 and the copy's drain followed VDD by 43 mV/V, which moved IOUT by
* 0.008 in x per volt of supply. An amplifier on the cascode gate holds the copy's drain at
* the level of the Mref units' drains, so both see the same VSD at every supply. The gate
* must sit anywhere from 0.58 V (ss_cold) to 1.07 V (ff_cold), so the pair's currents are
* mirrored to an output between two mirrors, which reaches nearly to either rail. A mirror
* whose side of the pair turned off recovered so slowly after start-up that the loop kept
* slewing from one end to the other, so each mirror carries a small bleed current.
XRA1 RD1 dref RT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, 1.1 mV sigma
XRA2 RD2 drefdiv RT VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XRA1
XRT RT EXC10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=10 ad=0.35 as=0.35 pd=2.78 ps=2.78 $ 2 uA, off while EN is low
XRB1 RD1 EXC10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps each mirror alive when the pair switches over
XRB2 RD2 EXC10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XRB1, the two bleeds cancel at the output
XRD1 RD1 RD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long, for equal mirror ratios
XRD2 RD2 RD2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XRD1
XRM1 VCPRC RD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XRD1
XRM2 RN RD2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XRD1
XRN1 RN RN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, for equal mirror ratios
XRN2 VCPRC RN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XRN1
XRC VDD VCPRC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 7 pF to VDD, dominant pole of the local loop

* cascode gate preset to VCPR while EN is low
* The local loop then starts near its working point and never slews across its range. The
* switches are slow, as those of VCPC, so the kick on VCPR when EN rises does not pass.
XRPN VCPRC ENB VCPR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow
XRPP VCPRC EN VCPR VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRPN

* start-up tie of GREF while EN is low
Xtien GREF ENB IREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 pF settles in 1 us
Xtiep GREF EN IREF VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ helps at high IREF levels

.ends yelmir_copy_mirrors
