* antler-step servo amplifier

.subckt ota5 VDD VSS INP INN OUT TAIL

* input pair
* 20 um at L = 0.5 um keeps the offset near 1.5 mV and leaves the tail
* 0.15 V at the lowest input level
XMP D INP T VSS sg13_lv_nmos w=20u l=0.5u ng=2
XMN OUT INN T VSS sg13_lv_nmos w=20u l=0.5u ng=2

* mirror load
XLD D D VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2
XLO OUT D VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2

* tail
* seven reference units, about 200 uA, so OUT can source the gate feed at start-up
XT1 T TAIL VSS VSS sg13_lv_nmos w=35u l=1u ng=7

* wire loads
XWD D VSS cparasitic c=10f
XWT T VSS cparasitic c=10f

.ends ota5
