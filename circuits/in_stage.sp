* antler-step input stage

.subckt in_stage VDD VSS IN OUT VG VB SRC FBG FBD

* gain device
* 36 fingers of 10 um at L = 0.13 um: about 30 uA/um, fT near 40 GHz at 11 mA
XM1 OUT IN SRC VSS sg13_lv_nmos w=360u l=0.13u ng=36

* source degeneration, fixed leg
* 10 ohm is the low-range R_i1 alone; the high-range leg is in range_net
XRI SRC VSS VSS rsil w=20u l=27.3u

* shunt feedback, fixed leg
* R_F1 sits between two caps so that FBG and FBD rest at ground, where the
* range switch in range_net is a plain NMOS with its full gate drive.
XCFG IN FBG cap_cmim w=250u l=250u
XRF FBG FBD VSS rsil w=2u l=36.0u
XCFD FBD OUT cap_cmim w=250u l=250u
XRFB FBD VSS VSS rppd w=0.5u l=38u

* drain load
* 130 ohm takes about 30% of I1
XRD VDD OUT VSS rsil w=5u l=92.3u

* bleed
* takes the rest of I1 with 0.3 V across it; L = 0.26 um for a high output resistance
* and the source resistor lowers its noise current
XMB OUT VB BS VDD sg13_lv_pmos w=600u l=0.26u ng=60
XRB VDD BS VSS rsil w=20u l=30u

* gate feed
XRG VG IN VSS rppd w=1u l=19u

* wire loads and plate parasitics
* bottom plates at 7 aF/um2 on Metal5, placed on FBG and on the drain
XPG FBG VSS cparasitic c=440f
XPD OUT VSS cparasitic c=440f
XWI IN VSS cparasitic c=60f
XWO OUT VSS cparasitic c=80f
XWS SRC VSS cparasitic c=40f
XWG FBG VSS cparasitic c=30f
XWD FBD VSS cparasitic c=30f

.ends in_stage
