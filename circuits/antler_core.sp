* antler-step core

.subckt antler_core VDD VSS RFIN RFOUT VG1 VG2 VB RANGE

XS1 VDD VSS RFIN D1 VG1 VB SRC1 FBG FBD in_stage
XRN VDD VSS RANGE FBG FBD SRC1 range_net

* interstage coupling
* 79 pF, plate on the stage-1 drain
XCC IN2 D1 cap_cmim w=230u l=230u
XPC D1 VSS cparasitic c=370f

XS2 VSS IN2 RFOUT VG2 out_stage

.ends antler_core
