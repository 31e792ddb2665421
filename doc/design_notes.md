# Design notes

These notes record each design failure met while the first cut was built, with its cause and the fix that went in. Figures name the run that made them.

## Feedback caps too small for the 100 MHz row

With 15 pF in series with R_F1 the chain gave 12.6 dB at 100 MHz but only 5 dB above 1 GHz, because the feedback only closed above a few hundred megahertz. The fix is a feedback capacitance of 25 to 50 pF, large against R_F1 at 100 MHz.

## Transmission gate at the gate level

The low-range R_F1 leg was first switched by a transmission gate at the gate's DC level (about 0.6 V). At ss, -40 C and 1.08 V both devices sit near threshold, and a pair of 100 um devices measured 540 ohm, against a 292 ohm leg. R_F1 now sits between two cap_cmim, so both of its ends (FBG and FBD) rest at ground through an rppd. The range switch is then a plain NMOS with the whole supply on its gate (8 ohm for 100 um at the same corner). This adds the port FBD to in_stage and range_net, whose lists are now `VDD VSS IN OUT VG VB SRC FBG FBD` and `VDD VSS RANGE FBG FBD SRC`.

## Bleed output resistance

At L = 0.13 um the bleed PMOS had an output conductance of 5.4 mS at 0.3 V, which loaded the interstage as much as R_D and cost about 3 dB. The bleed now runs at L = 0.26 um, and R_D was raised to 130 ohm with the other resistors re-solved on a nodal model that includes the device output conductances.

## OTA input range in the low range

With resistive replica loads the servo inputs sat within 0.2 V of the supply in the low range. The NMOS input pair of the OTA fell into triode, and the operating point latched with VG1 low and M1 at 3.8 mA. The replica drains now feed a PMOS diode (drain A) and its mirror (drain B), so the OTA inputs sit one source-gate voltage below the supply and drain B swings with I_B - I_A - alpha I_T at high gain.

## Supply sensitivity from OTA offset

Before the current comparison, the sensed difference was only 1.4 mV for each 1% of Gm, and the OTA's systematic offset (its mirror load at unequal drain voltages) moved 13 mV across the supply range. High-range S21 then moved from 12.1 to 14.0 dB between 1.08 and 1.32 V. The current comparison ahead of the OTA raised the sensed signal about twentyfold and brought the spread to 0.5 dB.

## Two-port sweep end

`sp dec 40 1e7 3e10` ends at 29.85 GHz, because the decade grid has no point at 30 GHz, and the K and mu band then lacked its upper edge. The benches now sweep to 32 GHz.
