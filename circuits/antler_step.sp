* antler-step gain block

.subckt antler_step VDD VSS RFIN RFOUT RANGE

XCORE VDD VSS RFIN RFOUT VG1 VG2 VB RANGE antler_core
XBIAS VDD VSS RANGE VG1 VG2 VB replica_bias
XDECAP VDD VSS decap

.ends antler_step
