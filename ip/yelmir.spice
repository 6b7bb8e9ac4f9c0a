* yelmir top level

* IOUT and SUM are separate pins so that a second core can add its current at SUM, and so that
* a testbench can put its ammeter between them. In the chip they are joined by wire.
.subckt yelmir VDD VSS IREF SENSE SENSE_K REF REF_K IOUT SUM OUT VCM RST EN
Xcore VDD VSS IREF SENSE SENSE_K REF REF_K IOUT EN IBIAS yelmir_core
Xintegrator VDD VSS SUM OUT VCM RST EN IBIAS yelmir_integrator
.ends yelmir
