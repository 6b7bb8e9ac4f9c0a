* Yelmir bridge core

.subckt yelmir_core VDD VSS IREF SENSE SENSE_K REF REF_K IOUT EN IBIAS

Xbias VDD VSS IREF EN ENB VCPI VCPC VCPR VCP2 VCN AMPBIAS IBIAS NB yelmir_core_bias
Xexc VDD VSS IREF VCPI VCPC VCP2 SENSE EXC10 EN yelmir_excitation_mirror
Xcopy VDD VSS GREF IREF VCPR VCP2 VCN EXC10 REF IOUT EN ENB yelmir_copy_mirrors
Xamp VDD VSS REF_K SENSE_K GREF AMPBIAS NB IREF EN ENB yelmir_equipotential_amp

.ends yelmir_core
