* antler-step replica bias

.subckt replica_bias VDD VSS RANGE VG1 VG2 VB

XREF VDD VSS RANGE REF RANGEH servo_ref

* servo outputs drive the gate lines directly
XIN VDD VSS RANGEH REF VG1 VG1 VB servo_in
XOUT VDD VSS REF VG2 VG2 servo_out

.ends replica_bias
