* antler-step range network

.subckt range_net VDD VSS RANGE FBG FBD SRC

* range buffer
* RANGE high selects the high range
XINP1 RANGEB RANGE VDD VDD sg13_lv_pmos w=4u l=0.13u
XINN1 RANGEB RANGE VSS VSS sg13_lv_nmos w=2u l=0.13u
XINP2 RANGEH RANGEB VDD VDD sg13_lv_pmos w=4u l=0.13u
XINN2 RANGEH RANGEB VSS VSS sg13_lv_nmos w=2u l=0.13u

* low-range R_F1 leg
* 190 ohm in parallel with the fixed 123 ohm gives 75 ohm; the switch rests
* at ground, about 8 ohm at 1.08 V
XSF FBG RANGEB FSW VSS sg13_lv_nmos w=100u l=0.13u ng=10
XRF FSW FBD VSS rsil w=2u l=51u

* high-range R_i1 leg
* 4.3 ohm with the fixed 6 ohm gives 2.5 ohm; the switch is about 2 ohm of it,
* and the replica carries the same switch at 1/36, so it is held by the loop
XSI SRC RANGEH ISW VSS sg13_lv_nmos w=400u l=0.13u ng=40
XRI ISW VSS VSS rsil w=20u l=5.26u

* high-range source peaking
* 60 pF across R_i1 lifts Gm1 above 1 GHz in the high range only. A fixed cap
* of this size would peak the low range, whose 6 ohm leg puts its zero near 400 MHz.
* The 600 um switch keeps about 1.3 ohm in series; plate on the switch side.
XCH SRC PK cap_cmim w=200u l=200u
XSH PK RANGEH VSS VSS sg13_lv_nmos w=600u l=0.13u ng=60

* wire loads
XWF FSW VSS cparasitic c=20f
XWI ISW VSS cparasitic c=30f
XPK PK VSS cparasitic c=310f

.ends range_net
