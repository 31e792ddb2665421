* antler-step bias reference

.subckt servo_ref VDD VSS RANGE REF RANGEH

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

* wire loads
* REF runs to both servos
XWR REF VSS cparasitic c=40f
XWH RANGEH VSS cparasitic c=20f

.ends servo_ref
