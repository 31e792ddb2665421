* antler-step replica bias

.subckt replica_bias VDD VSS RANGE VG1 VG2 VB

* reference
* one unit is about 28 uA at 1.2 V; the resistor runs off the supply, so the
* bias has no zero-current state
XRR VDD REF VSS rppd w=0.5u l=52u
XMR REF REF VSS VSS sg13_lv_nmos w=5u l=1u

* range buffer
XINP1 RANGEB RANGE VDD VDD sg13_lv_pmos w=2u l=0.13u
XINN1 RANGEB RANGE VSS VSS sg13_lv_nmos w=1u l=0.13u
XINP2 RANGEH RANGEB VDD VDD sg13_lv_pmos w=2u l=0.13u
XINN2 RANGEH RANGEB VSS VSS sg13_lv_nmos w=1u l=0.13u

* input-stage loop: step sources
* I_T of two units enters at the top of R_T and leaves at the bottom, so the
* OTA drives the midpoint with almost no current
XP1R P1R P1R VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XN1R P1R REF VSS VSS sg13_lv_nmos w=10u l=1u ng=2
XP1T G1B P1R VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XN1T G1A REF VSS VSS sg13_lv_nmos w=10u l=1u ng=2

* input-stage loop: R_T
* four 450 ohm rsil segments, 100 mV across at I_T; VG1 is the midpoint
XT11 G1B T11 VSS rsil w=1u l=63.7u
XT12 T11 VG1 VSS rsil w=1u l=63.7u
XT13 VG1 T13 VSS rsil w=1u l=63.7u
XT14 T13 G1A VSS rsil w=1u l=63.7u

* input-stage loop: replica halves
* M1 at 1/36 with its source legs scaled in width; the high-range leg and
* its switch are scaled the same way
XM1A D1A G1A S1A VSS sg13_lv_nmos w=10u l=0.13u
XR1AF S1A VSS VSS rsil w=0.556u l=27.3u
XS1A S1A RANGEH W1A VSS sg13_lv_nmos w=11.1u l=0.13u
XR1AS W1A VSS VSS rsil w=0.556u l=2.5u
XM1B D1B G1B S1B VSS sg13_lv_nmos w=10u l=0.13u
XR1BF S1B VSS VSS rsil w=0.556u l=27.3u
XS1B S1B RANGEH W1B VSS sg13_lv_nmos w=11.1u l=0.13u
XR1BS W1B VSS VSS rsil w=0.556u l=2.5u

* input-stage loop: current comparison
* D1A's diode carries I_A plus alpha I_T and D1B's mirror copies it, so D1B
* swings with I_B - I_A - alpha I_T at high gain ahead of the OTA
XP1A D1A D1A VDD VDD sg13_lv_pmos w=100u l=0.3u ng=10
XP1B D1B D1A VDD VDD sg13_lv_pmos w=100u l=0.3u ng=10

* input-stage loop: alpha sink
* eight units against I_T of two in the high range, five in the low range,
* so alpha follows Gm1 from 80 to 50 mS
XA1F D1A REF VSS VSS sg13_lv_nmos w=20u l=1u ng=4
XA1S D1A REF A1S VSS sg13_lv_nmos w=20u l=1u ng=4
XA1W A1S RANGEH VSS VSS sg13_lv_nmos w=4u l=0.13u

* input-stage loop: servo
XO1 VDD VSS D1B D1A VG1 REF ota5
XC1 VG1 VSS cap_cmim w=80u l=80u

* bleed bias
* a third M1 replica at VG1 feeds a diode whose mirror in in_stage carries 71% of I1
XM1C VBD VG1 S1C VSS sg13_lv_nmos w=10u l=0.13u
XR1CF S1C VSS VSS rsil w=0.556u l=27.3u
XS1C S1C RANGEH W1C VSS sg13_lv_nmos w=11.1u l=0.13u
XR1CS W1C VSS VSS rsil w=0.556u l=2.5u
XPBD VBD VBD BSD VDD sg13_lv_pmos w=23.4u l=0.26u ng=2
XRBD VDD BSD VSS rsil w=0.78u l=30u
XRVB VBD VB VSS rppd w=0.5u l=10u
XCVB VB VDD cap_cmim w=40u l=40u

* output-stage loop: step sources
XP2R P2R P2R VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XN2R P2R REF VSS VSS sg13_lv_nmos w=10u l=1u ng=2
XP2T G2B P2R VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XN2T G2A REF VSS VSS sg13_lv_nmos w=10u l=1u ng=2

* output-stage loop: R_T
XT21 G2B T21 VSS rsil w=1u l=63.7u
XT22 T21 VG2 VSS rsil w=1u l=63.7u
XT23 VG2 T23 VSS rsil w=1u l=63.7u
XT24 T23 G2A VSS rsil w=1u l=63.7u

* output-stage loop: replica halves
XM2A D2A G2A S2A VSS sg13_lv_nmos w=10u l=0.13u
XR2A S2A VSS VSS rsil w=0.556u l=5.9u
XM2B D2B G2B S2B VSS sg13_lv_nmos w=10u l=0.13u
XR2B S2B VSS VSS rsil w=0.556u l=5.9u

* output-stage loop: current comparison
XP2A D2A D2A VDD VDD sg13_lv_pmos w=100u l=0.3u ng=10
XP2B D2B D2A VDD VDD sg13_lv_pmos w=100u l=0.3u ng=10

* output-stage loop: alpha sink
XA2 D2A REF VSS VSS sg13_lv_nmos w=40u l=1u ng=8

* output-stage loop: servo
XO2 VDD VSS D2B D2A VG2 REF ota5
XC2 VG2 VSS cap_cmim w=80u l=80u

* wire loads
XW1 VG1 VSS cparasitic c=30f
XW2 VG2 VSS cparasitic c=30f
XW3 D1A VSS cparasitic c=10f
XW4 D1B VSS cparasitic c=10f
XW5 D2A VSS cparasitic c=10f
XW6 D2B VSS cparasitic c=10f

.ends replica_bias
