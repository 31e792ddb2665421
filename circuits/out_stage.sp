* antler-step output stage

.subckt out_stage VSS IN OUT VG

* gain device
* 48 fingers of 10 um: its drain sits at the supply, above its replica's,
* so it runs at a lower density than M1 to hold the supply current
XM2 OUT IN SRC VSS sg13_lv_nmos w=480u l=0.13u ng=48

* source degeneration
* 2.5 ohm, gm2 near 100 mS for Gm2 of 80 mS
XRI SRC VSS VSS rsil w=24u l=7.3u
* 21.6 pF lifts Gm2 above 2 GHz to offset the interstage pole
XCS SRC VSS cap_cmim w=120u l=120u

* shunt feedback
* 150 ohm, matched at RFOUT with Gm2 of 80 mS
XRF IN FB VSS rsil w=2u l=41.6u
* C_F2 near C_C/4 so that their reactances cancel in S22, plate on RFOUT
XCF FB OUT cap_cmim w=115u l=115u

* gate feed
XRG VG IN VSS rppd w=1u l=19u

* wire loads and plate parasitics
XPF OUT VSS cparasitic c=93f
XWI IN VSS cparasitic c=60f
XWO OUT VSS cparasitic c=100f
XWS SRC VSS cparasitic c=40f
XWF FB VSS cparasitic c=30f

.ends out_stage
