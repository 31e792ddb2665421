* antler-step supply decap

.subckt decap VDD VSS

* damping legs
* 2 ohm in all, near sqrt(L/C) for the 1 nH bond wire. Undamped, the decap
* and the wire ring in band with a Q above 10, and VDD then moves under R_D's
* signal current enough to lift S21 (0.65 dB at 500 MHz with 100 pF).
XR1 VDD G VSS rsil w=2u l=8u
XR2 VDD G VSS rsil w=2u l=8u
XR3 VDD G VSS rsil w=2u l=8u
XR4 VDD G VSS rsil w=2u l=8u
XR5 VDD G VSS rsil w=2u l=8u
XR6 VDD G VSS rsil w=2u l=8u
XR7 VDD G VSS rsil w=2u l=8u
XR8 VDD G VSS rsil w=2u l=8u
XR9 VDD G VSS rsil w=2u l=8u
XR10 VDD G VSS rsil w=2u l=8u
XR11 VDD G VSS rsil w=2u l=8u
XR12 VDD G VSS rsil w=2u l=8u
XR13 VDD G VSS rsil w=2u l=8u
XR14 VDD G VSS rsil w=2u l=8u
XR15 VDD G VSS rsil w=2u l=8u
XR16 VDD G VSS rsil w=2u l=8u

* MOS capacitors
* 290 pF at tt (274 to 306 pF over the corners), nearly thirty times a 10 pF
* VB line cap. 100 pF meets the ten-times rule but, at its best damping, still
* moves S21 by 0.09 dB at fast. The kit's model is quasi-static and shows no
* channel resistance, so L stays at 4 um, where the channel adds an estimated
* 0.1 to 0.3 ohm to the damping legs.
XC1 VSS G VSS VSS sg13_lv_nmos w=360u l=4u ng=36
XC2 VSS G VSS VSS sg13_lv_nmos w=360u l=4u ng=36
XC3 VSS G VSS VSS sg13_lv_nmos w=360u l=4u ng=36
XC4 VSS G VSS VSS sg13_lv_nmos w=360u l=4u ng=36
XC5 VSS G VSS VSS sg13_lv_nmos w=360u l=4u ng=36
XC6 VSS G VSS VSS sg13_lv_nmos w=360u l=4u ng=36
XC7 VSS G VSS VSS sg13_lv_nmos w=360u l=4u ng=36
XC8 VSS G VSS VSS sg13_lv_nmos w=360u l=4u ng=36
XC9 VSS G VSS VSS sg13_lv_nmos w=360u l=4u ng=36
XC10 VSS G VSS VSS sg13_lv_nmos w=360u l=4u ng=36
XC11 VSS G VSS VSS sg13_lv_nmos w=360u l=4u ng=36
XC12 VSS G VSS VSS sg13_lv_nmos w=360u l=4u ng=36
XC13 VSS G VSS VSS sg13_lv_nmos w=360u l=4u ng=36
XC14 VSS G VSS VSS sg13_lv_nmos w=360u l=4u ng=36
XC15 VSS G VSS VSS sg13_lv_nmos w=360u l=4u ng=36
XC16 VSS G VSS VSS sg13_lv_nmos w=360u l=4u ng=36

* wire loads
XWG G VSS cparasitic c=100f

.ends decap
