# antler-step datasheet

antler-step is a 50-ohm broadband gain block for the IF and baseband strip of a wideband receiver on IHP SG13G2. It gives 12 dB or 6 dB, set by a static pin, from 100 MHz to beyond 2.5 GHz. Two resistive shunt-series feedback stages carry the signal, and a replica bias holds each stage's Gm·R against an rsil reference, so the gain and the port match hold untrimmed over a 1.08 to 1.32 V supply and from -40 to 125 C. The core is drawn and every transistor figure below comes from its extracted netlist. The replica bias and the supply decap are not drawn yet and are simulated as their schematics.

## Features

- 12.04 dB (high range) or 6.52 dB (low range) at 100 MHz, typical
- 11.06 to 13.01 dB (high range) and 4.98 to 7.10 dB (low range) from 100 MHz to 1 GHz over corners, supply and temperature, and 10.81 to 13.39 dB and 4.53 to 7.46 dB for every mismatch sample at every corner
- -3 dB bandwidth of at least 2.78 GHz in both ranges at every corner
- S11 and S22 at most -10.4 dB from 100 MHz to 2 GHz
- Noise figure of 6.26 dB at 1 GHz at most over corners, supply and temperature
- Output 1 dB compression of -0.14 dBm at 500 MHz at the slow corner, from a 12 ns transient
- 26.8 mA from 1.2 V at 27 C, choke-fed output stage included
- Unconditionally stable (K and mu above 1) from 10 MHz to 30 GHz with a ground return of at most 0.095 nH
- Drawn core of 530.8 x 554.2 um, the replica bias and decap not yet drawn
- Verilog-A model for system simulation

Every figure of this datasheet comes from run S, the sign-off in CI, on the core extracted with its wiring resistance, unless its row or caption names another run (see Runs).

## Block diagram

```
              VDD                                       board supply
               |                                             |
      R_D (rsil) || bleed PMOS (VB)                    1 uH choke, Q 30
               |                                             |
RFIN --+-- M1 gate     M1 drain --+-- C_C --+-- M2 gate     M2 drain --+-- RFOUT
       |                          |         |                          |
       +--[R_F1 123]--[C_F1]------+         +--[R_F2]--[C_F2]----------+
       |                          |         |
       +--C_FG--+--[switch, 190]--+--C_FD   R_G2 <- VG2
       |      FBG (0 V)        FBD (0 V)
    R_G1 <- VG1

    M1 source: R_i1 fixed leg, RANGE-switched leg and peaking cap
    replica_bias: reference, RANGE buffer, one Gm servo per stage -> VG1, VG2, VB
    decap: 290 pF of MOS capacitors behind 2 ohm, VDD to VSS
```

The input stage (M1) is matched at RFIN, and the output stage (M2) at RFOUT. RANGE switches a second R_F1 leg in for the low range and a second R_i1 leg in for the high range. Each servo of the replica bias drives two halves of a scaled replica of its stage and moves their gate until Gm·R_T equals a fixed ratio, and the stage's gate takes the same voltage through its gate feed.

## Application circuit

```
                     board supply, 1.08 to 1.32 V
                       |                    |
                  bond wire             1 uH choke
                       |                    |
                      VDD                   |
                       |                    |
 50 ohm source --||-- RFIN  antler-step  RFOUT --+--||-- 50 ohm load
                470 pF         |   |                  10 nF
                             RANGE VSS (to the board's ground, at most 0.095 nH)
```

| Part | Value | Purpose |
|---|---|---|
| Input DC block | 470 pF | keeps the RFIN bias; with the 1.5 kohm gate feed it settles within 1 us |
| Output DC block | 10 nF | |
| VDD bond wire | 1 nH, 0.1 ohm | the benches' supply connection; the block's own decap holds VDD above about 300 MHz |
| Output choke | 1 uH, 0.5 ohm series, Q of 30 at 100 MHz, rated for M2's DC current (12.46 mA typical, 18.71 mA at most, at fast, -40 C and 1.32 V) | feeds the output stage, whose drain sits at the supply |
| Ground return | at most 0.095 nH from VSS to the board's ground, which the ports and the supply share | keeps K and mu above 1 and S11 and S22 at most -10 dB in both ranges at every corner (run G) |

The benches of this datasheet use exactly these parts and take VSS as ideal, except run G, which adds the ground return's inductance.

The input and output currents both return through VSS, so the ground return's inductance feeds the output back to the input. The low range's S11 is the first row to go. At fast, -40 C and 1.32 V it reads -10.02 dB with 0.095 nH and -9.99 dB with 0.1 nH. The high range's K and mu stay above 1 up to 0.17 nH and fall below it from 0.18 nH at the same corner, with their least value near 6 GHz. A ground return of a few down-bonds (0.2 nH) therefore fails K, mu and S11 at the fast corner, with K at 0.82 and mu at 0.89 in the high range and S11 at -9.59 dB in the low range (fast, -40 C, 1.32 V). Any ground inductance also lowers K at the slow corner near 30 GHz, to 1.02 with 0.095 nH and 1.006 with 0.2 nH. Keep the ground return at most 0.095 nH, and put your package's ground model into your own simulation.

The supply reaches the output strongly, because stage 1's drain load returns to VDD and stage 2 amplifies what it picks up, and below about 20 MHz the choke adds its own share. From the board supply to a 50 ohm load the coupling is -6.3 to -6.5 dB at 100 MHz at tt (-7.7 to -7.8 dB at slow and -5.2 to -5.7 dB at fast, both ranges), -15.3 to -18.1 dB at 1 GHz, and at its worst -1.1 to -6.0 dB at 10 MHz (benches/supply_coupling.sp, a hand run of `signoff sim` at tt, slow and fast on commit 7361dab with the same layout as run P). Filter the board supply that feeds VDD and the choke so that its noise and ripple, raised by these figures, stay below your signal floor. Their choke is an ideal 1 uH inductor with a series and a parallel resistor, so it has no self-resonance. A real choke turns capacitive above its self-resonant frequency and then loads RFOUT, so choose one whose impedance stays well above 50 ohm over the band you use and check it in your own simulation with the choke's measured model. A larger input block slows the start-up, because RFIN charges through the gate feed. Tie RANGE to VDD or VSS. It is a static input, and the gain is not specified while it changes.

## Pins

| Pin | Type | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, through a bond wire of about 1 nH |
| VSS | ground | The stability and match figures need a ground return of at most 0.095 nH to the board's ground of RFIN, RFOUT and the supply (see Application circuit). |
| RFIN | RF input | 50 ohm, DC at about 0.63 V in the high range and 0.60 V in the low range, block on the board |
| RFOUT | RF output | 50 ohm, DC at the supply through the choke, block on the board |
| RANGE | static input | VDD selects 12 dB, VSS selects 6 dB |

## Operating limits

| Limit | Value | Run |
|---|---|---|
| Supply | 1.08 to 1.32 V. No run covers a higher supply. | |
| Temperature | -40 to 125 C | |
| Largest output level | -1.1 dBm into 50 ohm (0.28 V peak) at a 1.32 V supply, +2.0 dBm (0.40 V peak) at 1.2 V and +4.3 dBm (0.52 V peak) at 1.08 V | by hand |
| Largest supply current | 40.89 mA (fast, -40 C, 1.32 V, high range) | S |
| Largest burst after which the gain is within 0.1 dB 0.1 us later | -10 dBm available for 100 ns (high range, tt). A 1 us burst at -10 dBm leaves 0.36 dB. Within the rating at 1.2 V. | O |
| Recovery after a 0 dBm burst of 100 ns | within 0.5 dB from 0.05 us, within 0.1 dB from 1 us (high range) and 2 us (low range). Beyond the rating in the high range at tt and fast. | O |
| Recovery after a 0 dBm burst of 1 us | up to 1.44 dB (high range) and 1.69 dB (low range) high at 0.1 to 0.2 us, within 0.5 dB from 2 us and within 0.1 dB from 5 us (1 us and 2 us at fast). Beyond the rating in the high range at tt and fast. | O |

RFOUT sits at the supply through the choke and swings above it by the output amplitude, and the kit rates every terminal pair of the sg13_lv devices at 1.6 V (VDS_MAX, VDB_MAX and VGD_MAX). The largest output level is the level at which RFOUT's peak reaches that rating with a sine at RFOUT, and it is worked out by hand. Near compression the harmonics can raise the peak above that of the sine, and run L reads the fundamental only. At 1.32 V the amplitude may reach 1.6 - 1.32 = 0.28 V, which delivers 0.28² / (2 · 50 ohm) = 0.78 mW (-1.1 dBm) to the load. At the greatest gain from 100 MHz to 1 GHz (13.01 dB in the high range and 7.10 dB in the low range) that is -14.1 dBm and -8.2 dBm available at RFIN, and below 100 MHz the gain rises, so less input reaches it. The compression row is judged at 1.08 V, where its 1 dB compression points (-0.14 to 3.25 dBm) lie inside the +4.3 dBm allowed there. At 1.32 V they lie at +0.37 to +4.12 dBm, above the largest output level, so at the top of the supply the rating, not compression, sets the largest output (run L).

A burst that drives the output past the largest output level exceeds the rating, so its recovery figures describe an overload beyond it, not allowed use. At 500 MHz, tt, 27 C and 1.2 V, a -10 dBm burst gives +1.4 dBm out in the high range, and a 0 dBm burst gives +5.1 dBm in the high range and +1.0 dBm in the low range (run L). The 0 dBm bursts of the high range therefore exceed the rating at tt, and so does the record's fast corner at -40 C and 1.32 V (+7.3 dBm), while its slow corner at 125 C and 1.08 V gives +3.2 dBm, within the +4.3 dBm there. The -10 dBm burst and the low range's 0 dBm burst stay within the rating at 1.2 V and pass it at 1.32 V.

Size your supply for the largest current, not the typical one. The replica loop raises Gm to hold Gm·R when the resistors come out low, so the current follows the resistor corner and the temperature.

A large input drives both stages off their bias, and the AC-coupled nodes keep part of that shift after the input has gone. Most of the error comes from the charge that C_C leaves on the M2 gate, which drains through its gate feed R_G2. Longer bursts leave a larger error, because the M2 gate recharges through R_G2 for longer while the stage-1 drain sits low, and the drain's return then lifts it further. If your system must hold its gain within 0.1 dB right after a blocker, keep the blocker within the largest output level at your supply. Within it, the record holds the high range at -10 dBm and the low range at 0 dBm at tt and 1.2 V, and the high range at 0 dBm at slow and 1.08 V. records/overload.md lists the error against time for each run.

### Supply current at every corner

Current of one instance in the high range, VDD plus the choke, 30 us after a 10 us supply ramp, from the chain runs of run S. The low range draws less (23.2 mA at tt, 1.2 V and 27 C, in the operating-point run on the schematic of commit f2f2f14, whose table below also gives the RFIN levels of the pin table).

| Corner | -40 C, 1.08 V | -40 C, 1.32 V | 27 C, 1.2 V | 125 C, 1.08 V | 125 C, 1.32 V |
|---|---|---|---|---|---|
| tt | 31.40 mA | 33.32 mA | 26.75 mA | 22.48 mA | 23.80 mA |
| slow | 25.42 mA | 27.18 mA | | 18.49 mA | 19.56 mA |
| fast | 38.78 mA | 40.89 mA | | 27.46 mA | 29.61 mA |

The corners are those of the sign-off. The slow corner combines ss transistors with worst-case resistors and caps, and the fast corner ff transistors with best-case ones.

## Operating point

The table gives the operating point at tt, 1.2 V and 27 C, 30 us after a 10 us supply ramp, from a transient of the sp_high and sp_low run decks of `signoff sim --schematic` on commit f2f2f14, with 0 V sources added to a copy of the cells to read the device currents. These are schematic figures. The wiring of the drawn core lowered the supply current at tt to 26.3 mA (the chain bench on the resistance extraction, a hand run of `signoff sim` on commit 7740a95), and the alpha sinks of run S (9.85 and 6.45 units) set it to 26.8 mA, with alpha 1.9% higher in the high range and 3.7% in the low range than at the table's operating point.

| Quantity | High range | Low range |
|---|---|---|
| M1 drain current | 11.06 mA | 7.55 mA |
| Bleed current | 6.96 mA | 4.60 mA |
| M1 drain voltage | 0.665 V | 0.816 V |
| M2 drain current | 12.98 mA | 12.98 mA |
| VG1 | 0.628 V | 0.604 V |
| VG2 | 0.600 V | 0.600 V |
| Supply current | 27.2 mA | 23.2 mA |

The servos set Gm·R_T = N·alpha. With R_T at 1.75 kohm this is 82 mS for Gm1 in the high range, 49 mS in the low range and 82 mS for Gm2. M2 carries more current than its 1/48 replica suggests, and its drain sits at the supply, 0.55 V above the replica's.

## Electrical characteristics

Minimum, typical and maximum over the tt, slow and fast corners, each at -40, 27 and 125 C and 1.08, 1.2 and 1.32 V unless the conditions say otherwise. Typical is tt at 1.2 V and 27 C. Every transistor figure comes from the core as Magic extracts it from the drawn layout with its wiring resistance, with the replica bias as its schematic.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Gain, high range | S21 at 100 MHz | 11.32 | 12.04 | 12.49 | dB |
| Gain, high range | S21 at 1 GHz | 11.46 | 12.49 | 13.01 | dB |
| Gain, low range | S21 at 100 MHz | 5.89 | 6.49 | 6.93 | dB |
| Gain, low range | S21 at 1 GHz | 5.09 | 6.31 | 7.10 | dB |
| Gain, high range | least S21 from 100 MHz to 1 GHz | 11.06 | 12.03 | 12.49 | dB |
| Gain, high range | greatest S21 from 100 MHz to 1 GHz | 11.46 | 12.49 | 13.01 | dB |
| Gain ripple, high range | greatest less least S21, 100 MHz to 1 GHz | 0.35 | 0.46 | 0.59 | dB |
| Gain, low range | least S21 from 100 MHz to 1 GHz | 4.98 | 5.87 | 6.27 | dB |
| Gain, low range | greatest S21 from 100 MHz to 1 GHz | 6.15 | 6.49 | 7.10 | dB |
| Gain ripple, low range | greatest less least S21, 100 MHz to 1 GHz | 0.58 | 0.63 | 1.59 | dB |
| Gain, high range, mismatch | 20 samples, tt, 1.2 V, 27 C | 11.81 | | 12.37 | dB |
| Gain, low range, mismatch | 20 samples, tt, 1.2 V, 27 C | 6.19 | | 6.90 | dB |
| Gain, high range, mismatch | 20 samples at every corner, 1.08 V at -40 and 125 C, and -40 C at 1.32 V | 11.10 | | 12.64 | dB |
| Gain, low range, mismatch | 20 samples at every corner, 125 C at 1.08 V and -40 C at 1.32 V | 5.58 | | 7.31 | dB |
| Gain in band, high range, mismatch | 20 samples at every corner, least and greatest S21 from 100 MHz to 1 GHz, 1.08 V at -40 and 125 C, and 1.32 V at -40 and 27 C | 10.81 | | 13.39 | dB |
| Gain in band, low range, mismatch | 20 samples at every corner, least and greatest S21 from 100 MHz to 1 GHz, 1.08 and 1.32 V at -40 and 125 C | 4.53 | | 7.46 | dB |
| -3 dB bandwidth, high range | from S21 at 100 MHz | 2.784 | 3.799 | 4.918 | GHz |
| -3 dB bandwidth, low range | from S21 at 100 MHz | 3.768 | 4.707 | 5.320 | GHz |
| S11, high range | worst from 100 MHz to 2 GHz | -16.25 | -15.85 | -10.86 | dB |
| S22, high range | worst from 100 MHz to 2 GHz | -14.27 | -14.11 | -11.57 | dB |
| S11, low range | worst from 100 MHz to 2 GHz | -15.65 | -14.44 | -10.49 | dB |
| S22, low range | worst from 100 MHz to 2 GHz | -14.34 | -14.11 | -11.38 | dB |
| Rollett K, high range | least from 10 MHz to 30 GHz | 3.53 | 3.82 | 4.28 | |
| mu, high range | least from 10 MHz to 30 GHz | 1.061 | 1.069 | 1.079 | |
| Rollett K, low range | least from 10 MHz to 30 GHz | 5.08 | 5.48 | 6.03 | |
| mu, low range | least from 10 MHz to 30 GHz | 1.066 | 1.075 | 1.086 | |
| Noise figure, high range | 1 GHz, -40 and 125 C, 1.08 and 1.32 V | 4.44 | | 6.26 | dB |
| Output 1 dB compression, high range | 500 MHz, -40 and 125 C, 1.08 V | -0.14 | | 3.25 | dBm |
| Output third-order intercept, high range | 500 and 520 MHz, tt, slow and fast at their own supply and temperature | 10.79 | 12.66 | 15.14 | dBm |
| Supply current | tt, 1.2 V, 27 C, high range | | 26.75 | | mA |
| Supply current, mismatch | 20 samples, tt, 1.2 V, 27 C | 25.92 | | 28.58 | mA |
| Gain in a transient, high range | 100 MHz tone after a supply ramp, -40 and 125 C, 1.08 and 1.32 V | 11.31 | 12.03 | 12.30 | dB |
| Gain in a transient, low range | as above | 5.89 | 6.49 | 6.92 | dB |
| Bias settling | after a 10 us supply ramp, -40 and 125 C, 1.08 and 1.32 V | 10.63 | | 16.41 | us |
| Servo phase margin | each servo, -40 and 125 C, 1.08 and 1.32 V | 70.2 | | 102.8 | deg |

Both ranges hold their windows from 100 MHz to 1 GHz at every corner, supply and temperature point. The high range varies by at most 0.59 dB within one point. The low range varies by up to 1.59 dB at fast and -40 C, where the switched R_F1 leg's coupling corner still lifts 100 MHz (at 1.08 V it falls from 6.56 dB at 100 MHz to 4.98 dB in band), and by 0.58 to 1.05 dB elsewhere. Under mismatch the low range uses all but about 0.07 dB of its 3 dB window in band.

The capacitance-only extraction of the same layout reads about 0.6 dB more gain (a `signoff run --only spec` of commit 50afce1 without the wiring resistance, whose input servo split its alpha sinks 9.85 and 6.45 units in place of today's 9.81 and 6.49), and there the low range reaches 7.55 dB at fast, -40 C and 1.32 V, over its window. A simulation of the core without its wiring resistance overstates it.

The compression bench holds each input level for 12 ns, while the coupling caps charge through the gate feeds in about 0.1 us. With each level held for 2 us, the slow corner read +1.42 dBm in place of -0.78 dBm on the layout before its wiring was redrawn (run C), so the figures above are low. The third-order intercept comes from a 60 ns two-tone transient in the model bench. At the slow corner (125 C, 1.08 V) it lies 10.9 dB above the 12 ns compression point, against about 10 dB for a tanh stage and 10.6 dB for a cubic.

Below 100 MHz the feedback caps open and the gain rises (run P, each corner at its own supply and temperature). The stability factors hold there too. If your system passes signals below 100 MHz, filter them ahead of antler-step.

| Range | Frequency | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| High | 10 MHz | 17.90 | 15.04 | 20.10 | dB |
| High | 50 MHz | 12.61 | 11.88 | 13.48 | dB |
| High | 100 MHz | 12.04 | 11.80 | 11.78 | dB |
| High | least, 100 MHz to 2 GHz | 11.98 | 10.68 | 11.55 | dB |
| High | greatest, 100 MHz to 2 GHz | 12.49 | 12.27 | 12.04 | dB |
| Low | 10 MHz | 14.81 | 11.82 | 17.15 | dB |
| Low | 50 MHz | 8.08 | 6.71 | 9.60 | dB |
| Low | 100 MHz | 6.49 | 5.89 | 6.93 | dB |
| Low | least, 100 MHz to 2 GHz | 5.87 | 5.70 | 5.42 | dB |
| Low | greatest, 100 MHz to 2 GHz | 6.61 | 6.73 | 6.93 | dB |

From 1 to 2 GHz the slow corner's roll-off sets the least gain (10.69 dB in the high range at 2 GHz).

### Rows not met

Every binding row is met. Three stretch rows are missed, none of which gates the sign-off.

| Row | Target | Worst | Where |
|---|---|---|---|
| -3 dB bandwidth, high range, stretch | at least 4 GHz | 2.784 GHz | slow, 125 C, 1.2 V |
| -3 dB bandwidth, low range, stretch | at least 4 GHz | 3.768 GHz | slow, 125 C, 1.08 V |
| S21 ripple from 100 MHz to 1 GHz, low range, stretch | at most 0.7 dB | 1.59 dB | fast, -40 C, 1.08 V |

The stretch rows on the model's intercept (at least +5 dBm, +10.73 dBm at the slow corner), on the gain at 1 GHz and on the high range's ripple (at most 0.7 dB, 0.59 dB) are met.

## Typical curves

![S21 against frequency](s21.png)

|S21| from 10 MHz to 10 GHz in the high range (solid) and the low range (dashed) at the tt, slow and fast corners, each at its own supply and temperature (run P), on the core with its wiring resistance.

![S11 and S22 against frequency](match.png)

|S11| (top) and |S22| (bottom) from 10 MHz to 10 GHz in both ranges at the three corners (run P), on the core with its wiring resistance. The dotted line marks -10 dB from 100 MHz to 2 GHz.

![Compression at 500 MHz](compression.png)

Output power against available input power at 500 MHz in the high range at the three corners, each level a 12 ns transient (run P), on the core with its wiring resistance. The circles mark the 1 dB compression points. Output levels above the largest output level of the operating limits at each corner's supply exceed the kit's device rating.

![Noise figure](noise.png)

Noise figure from 100 MHz to 3 GHz in the high range at the three corners, from a .noise sweep with noiseless port resistors and the source's share added at 290 K (run P), on the core with its wiring resistance.

## Layout

![Drawn core](layout.png)

The core (both stages, the range network and C_C) is drawn by a Magic script from the kit's device generators and measures 530.8 x 554.2 um, an area of 294,180 um² (run S). Its 171.5 MIM units of 30 x 30 um hold 154,350 um² of MIM and frame a spine of transistors and resistors. The block's MIM budget is 174 units (90% of the kit's per-chip MIM.gR), and the replica bias and decap hold none. The R_F and R_i legs are common-centroid rows of equal segments with dummies. The replica bias and the decap are not drawn yet and add to this area. The gate nets of M1 and M2 each carry the drain of an off NMOS as antenna protection, and `make antenna` runs the kit's antenna deck on the core. The plot is from run P.

The netlist that the sign-off simulates is the core as Magic extracts it from build/layout/antler_core.gds, flat, with the schematic's port order. A sign-off run writes it to build/signoff/antler_step/netlists/antler_core.spice (and build/signoff/antler_core/netlists/antler_core.spice for the core's own configuration). To regenerate it without the whole sign-off, run `make layout model` and then one bench, for example `signoff sim signoff/antler_step.toml sp_high --corner tt`, which writes it to build/signoff/antler_step.sim.sp_high/netlists/antler_core.spice. Both configurations set `parasitics = "rc"` on the core, so the netlist carries the wiring's resistance and capacitance. Magic names and orders its nodes differently on every extraction, so two runs of one bench can differ in the fourth digit.

Every path that carries current or sets gain is a strap or a via array sized by its largest current (fast, -40 C, 1.32 V) at half the kit's limit for 11 years at 105 C, which covers 125 C, and the wiring from each gain device's source to VSS is at most 0.25 ohm. Connect the pins as follows.

| Pin | Layer and place | Note |
|---|---|---|
| VSS | TopMetal2 mesh over the spine, labelled near stage 1 | Both stages and the peaking switch return through the mesh. Join it to your ground over its whole length, since the figures assume the ground at the label. |
| VDD | TopMetal1 plate over the drain load | carries up to 18.7 mA |
| RFIN | Metal5 at M1's gate | |
| RFOUT | TopMetal1 at M2's drain | carries the choke current, up to 20.0 mA |
| VG1, VG2, VB | Metal3 | from the replica bias |
| RANGE | Metal2 | |

## Verilog-A model

model/antler_step.va is a behavioural two-port for system simulation. You compile it with OpenVAF (`make model` writes build/model/antler_step.osdi). Its input is a resistance r_in from RFIN to VSS. The voltage at RFIN passes the coupling shelves and then a second-order low pass with pole frequency f_pole and quality factor q_pole, and drives a Thevenin source v_sat·tanh(gain·v/v_sat) behind r_out between RFOUT and VDD. RANGE above half the supply selects the high-range parameters. The model draws no supply current and makes no noise.

Each shelf stands for coupling caps. A shelf is flat in band, starts to change at its corner f_shelf and reaches shelf times the band gain below f_shelf/shelf. The first section of each range is the feedback caps, which open below 100 MHz and raise the gain. The high range's second section (couple_high, f_couple_high) has a depth below 1 and stands for C_C's droop near 100 MHz, and the low range's second one (leg_low, f_leg_low) for the next corner that the low range shows, which is the switched R_F1 leg's at tt and fast and a slight droop at slow. A shelf of 1 is flat.

### Parameters at each corner

Fitted by the model bench of run S at each corner, at the corner's own supply and temperature, on the core extracted with its wiring resistance. Every small-signal parameter comes from the two-port of the whole chain on that netlist, read away from 100 MHz. The port resistances are the mean resistances at RFIN and RFOUT from 200 to 500 MHz. The poles come from the response from 1 to 8 GHz. The gain and the shelves are fitted to the response from 10 to 50 MHz and from 200 to 500 MHz, with the board's blocks, choke and port dividers taken out through a run of the model itself at unit gain. v_sat comes from the transistors' third-order intercept. The fit never reads the chain at 100 MHz, so the model's S21 there, which the sign-off compares with the transistors', follows from the model's own shape.

| Parameter | Unit | tt | slow | fast |
|---|---|---|---|---|
| r_in_high | ohm | 46.65 | 65.26 | 34.26 |
| r_out_high | ohm | 51.80 | 70.00 | 38.16 |
| gain_high | V/V | 8.789 | 8.792 | 8.543 |
| shelf_high | V/V | 3.443 | 2.805 | 4.213 |
| f_shelf_high | MHz | 31.90 | 18.51 | 48.44 |
| couple_high | V/V | 0.873 | 0.890 | 0.892 |
| f_couple_high | MHz | 140.85 | 192.06 | 206.98 |
| f_pole_high | GHz | 4.265 | 3.363 | 5.454 |
| q_pole_high | | 0.582 | 0.570 | 0.608 |
| r_in_low | ohm | 41.07 | 57.18 | 30.17 |
| r_out_low | ohm | 51.24 | 69.89 | 37.42 |
| gain_low | V/V | 4.385 | 4.498 | 4.292 |
| shelf_low | V/V | 1.980 | 3.473 | 2.729 |
| f_shelf_low | MHz | 8.48 | 28.68 | 6.65 |
| leg_low | V/V | 3.231 | 0.952 | 4.526 |
| f_leg_low | MHz | 44.69 | 285.56 | 69.12 |
| f_pole_low | GHz | 5.105 | 3.906 | 6.443 |
| q_pole_low | | 0.638 | 0.604 | 0.691 |
| v_sat | V | 1.382 | 1.315 | 1.594 |
| Model S21 at 100 MHz, high range | dB | 11.93 | 11.64 | 11.93 |
| Transistor S21 at 100 MHz, high range | dB | 12.04 | 11.80 | 11.78 |
| Model S21 at 100 MHz, low range | dB | 6.52 | 5.93 | 6.92 |
| Transistor S21 at 100 MHz, low range | dB | 6.49 | 5.89 | 6.93 |
| Model OIP3, high range | dBm | 12.61 | 10.73 | 15.12 |
| Transistor OIP3, high range | dBm | 12.66 | 10.79 | 15.14 |

The two tones of the intercept bench start in antiphase, so that their switch-on carries almost no energy below 100 MHz. Started in phase, as in the resistance record of commit 8cae827, the shelves' decaying response leaked into the product bins and read the transistors' intercept low, by 0.95 dB at fast (13.14 against 14.10 dBm). A 150 ns run with the tones in phase and the first 100 ns left out gave 14.04 dBm there.

### Using the model

Load the compiled model and give the instance the pins of the circuit:

```
.control
pre_osdi build/model/antler_step.osdi
.endc

NAMP VDD VSS RFIN RFOUT RANGE antler_tt
.model antler_tt antler_step_model r_in_high=46.65 r_out_high=51.80 gain_high=8.789
+ shelf_high=3.443 f_shelf_high=31.90e6 couple_high=0.873 f_couple_high=140.85e6
+ f_pole_high=4.265e9 q_pole_high=0.582 r_in_low=41.07 r_out_low=51.24 gain_low=4.385
+ shelf_low=1.980 f_shelf_low=8.48e6 leg_low=3.231 f_leg_low=44.69e6 f_pole_low=5.105e9 q_pole_low=0.638 v_sat=1.382
```

Keep the board's DC blocks and choke around the model as in the application circuit, because RFOUT returns its current to VDD.

### Accuracy

On the core with its wiring resistance the model lies within 0.17 dB of the transistors at 100 MHz at every corner (0.102 dB at tt, 0.168 dB at slow and 0.149 dB at fast, run S), and its intercept within 0.06 dB of theirs. The sections fit the response from 10 to 50 MHz and from 200 to 500 MHz within 0.06 dB rms at every corner. The wideband agreement above 1 GHz was last measured in hand runs on commit ff0c543, before the coupling plan was rebalanced, where the two poles could not follow the high range's peaking and the model departed by up to 0.51 dB up to 10 GHz. Expect at least that much now, since the high range peaks by up to 0.5 dB above 1 GHz. The sections act ahead of the limit, so the model limits at the same output level below 100 MHz as in band. Its intercept is fitted at 500 MHz only.

Note that the model's agreement above 1 GHz is fitted, not predicted, because its poles come from the chain's response from 1 to 8 GHz. Only its S21 at 100 MHz is a prediction, since the fit never reads that point. The tanh stage puts the model's output intercept about 10 dB above its output 1 dB compression point (10.6 dB is the figure of a cubic), so the model compresses where a tanh with the transistors' intercept would, not where the transistors' own compression bench reads.

## Runs

Every figure above names one of these runs. They simulate the core as Magic extracts it from the drawn layout, with the replica bias as its schematic, in ngspice 45 with the kit's models.

| Run | What | Extraction | Date | Commit |
|---|---|---|---|---|
| S | `signoff run` on both configurations, by the CI script in a fresh clone | resistance | 2026-12-26 | 25cdb40 |
| P | `make datasheet`: two-port, compression and swept noise benches at tt, slow and fast, and the layout plot | resistance | 2026-12-26 | 7361dab |
| C | `make crossings` (records/crossings.md) | capacitance | 2026-12-25 | af00708 |
| O | `make overload` (records/overload.md) | capacitance | 2026-12-25 | 4c662da |
| M | `make model-records` (doc/model_records.md) | capacitance | 2026-12-25 | 8272e5e |
| L | `signoff sim` of the compression bench by hand at tt, slow and fast, -40, 27 and 125 C and 1.08, 1.2 and 1.32 V, as it stands and on a copy that steps the available input through -40, -10 and 0 dBm in both ranges, without mismatch samples | resistance | 2026-12-26 | 741337b |
| G | `signoff sim` of sp_high and sp_low by hand, on a copy of their decks that joins the chip's VSS to the ports' ground through a series inductance, swept over 16 values from 0 to 0.2 nH (in 5 pH steps from 75 to 100 pH), at tt, slow and fast, -40, 27 and 125 C and 1.08, 1.2 and 1.32 V, without mismatch samples | resistance | 2026-12-26 | 741337b |

Run S was made on the circuits, layout script and model of the commit that holds this datasheet. Since then the servo loop bench starts its servos near their bias and drives both input-stage breaks in one run, and the CI run on commit 036d243 read the same phase margins with it (70.17 to 102.8 deg), and its worst, least and greatest figures of every row lie within 0.0003 GHz, 0.002 dB and 0.0002 (K and mu) of run S's. Run P was made on commit 7361dab, which holds the same circuits, layout and model. Since then the layout script prints one more wiring term and draws the same layout, and the two-port and noise benches start Newton from benches/bias_nodeset.inc, which moved no figure of sp_high, sp_low and noise by more than 0.002 dB in a `signoff sim` of all their runs. Runs L and G were made on commit 741337b, whose circuits, layout, model, compression bench and two-port benches are those of this datasheet. With no inductance run G's K, mu, S11 and S22 agree with run S within 0.0003 and 0.003 dB. Runs C, O and M were made before commit 7740a95 redrew the core's wiring and widened the peaking switch, and run M with the model's earlier fit from the stage schematics. None of them has been rerun since.
