* antler-step input-stage servo

.subckt servo_in VDD VSS RANGEH REF OUT VG VB

* step sources
* I_T of four units enters at the top of R_T and leaves at the bottom, so the
* OTA drives the midpoint with almost no current; the PMOS pair is wide to
* stay saturated with GB at 0.8 V on a 1.08 V supply
XPR PR PR VDD VDD sg13_lv_pmos w=40u l=1u ng=8
XNR PR REF VSS VSS sg13_lv_nmos w=10u l=1u ng=2
XPT GB PR VDD VDD sg13_lv_pmos w=80u l=1u ng=16
XNT GA REF VSS VSS sg13_lv_nmos w=20u l=1u ng=4

* R_T
* four 440 ohm rsil segments, 200 mV across at I_T, which keeps the halves'
* threshold mismatch near 2% of the step; VG is the midpoint
XT1 GB T1 VSS rsil w=1u l=61.8u
XT2 T1 VG VSS rsil w=1u l=61.8u
XT3 VG T3 VSS rsil w=1u l=61.8u
XT4 T3 GA VSS rsil w=1u l=61.8u

* replica halves
* M1 at 1/36 with its source legs scaled in width; the high-range leg and
* its switch are scaled the same way
XMA DA GA SA VSS sg13_lv_nmos w=10u l=0.13u
XRAF SA VSS VSS rsil w=0.556u l=15.9u
XSA SA RANGEH WA VSS sg13_lv_nmos w=11.1u l=0.13u
XRAS WA VSS VSS rsil w=0.556u l=5.26u
XMB DB GB SB VSS sg13_lv_nmos w=10u l=0.13u
XRBF SB VSS VSS rsil w=0.556u l=15.9u
XSB SB RANGEH WB VSS sg13_lv_nmos w=11.1u l=0.13u
XRBS WB VSS VSS rsil w=0.556u l=5.26u

* current comparison
* DA's diode carries I_A plus alpha I_T and DB's mirror copies it, so DB
* swings with I_B - I_A - alpha I_T at high gain ahead of the OTA
XPA DA DA VDD VDD sg13_lv_pmos w=100u l=0.3u ng=10
XPB DB DA VDD VDD sg13_lv_pmos w=100u l=0.3u ng=10

* alpha sink
* 9.81 units of 5 um fixed and 6.49 switched in for the high range, against
* I_T of four, so alpha follows Gm1 from about 81 to 49 mS. The split centres
* the low range's gain in band, over corners and mismatch, inside its window
* on the core's resistance extraction; their sum of 16.3 is the most that
* keeps M1's drain vias under half their current limit.
XAF DA REF VSS VSS sg13_lv_nmos w=49.05u l=1u ng=10
XAS DA REF AS VSS sg13_lv_nmos w=32.45u l=1u ng=6
XAW AS RANGEH VSS VSS sg13_lv_nmos w=8u l=0.13u

* saturation clamp
* conducts once GB rises a threshold above DA, where half B enters triode;
* it then pulls DB down and DA up, so the OTA sees too much Gm and lowers VG
* sized like a half, it leaks nanoamperes at the operating point
XCL DB GB DA VSS sg13_lv_nmos w=10u l=0.13u

* servo amplifier
XOTA VDD VSS DB DA OUT REF ota5
* Nine NMOS units (2700 um2) set the dominant pole and hold the phase
* margin at 70 degrees or more. They are MOS so that the block's MIM goes
* to the core. The gate line sits 0.53 to 0.72 V above VSS, where the 5 um
* channel is inverted at every corner, and the units give 29.8 to 34.1 pF.
XCO1 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6
XCO2 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6
XCO3 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6
XCO4 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6
XCO5 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6
XCO6 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6
XCO7 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6
XCO8 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6
XCO9 VSS OUT VSS VSS sg13_lv_nmos w=60u l=5u ng=6

* bleed bias
* a third M1 replica at VG feeds a diode whose mirror in in_stage carries about
* 63% of I1 at tt in the high range
XMC VBD VG SC VSS sg13_lv_nmos w=10u l=0.13u
XRCF SC VSS VSS rsil w=0.556u l=15.9u
XSC SC RANGEH WC VSS sg13_lv_nmos w=11.1u l=0.13u
XRCS WC VSS VSS rsil w=0.556u l=5.26u
XPBD VBD VBD BSD VDD sg13_lv_pmos w=23.4u l=0.26u ng=2
XRBD VDD BSD VSS rsil w=0.78u l=30u
XRVB VBD VB VSS rppd w=0.5u l=10u
* PMOS caps with source, drain and well on VDD keep VB referred to the
* bleed's source. At 0.63 to 0.82 V of VSG they give 2.2 to 2.6 pF, which
* holds the corner with XRVB near 13 MHz. Keep the channel short: at
* l = 5 um its resistance put noise on VB and cost up to 0.17 dB of noise
* figure.
XCVB1 VDD VB VDD VDD sg13_lv_pmos w=200u l=0.5u ng=20
XCVB2 VDD VB VDD VDD sg13_lv_pmos w=200u l=0.5u ng=20

* wire loads
XWO OUT VSS cparasitic c=30f
XWG VG VSS cparasitic c=30f
XWA DA VSS cparasitic c=10f
XWB DB VSS cparasitic c=10f

.ends servo_in
