* antler-step model under a large drive

VDD VDD 0 1.2
VRANGE RANGE 0 1.2

NMODEL VDD 0 RFIN RFOUT RANGE antler_model
.model antler_model antler_step_model r_in_high=100 r_out_high=25 gain_high=6 f_pole_high=4e9
+ q_pole_high=0.8 r_in_low=50 r_out_low=50 gain_low=3 f_pole_low=8e9 q_pole_low=0.4 v_sat=0.8

* drive and load
* The 2 V step puts 8 V of open-circuit drive into a 0.8 V limit.
VSOURCE SOURCE 0 pwl(0 0 1n 2)
RSOURCE SOURCE RFIN 50
RLOAD RFOUT VDD 50

.control
pre_osdi @OSDI@
set num_threads=1
tran 10p 20n
let output = v(RFOUT) - v(VDD)
meas tran settled find output at=19n
print settled
.endc
.end
