* antler-step output stage

.subckt out_stage VSS IN OUT VG

* gain device
* 48 fingers of 10 um: its drain sits at the supply, above its replica's,
* so it runs at a lower density than M1 to hold the supply current
XM2 OUT IN SRC VSS sg13_lv_nmos w=480u l=0.13u ng=48

* source degeneration
* 2.5 ohm, gm2 near 100 mS for Gm2 of 80 mS, in six 4 um segments
XRI1 SRC VSS VSS rsil w=4u l=7.3u
XRI2 SRC VSS VSS rsil w=4u l=7.3u
XRI3 SRC VSS VSS rsil w=4u l=7.3u
XRI4 SRC VSS VSS rsil w=4u l=7.3u
XRI5 SRC VSS VSS rsil w=4u l=7.3u
XRI6 SRC VSS VSS rsil w=4u l=7.3u
* 23 units (31.1 pF) put a zero near 2 GHz against 2.5 ohm, which offsets the
* interstage pole and holds the bandwidth at slow with the higher R_F2
XCS1 SRC VSS cap_cmim w=30u l=30u
XCS2 SRC VSS cap_cmim w=30u l=30u
XCS3 SRC VSS cap_cmim w=30u l=30u
XCS4 SRC VSS cap_cmim w=30u l=30u
XCS5 SRC VSS cap_cmim w=30u l=30u
XCS6 SRC VSS cap_cmim w=30u l=30u
XCS7 SRC VSS cap_cmim w=30u l=30u
XCS8 SRC VSS cap_cmim w=30u l=30u
XCS9 SRC VSS cap_cmim w=30u l=30u
XCS10 SRC VSS cap_cmim w=30u l=30u
XCS11 SRC VSS cap_cmim w=30u l=30u
XCS12 SRC VSS cap_cmim w=30u l=30u
XCS13 SRC VSS cap_cmim w=30u l=30u
XCS14 SRC VSS cap_cmim w=30u l=30u
XCS15 SRC VSS cap_cmim w=30u l=30u
XCS16 SRC VSS cap_cmim w=30u l=30u
XCS17 SRC VSS cap_cmim w=30u l=30u
XCS18 SRC VSS cap_cmim w=30u l=30u
XCS19 SRC VSS cap_cmim w=30u l=30u
XCS20 SRC VSS cap_cmim w=30u l=30u
XCS21 SRC VSS cap_cmim w=30u l=30u
XCS22 SRC VSS cap_cmim w=30u l=30u
XCS23 SRC VSS cap_cmim w=30u l=30u

* shunt feedback
* 180 ohm sets the gain of both ranges without current; RFOUT stays
* matched with Gm2 of 80 mS to better than -11 dB
XRF1 IN FB VSS rsil w=1u l=50u
XRF2 IN FB VSS rsil w=1u l=50u
* 14 units (18.5 pF), plate on RFOUT
XCF1 FB OUT cap_cmim w=29.4u l=30u
XCF2 FB OUT cap_cmim w=29.4u l=30u
XCF3 FB OUT cap_cmim w=29.4u l=30u
XCF4 FB OUT cap_cmim w=29.4u l=30u
XCF5 FB OUT cap_cmim w=29.4u l=30u
XCF6 FB OUT cap_cmim w=29.4u l=30u
XCF7 FB OUT cap_cmim w=29.4u l=30u
XCF8 FB OUT cap_cmim w=29.4u l=30u
XCF9 FB OUT cap_cmim w=29.4u l=30u
XCF10 FB OUT cap_cmim w=29.4u l=30u
XCF11 FB OUT cap_cmim w=29.4u l=30u
XCF12 FB OUT cap_cmim w=29.4u l=30u
XCF13 FB OUT cap_cmim w=29.4u l=30u
XCF14 FB OUT cap_cmim w=29.4u l=30u

* gate feed
XRG VG IN VSS rppd w=1u l=19u

* antenna tie
* The C_C top plates put 900 times M2's gate area of metal on IN. The same
* tie as at M1 clears it, with the same leakage and 0.45 fF on IN2.
XTIE IN VSS VSS VSS sg13_lv_nmos w=0.48u l=0.13u ng=1

.ends out_stage
