# antler-step

antler-step is a 50-ohm broadband gain block for the IF and baseband strip of a wideband receiver on IHP SG13G2. It gives 12 dB (high range) or 6 dB (low range) from 100 MHz to beyond 2.5 GHz from one 1.08 to 1.32 V supply, untrimmed from -40 to 125 C. Two resistive shunt-series feedback stages carry the signal. A replica bias holds each stage's Gm·R constant against an rsil reference, so the gain follows resistor ratios rather than process, supply or temperature. The core (both stages, the range network and the interstage cap) is drawn. The replica bias is not drawn yet and is simulated as its schematic.

The datasheet (doc/datasheet.md) gives the application circuit, the electrical characteristics over corners, the typical curves, the layout and the Verilog-A model. doc/design_notes.md records the design steps, the benches and the records made outside CI, and doc/design_review.rst the review cases.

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
```

The input stage (M1) is matched at RFIN, and the output stage (M2) at RFOUT. M2 is fed through the external choke, so its drain sits at the supply. RANGE switches a 190 ohm R_F1 leg in for the low range and a 4.3 ohm R_i1 leg with a peaking cap in for the high range. Each servo drives two halves of a scaled replica of its stage and moves their gate until Gm·R_T equals a ratio of geometry, and the stage's gate takes the same voltage through its gate feed.

## Results

RESULTS_PREFACE

| Row | Limit | Worst | Unit | Where | Range of values | Status |
|---|---|---|---|---|---|---|
| High-range S21 at 100 MHz | at least 10.5, at most 13.5 | 11.514 | dB | fast temp=125 vdd=1.08 | 11.514 to 12.481 | met |
| Low-range S21 at 100 MHz | at least 4.5, at most 7.5 | 6.9174 | dB | fast temp=-40 vdd=1.32 | 5.2712 to 6.9174 | met |
| High-range S21 at 100 MHz, every mismatch sample | at least 10.5, at most 13.5 | 12.668 | dB | tt sample 17 | 11.861 to 12.668 | met |
| Low-range S21 at 100 MHz, every mismatch sample | at least 4.5, at most 7.5 | 6.6805 | dB | tt sample 17 | 5.7316 to 6.6805 | met |
| High-range -3 dB bandwidth | at least 2.5 | 2.6661 | GHz | slow temp=125 vdd=1.32 | 2.6661 to 4.6754 | met |
| Low-range -3 dB bandwidth | at least 2.5 | 2.8749 | GHz | fast temp=-40 vdd=1.08 | 2.8749 to 4.3598 | met |
| High-range -3 dB bandwidth, stretch | at least 4 | 2.6661 | GHz | slow temp=125 vdd=1.32 | 2.6661 to 4.6754 | missed (stretch) |
| Low-range -3 dB bandwidth, stretch | at least 4 | 2.8749 | GHz | fast temp=-40 vdd=1.08 | 2.8749 to 4.3598 | missed (stretch) |
| High-range S11, 100 MHz to 2 GHz | at most -10 | -10.433 | dB | slow temp=125 vdd=1.08 | -15.95 to -10.433 | met |
| High-range S22, 100 MHz to 2 GHz | at most -10 | -12.553 | dB | slow temp=125 vdd=1.32 | -15.748 to -12.553 | met |
| Low-range S11, 100 MHz to 2 GHz | at most -10 | -11.026 | dB | fast temp=-40 vdd=1.32 | -15.417 to -11.026 | met |
| Low-range S22, 100 MHz to 2 GHz | at most -10 | -12.314 | dB | fast temp=-40 vdd=1.08 | -15.948 to -12.314 | met |
| High-range Rollett K, 10 MHz to 30 GHz | at least 1 | 3.334 |  | slow temp=-40 vdd=1.32 | 3.334 to 4.0664 | met |
| High-range mu, 10 MHz to 30 GHz | at least 1 | 1.0233 |  | slow temp=125 vdd=1.08 | 1.0233 to 1.0414 | met |
| Low-range Rollett K, 10 MHz to 30 GHz | at least 1 | 5.059 |  | slow temp=-40 vdd=1.32 | 5.059 to 5.9319 | met |
| Low-range mu, 10 MHz to 30 GHz | at least 1 | 1.0272 |  | slow temp=125 vdd=1.08 | 1.0272 to 1.0465 | met |
| High-range noise figure at 1 GHz, from .noise | at most 6.5 | 6.0851 | dB | fast temp=125 vdd=1.08 | 4.273 to 6.0851 | met |
| High-range output 1 dB compression at 500 MHz, from a transient | at least -8 | -0.79136 | dBm | slow temp=125 vdd=1.08 | -0.79136 to 2.8702 | met |
| Supply current at 1.2 V and 27 C | at most 30 | 27.199 | mA | tt | 27.199 to 27.199 | met |
| High-range gain of the whole circuit in a transient, typical corner | at least 10.5, at most 13.5 | 12.134 | dB | tt | 12.134 to 12.134 | met |
| Low-range gain of the whole circuit in a transient, typical corner | at least 4.5, at most 7.5 | 6.0935 | dB | tt | 6.0935 to 6.0935 | met |
| High-range gain of the whole circuit in a transient after a supply ramp | at least 10.5, at most 13.5 | 11.508 | dB | fast temp=125 vdd=1.08 | 11.508 to 12.471 | met |
| Low-range gain of the whole circuit in a transient after a supply ramp | at least 4.5, at most 7.5 | 6.9091 | dB | fast temp=-40 vdd=1.32 | 5.2622 to 6.9091 | met |
| Bias settling after a 10 us supply ramp, on the supply current and the RFIN bias | at most 20 | 17.43 | us | slow temp=-40 vdd=1.08 | 10.79 to 17.43 | met |
| Phase margin of each replica servo loop | at least 60 | 72.925 | deg | slow temp=-40 vdd=1.32 | 72.925 to 101.8 | met |
| Model S21 at 100 MHz against the transistors, both ranges | at most 0.5 | 0.084613 | dB | fast | 0.071517 to 0.084613 | met |
| Model OIP3, high range, stretch | at least 5 | 10.144 | dBm | slow | 10.144 to 13.722 | met (stretch) |
| Crossings of the opened input-stage servo, high range | at least 1, at most 1 | 1 |  | tt temp=-40 vdd=1.08 | 1 to 1 | met |
| Crossings of the opened input-stage servo, low range | at least 1, at most 1 | 1 |  | tt temp=-40 vdd=1.08 | 1 to 1 | met |
| Crossings of the opened output-stage servo | at least 1, at most 1 | 1 |  | tt temp=-40 vdd=1.08 | 1 to 1 | met |
| Crossings of the opened input-stage servo, high range, every mismatch sample | at least 1, at most 1 | 1 |  | tt sample 1 | 1 to 1 | met |
| Crossings of the opened input-stage servo, low range, every mismatch sample | at least 1, at most 1 | 1 |  | tt sample 1 | 1 to 1 | met |
| Crossings of the opened output-stage servo, every mismatch sample | at least 1, at most 1 | 1 |  | tt sample 1 | 1 to 1 | met |
| High-range S21 at 100 MHz, every mismatch sample at every corner | at least 10.5, at most 13.5 | 13.07 | dB | slow temp=-40 vdd=1.32 sample 17 | 11.292 to 13.07 | met |
| Low-range S21 at 100 MHz, every mismatch sample at every corner | at least 4.5, at most 7.5 | 7.4321 | dB | fast temp=-40 vdd=1.32 sample 17 | 4.9326 to 7.4321 | met |
| Supply current at 1.2 V and 27 C, every mismatch sample | at most 30 | 29.808 | mA | tt sample 17 | 26.072 to 29.808 | met |
| High-range S21 at 100 MHz, drawn core extracted | at least 10.5, at most 13.5 | 11.114 | dB | slow | 11.114 to 11.462 | met |
| Low-range S21 at 100 MHz, drawn core extracted with wiring resistance | at least 4.5, at most 7.5 | 4.9703 | dB | slow | 4.9703 to 6.284 | met |
| High-range -3 dB bandwidth, drawn core extracted with wiring resistance | at least 2.5 | 2.5308 | GHz | slow | 2.5308 to 4.2523 | met |
| Low-range -3 dB bandwidth, drawn core extracted with wiring resistance | at least 2.5 | 3.1421 | GHz | slow | 3.1421 to 3.7375 | met |
| High-range S11, 100 MHz to 2 GHz, drawn core extracted with wiring resistance | at most -10 | -10.187 | dB | slow | -15.465 to -10.187 | met |
| Low-range S11, 100 MHz to 2 GHz, drawn core extracted with wiring resistance | at most -10 | -11.623 | dB | fast | -15.299 to -11.623 | met |
| High-range S22, 100 MHz to 2 GHz, drawn core extracted with wiring resistance | at most -10 | -12.712 | dB | slow | -15.379 to -12.712 | met |
| Low-range S22, 100 MHz to 2 GHz, drawn core extracted with wiring resistance | at most -10 | -12.531 | dB | fast | -15.599 to -12.531 | met |

RESULTS_SUMMARY

## Running

```
make sim         # draw the core, then run the whole chain at the typical corner
make test        # run the unit tests, draw the core, run the antenna deck, then the sign-off
```

`make test` runs the Tcl tests (they end with a line `N passed, N failed`), draws the core, runs the kit's antenna deck on it and then `signoff run` on every configuration in signoff/. `.ci/run` installs what it needs from Debian's packages, runs `make test` and prints its wall and CPU time and signoff/pending. doc/design_notes.md lists the other make targets.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| RFIN | input | 50 ohm, DC-blocked on the board by 470 pF |
| RFOUT | output | 50 ohm, DC-blocked by 10 nF, fed from the supply by a 1 uH choke |
| RANGE | input | static CMOS level, high selects 12 dB, low selects 6 dB |

## Tools

The project needs these tools, which are installed on the chip machine.

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending |
| ngspice 45 | every simulation, with the kit's PSP and r3_cmc OSDI models |
| Tcl 8.6 and tcllib | measurement scripts and tests |
| IHP SG13G2 PDK under PDK_ROOT | devices, corners, Magic generators and KLayout decks |
| Magic 8.3 and Netgen | drawing the core, and the extraction and LVS that signoff runs |
| KLayout with its Python module ($PYTHON_EXE) | the rppd post-step, the DRC that signoff runs, the antenna deck and the layout plot |
| OpenVAF | compiling the Verilog-A model |
| gnuplot (gnuplot-nox, installed by `make datasheet`) | the datasheet's curves |

signoff's drc leaves the antenna rules out on drawn cells. `make antenna` runs the kit's antenna deck on the drawn core and fails on any violation, and `make test` runs it before the sign-off.
