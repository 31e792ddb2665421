* antler-step core

.subckt antler_core VDD VSS RFIN RFOUT VG1 VG2 VB RANGE

XS1 VDD VSS RFIN D1 VG1 VB SRC1 FBG FBD in_stage
XRN VDD VSS RANGE FBG FBD SRC1 range_net

* interstage coupling
* plate on the stage-1 drain, the lower-impedance side
XCC D1 IN2 cap_cmim w=200u l=200u
XPC D1 VSS cparasitic c=280f

XS2 VSS IN2 RFOUT VG2 out_stage

.ends antler_core
