* antler-step input stage

.subckt in_stage VDD VSS IN OUT VG VB SRC FBG FBD

* gain device
* 36 fingers of 10 um at L = 0.13 um: about 30 uA/um, fT near 40 GHz at 11 mA
XM1 OUT IN SRC VSS sg13_lv_nmos w=360u l=0.13u ng=36

* source degeneration, fixed leg
* 6 ohm is the low-range R_i1 alone; the high-range leg is in range_net.
* Against 10 ohm, this holds M1 in saturation at 1.08 V and 125 C in the low range.
XRI SRC VSS VSS rsil w=20u l=15.9u
* 7.4 pF puts a zero near 3.5 GHz against the low-range 6 ohm, so Gm1 rises where
* the drain node rolls off; its zero moves with rsil, as the poles do
XCS SRC VSS cap_cmim w=70u l=70u

* shunt feedback, fixed leg
* 123 ohm, coupled by one 79 pF cap with its plate on the drain
XRF IN FB VSS rsil w=2u l=34.5u
XCF FB OUT cap_cmim w=230u l=230u

* low-range feedback coupling
* The switched R_F1 leg gets its own caps so that FBG and FBD rest at ground,
* where the range switch is a plain NMOS with full gate drive. The gate-side cap
* is kept at 15 pF because its plate loads RFIN in both ranges.
XCFG FBG IN cap_cmim w=100u l=100u
XCFD FBD OUT cap_cmim w=230u l=230u
XRFG FBG VSS VSS rppd w=0.5u l=38u
XRFB FBD VSS VSS rppd w=0.5u l=38u

* drain load
* 130 ohm takes about 37% of I1 at tt
XRD VDD OUT VSS rsil w=5u l=92.3u

* bleed
* takes the rest of I1; L = 0.26 um for a high output resistance
* and the source resistor lowers its noise current
XMB OUT VB BS VDD sg13_lv_pmos w=600u l=0.26u ng=60
XRB VDD BS VSS rsil w=20u l=30u

* gate feed
* 1.5 kohm charges the 470 pF board block in under 1 us, so RFIN settles
* within 20 us of the ramp at ss and -40 C; against the 50 ohm source it
* adds an estimated 0.15 dB of noise figure
XRG VG IN VSS rppd w=1u l=5.6u

* wire loads and plate parasitics
* bottom plates at 7 aF/um2 on Metal5
XPF OUT VSS cparasitic c=370f
XPD OUT VSS cparasitic c=370f
XPG IN VSS cparasitic c=70f
XWI IN VSS cparasitic c=60f
XWO OUT VSS cparasitic c=80f
XWS SRC VSS cparasitic c=40f
XWF FB VSS cparasitic c=30f
XWG FBG VSS cparasitic c=30f
XWD FBD VSS cparasitic c=30f

.ends in_stage
