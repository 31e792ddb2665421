* antler-step output-stage servo

.subckt servo_out VDD VSS REF OUT VG

* step sources
XPR PR PR VDD VDD sg13_lv_pmos w=40u l=1u ng=8
XNR PR REF VSS VSS sg13_lv_nmos w=10u l=1u ng=2
XPT GB PR VDD VDD sg13_lv_pmos w=80u l=1u ng=16
XNT GA REF VSS VSS sg13_lv_nmos w=20u l=1u ng=4

* R_T
XT1 GB T1 VSS rsil w=1u l=61.8u
XT2 T1 VG VSS rsil w=1u l=61.8u
XT3 VG T3 VSS rsil w=1u l=61.8u
XT4 T3 GA VSS rsil w=1u l=61.8u

* replica halves
* M2 at 1/48 with its source leg scaled in width
XMA DA GA SA VSS sg13_lv_nmos w=10u l=0.13u
XRA SA VSS VSS rsil w=0.5u l=7.3u
XMB DB GB SB VSS sg13_lv_nmos w=10u l=0.13u
XRB SB VSS VSS rsil w=0.5u l=7.3u

* current comparison
XPA DA DA VDD VDD sg13_lv_pmos w=100u l=0.3u ng=10
XPB DB DA VDD VDD sg13_lv_pmos w=100u l=0.3u ng=10

* alpha sink
* twelve units against I_T of four, so Gm2 R_T = 48 x 3
XAL DA REF VSS VSS sg13_lv_nmos w=60u l=1u ng=12

* saturation clamp
* conducts once GB rises a threshold above DA, where half B enters triode;
* it then pulls DB down and DA up, so the OTA sees too much Gm and lowers VG
* sized like a half, it leaks nanoamperes at the operating point
XCL DB GB DA VSS sg13_lv_nmos w=10u l=0.13u

* servo amplifier
XOTA VDD VSS DB DA OUT REF ota5
* Nine NMOS units (2700 um2) set the dominant pole and hold the phase
* margin at 70 degrees or more. They are MOS so that the block's MIM goes
* to the core. The gate line sits 0.50 to 0.68 V above VSS, where the 5 um
* channel is inverted at every corner, and the units give 29.5 to 33.8 pF.
XCO1 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6
XCO2 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6
XCO3 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6
XCO4 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6
XCO5 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6
XCO6 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6
XCO7 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6
XCO8 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6
XCO9 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6

* wire loads
XWO OUT VSS cparasitic c=30f
XWG VG VSS cparasitic c=30f
XWA DA VSS cparasitic c=10f
XWB DB VSS cparasitic c=10f

.ends servo_out
