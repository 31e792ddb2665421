* antler-step core

.subckt antler_core VDD VSS RFIN RFOUT VG1 VG2 VB RANGE

XS1 VDD VSS RFIN D1 VG1 VB SRC1 FBG FBD in_stage
XRN VDD VSS RANGE FBG FBD SRC1 range_net

* interstage coupling
* 42 units (56.7 pF), plates on the stage-1 drain. Its corner against
* stage 2's input droops the gain near 100 MHz as the feedback caps lift it.
XCC1 IN2 D1 cap_cmim w=30u l=30u
XCC2 IN2 D1 cap_cmim w=30u l=30u
XCC3 IN2 D1 cap_cmim w=30u l=30u
XCC4 IN2 D1 cap_cmim w=30u l=30u
XCC5 IN2 D1 cap_cmim w=30u l=30u
XCC6 IN2 D1 cap_cmim w=30u l=30u
XCC7 IN2 D1 cap_cmim w=30u l=30u
XCC8 IN2 D1 cap_cmim w=30u l=30u
XCC9 IN2 D1 cap_cmim w=30u l=30u
XCC10 IN2 D1 cap_cmim w=30u l=30u
XCC11 IN2 D1 cap_cmim w=30u l=30u
XCC12 IN2 D1 cap_cmim w=30u l=30u
XCC13 IN2 D1 cap_cmim w=30u l=30u
XCC14 IN2 D1 cap_cmim w=30u l=30u
XCC15 IN2 D1 cap_cmim w=30u l=30u
XCC16 IN2 D1 cap_cmim w=30u l=30u
XCC17 IN2 D1 cap_cmim w=30u l=30u
XCC18 IN2 D1 cap_cmim w=30u l=30u
XCC19 IN2 D1 cap_cmim w=30u l=30u
XCC20 IN2 D1 cap_cmim w=30u l=30u
XCC21 IN2 D1 cap_cmim w=30u l=30u
XCC22 IN2 D1 cap_cmim w=30u l=30u
XCC23 IN2 D1 cap_cmim w=30u l=30u
XCC24 IN2 D1 cap_cmim w=30u l=30u
XCC25 IN2 D1 cap_cmim w=30u l=30u
XCC26 IN2 D1 cap_cmim w=30u l=30u
XCC27 IN2 D1 cap_cmim w=30u l=30u
XCC28 IN2 D1 cap_cmim w=30u l=30u
XCC29 IN2 D1 cap_cmim w=30u l=30u
XCC30 IN2 D1 cap_cmim w=30u l=30u
XCC31 IN2 D1 cap_cmim w=30u l=30u
XCC32 IN2 D1 cap_cmim w=30u l=30u
XCC33 IN2 D1 cap_cmim w=30u l=30u
XCC34 IN2 D1 cap_cmim w=30u l=30u
XCC35 IN2 D1 cap_cmim w=30u l=30u
XCC36 IN2 D1 cap_cmim w=30u l=30u
XCC37 IN2 D1 cap_cmim w=30u l=30u
XCC38 IN2 D1 cap_cmim w=30u l=30u
XCC39 IN2 D1 cap_cmim w=30u l=30u
XCC40 IN2 D1 cap_cmim w=30u l=30u
XCC41 IN2 D1 cap_cmim w=30u l=30u
XCC42 IN2 D1 cap_cmim w=30u l=30u

XS2 VSS IN2 RFOUT VG2 out_stage

.ends antler_core
