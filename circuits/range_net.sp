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
* two 1 um segments, drawn with the other R_F legs
XRF1 FSW FBD VSS rsil w=1u l=51u
XRF2 FSW FBD VSS rsil w=1u l=51u

* high-range R_i1 leg
* 4.3 ohm with the fixed 6 ohm gives 2.5 ohm; the switch is about 2 ohm of it,
* and the replica carries the same switch at 1/36, so it is held by the loop
XSI SRC RANGEH ISW VSS sg13_lv_nmos w=400u l=0.13u ng=40
* five 4 um segments, drawn with the other R_i legs
XRI1 ISW VSS VSS rsil w=4u l=5.26u
XRI2 ISW VSS VSS rsil w=4u l=5.26u
XRI3 ISW VSS VSS rsil w=4u l=5.26u
XRI4 ISW VSS VSS rsil w=4u l=5.26u
XRI5 ISW VSS VSS rsil w=4u l=5.26u

* high-range source peaking
* 22 units (29.7 pF) across R_i1 lift Gm1 above 2 GHz in the high range only. A fixed cap
* of this size would peak the low range, whose 6 ohm leg puts its zero near 800 MHz.
* The 1200 um switch keeps about 0.65 ohm in series, which leaves room for the 0.7 ohm
* that the drawn plates and straps add to the branch; plate on the switch side.
XCH1 SRC PK cap_cmim w=30u l=30u
XCH2 SRC PK cap_cmim w=30u l=30u
XCH3 SRC PK cap_cmim w=30u l=30u
XCH4 SRC PK cap_cmim w=30u l=30u
XCH5 SRC PK cap_cmim w=30u l=30u
XCH6 SRC PK cap_cmim w=30u l=30u
XCH7 SRC PK cap_cmim w=30u l=30u
XCH8 SRC PK cap_cmim w=30u l=30u
XCH9 SRC PK cap_cmim w=30u l=30u
XCH10 SRC PK cap_cmim w=30u l=30u
XCH11 SRC PK cap_cmim w=30u l=30u
XCH12 SRC PK cap_cmim w=30u l=30u
XCH13 SRC PK cap_cmim w=30u l=30u
XCH14 SRC PK cap_cmim w=30u l=30u
XCH15 SRC PK cap_cmim w=30u l=30u
XCH16 SRC PK cap_cmim w=30u l=30u
XCH17 SRC PK cap_cmim w=30u l=30u
XCH18 SRC PK cap_cmim w=30u l=30u
XCH19 SRC PK cap_cmim w=30u l=30u
XCH20 SRC PK cap_cmim w=30u l=30u
XCH21 SRC PK cap_cmim w=30u l=30u
XCH22 SRC PK cap_cmim w=30u l=30u
XSH PK RANGEH VSS VSS sg13_lv_nmos w=1200u l=0.13u ng=60

.ends range_net
