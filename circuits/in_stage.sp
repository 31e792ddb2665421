* antler-step input stage

.subckt in_stage VDD VSS IN OUT VG VB SRC FBG FBD

* gain device
* 36 fingers of 10 um at L = 0.13 um: about 30 uA/um, fT near 40 GHz at 11 mA
XM1 OUT IN SRC VSS sg13_lv_nmos w=360u l=0.13u ng=36

* source degeneration, fixed leg
* 6 ohm is the low-range R_i1 alone; the high-range leg is in range_net.
* Against 10 ohm, this holds M1 in saturation at 1.08 V and 125 C in the low range.
* Five 4 um segments in parallel, drawn in common-centroid with the other R_i legs.
XRI1 SRC VSS VSS rsil w=4u l=15.9u
XRI2 SRC VSS VSS rsil w=4u l=15.9u
XRI3 SRC VSS VSS rsil w=4u l=15.9u
XRI4 SRC VSS VSS rsil w=4u l=15.9u
XRI5 SRC VSS VSS rsil w=4u l=15.9u

* source peaking cap
* 12 units (14.6 pF) put a zero near 1.8 GHz against the low-range 6 ohm, so Gm1
* rises where the drain node rolls off; its zero moves with rsil, as the poles do
XCS1 SRC VSS cap_cmim w=27u l=30u
XCS2 SRC VSS cap_cmim w=27u l=30u
XCS3 SRC VSS cap_cmim w=27u l=30u
XCS4 SRC VSS cap_cmim w=27u l=30u
XCS5 SRC VSS cap_cmim w=27u l=30u
XCS6 SRC VSS cap_cmim w=27u l=30u
XCS7 SRC VSS cap_cmim w=27u l=30u
XCS8 SRC VSS cap_cmim w=27u l=30u
XCS9 SRC VSS cap_cmim w=27u l=30u
XCS10 SRC VSS cap_cmim w=27u l=30u
XCS11 SRC VSS cap_cmim w=27u l=30u
XCS12 SRC VSS cap_cmim w=27u l=30u

* shunt feedback, fixed leg
* 123 ohm in two 1 um segments, coupled by 24 units (32.4 pF) with their
* plates on the drain. The leg opens below about 40 MHz; C_C's droop
* offsets its rise at 100 MHz, and the units saved go to peaking.
XRF1 IN FB VSS rsil w=1u l=34.5u
XRF2 IN FB VSS rsil w=1u l=34.5u
XCF1 FB OUT cap_cmim w=30u l=30u
XCF2 FB OUT cap_cmim w=30u l=30u
XCF3 FB OUT cap_cmim w=30u l=30u
XCF4 FB OUT cap_cmim w=30u l=30u
XCF5 FB OUT cap_cmim w=30u l=30u
XCF6 FB OUT cap_cmim w=30u l=30u
XCF7 FB OUT cap_cmim w=30u l=30u
XCF8 FB OUT cap_cmim w=30u l=30u
XCF9 FB OUT cap_cmim w=30u l=30u
XCF10 FB OUT cap_cmim w=30u l=30u
XCF11 FB OUT cap_cmim w=30u l=30u
XCF12 FB OUT cap_cmim w=30u l=30u
XCF13 FB OUT cap_cmim w=30u l=30u
XCF14 FB OUT cap_cmim w=30u l=30u
XCF15 FB OUT cap_cmim w=30u l=30u
XCF16 FB OUT cap_cmim w=30u l=30u
XCF17 FB OUT cap_cmim w=30u l=30u
XCF18 FB OUT cap_cmim w=30u l=30u
XCF19 FB OUT cap_cmim w=30u l=30u
XCF20 FB OUT cap_cmim w=30u l=30u
XCF21 FB OUT cap_cmim w=30u l=30u
XCF22 FB OUT cap_cmim w=30u l=30u
XCF23 FB OUT cap_cmim w=30u l=30u
XCF24 FB OUT cap_cmim w=30u l=30u

* low-range feedback coupling
* The switched R_F1 leg gets its own caps so that FBG and FBD rest at ground,
* where the range switch is a plain NMOS with full gate drive. The gate-side cap
* is 16 units (21.6 pF) and the drain-side cap 20 units (27.0 pF). The gate-side
* plate loads RFIN in both ranges, so added units would go to the drain side.
XCFG1 FBG IN cap_cmim w=30u l=30u
XCFG2 FBG IN cap_cmim w=30u l=30u
XCFG3 FBG IN cap_cmim w=30u l=30u
XCFG4 FBG IN cap_cmim w=30u l=30u
XCFG5 FBG IN cap_cmim w=30u l=30u
XCFG6 FBG IN cap_cmim w=30u l=30u
XCFG7 FBG IN cap_cmim w=30u l=30u
XCFG8 FBG IN cap_cmim w=30u l=30u
XCFG9 FBG IN cap_cmim w=30u l=30u
XCFG10 FBG IN cap_cmim w=30u l=30u
XCFG11 FBG IN cap_cmim w=30u l=30u
XCFG12 FBG IN cap_cmim w=30u l=30u
XCFG13 FBG IN cap_cmim w=30u l=30u
XCFG14 FBG IN cap_cmim w=30u l=30u
XCFG15 FBG IN cap_cmim w=30u l=30u
XCFG16 FBG IN cap_cmim w=30u l=30u
XCFD1 FBD OUT cap_cmim w=30u l=30u
XCFD2 FBD OUT cap_cmim w=30u l=30u
XCFD3 FBD OUT cap_cmim w=30u l=30u
XCFD4 FBD OUT cap_cmim w=30u l=30u
XCFD5 FBD OUT cap_cmim w=30u l=30u
XCFD6 FBD OUT cap_cmim w=30u l=30u
XCFD7 FBD OUT cap_cmim w=30u l=30u
XCFD8 FBD OUT cap_cmim w=30u l=30u
XCFD9 FBD OUT cap_cmim w=30u l=30u
XCFD10 FBD OUT cap_cmim w=30u l=30u
XCFD11 FBD OUT cap_cmim w=30u l=30u
XCFD12 FBD OUT cap_cmim w=30u l=30u
XCFD13 FBD OUT cap_cmim w=30u l=30u
XCFD14 FBD OUT cap_cmim w=30u l=30u
XCFD15 FBD OUT cap_cmim w=30u l=30u
XCFD16 FBD OUT cap_cmim w=30u l=30u
XCFD17 FBD OUT cap_cmim w=30u l=30u
XCFD18 FBD OUT cap_cmim w=30u l=30u
XCFD19 FBD OUT cap_cmim w=30u l=30u
XCFD20 FBD OUT cap_cmim w=30u l=30u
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

* antenna tie
* The C_FG plates put 360 times M1's gate area of metal on IN, against 200
* without a diode. An off NMOS drain counts as a diode once it holds more than
* 0.16 um2, which the drawn 0.48 um width gives (0.163 um2). Minimum length
* leaks least in the kit's model: 1.8 nA at ff, 125 C and 1.32 V, and 3.2 nA
* with the whole supply on the drain. The drain adds 0.45 fF to RFIN.
XTIE IN VSS VSS VSS sg13_lv_nmos w=0.48u l=0.13u ng=1

.ends in_stage
