* integrate-and-reset stage
.subckt yelmir_integrator VDD VSS SUM OUT VCM RST EN IBIAS
* The OTA holds Cf's plate, and SUM joins it through the switch cell's XMJ while RST is low.
Xota VDD VSS PLATE VCM OUT EN IBIAS yelmir_ota
Xswitch VDD VSS RST SUM PLATE OUT yelmir_reset_switch

* integration capacitor
* ten 1.5 pF units, top plate on PLATE and the met3 bottom plate on the driven OUT
XCf1 PLATE OUT sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCf2 PLATE OUT sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCf3 PLATE OUT sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCf4 PLATE OUT sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCf5 PLATE OUT sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCf6 PLATE OUT sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCf7 PLATE OUT sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCf8 PLATE OUT sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCf9 PLATE OUT sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
XCf10 PLATE OUT sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF unit
.ends yelmir_integrator
