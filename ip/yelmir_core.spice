* Yelmir bridge core

.subckt yelmir_core VDD VSS IREF SENSE SENSE_K REF REF_K IOUT EN IBIAS

Xbias VDD VSS IREF EN ENB VCPI VCPC VCPR VCPRC VCP2 VCN AMPBIAS IBIAS core_bias
Xexc VDD VSS IREF VCPI VCPC VCP2 SENSE EXC10 EN excitation_mirror
Xcopy VDD VSS GREF IREF VCPR VCPRC VCP2 VCN EXC10 REF IOUT EN ENB copy_mirrors
Xamp VDD VSS REF_K SENSE_K GREF AMPBIAS EN ENB equipotential_amp

.ends yelmir_core
