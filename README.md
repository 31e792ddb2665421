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

Every figure below comes from the sign-off run that the CI script made on 2026-12-26 in a fresh clone with an empty HOME, on commit 8a5cbca (signoff 1.6c). `make test` took 1180 s on 8 cores and 133.0 CPU-minutes, with 229 unit tests passed and none failed and the kit's antenna deck clean on the core. The verdicts were SIGNOFF PASS for antler_core and SIGNOFF OPEN for antler_step, whose one open item is the planted fault rd_digit_swap, which no row catches since the model is fitted to the extracted chain (signoff/pending).

Both configurations simulate the drawn core as Magic extracts it with its wiring resistance, and the replica bias as its schematic, which is why signoff words each status of antler_step "on the schematic". Rows with a sweep run -40, 27 and 125 C at 1.08, 1.2 and 1.32 V (or the ends named in the row) at the tt, slow and fast corners, and mismatch rows take 20 fixed-seed samples. The last column gives each row's worst value with the core extracted with capacitance only, from a `signoff run --only spec` of the same commit with `parasitics = "rc"` taken out, so that you can see what the wiring resistance costs. The last eight rows judge the core alone, in signoff/antler_core.toml. Magic names and orders the nodes of the resistance extraction differently on every run, so repeated runs differ in the fourth digit (the high-range bandwidth at slow read 2.572 and 2.575 GHz, and the least high-range mu 1.065 and 1.059, in the CI runs on commits 2982b2c and 897caea, which hold the same circuits and layout as each other).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Worst on capacitance only |
|---|---|---|---|---|---|---|---|---|
| High-range S21 at 100 MHz | at least 10.5, at most 13.5 | 11.031 | dB | fast temp=125 vdd=1.08 | 11.031 | 11.961 | met on the schematic | 12.61 |
| Low-range S21 at 100 MHz | at least 4.5, at most 7.5 | 5.3608 | dB | slow temp=125 vdd=1.08 | 5.3608 | 6.5943 | met on the schematic | 7.234 |
| High-range S21 at 100 MHz, every mismatch sample | at least 10.5, at most 13.5 | 11.068 | dB | tt sample 16 | 11.068 | 11.897 | met on the schematic | 12.585 |
| Low-range S21 at 100 MHz, every mismatch sample | at least 4.5, at most 7.5 | 5.4234 | dB | tt sample 16 | 5.4234 | 6.3379 | met on the schematic | 6.8256 |
| High-range -3 dB bandwidth | at least 2.5 | 2.5564 | GHz | slow temp=125 vdd=1.2 | 2.5564 | 4.3031 | met on the schematic | 2.6971 |
| Low-range -3 dB bandwidth | at least 2.5 | 3.2546 | GHz | slow temp=125 vdd=1.08 | 3.2546 | 4.3752 | met on the schematic | 3.2388 |
| High-range -3 dB bandwidth, stretch | at least 4 | 2.5564 | GHz | slow temp=125 vdd=1.2 | 2.5564 | 4.3031 | missed on the schematic (stretch) | 2.6971 |
| Low-range -3 dB bandwidth, stretch | at least 4 | 3.2546 | GHz | slow temp=125 vdd=1.08 | 3.2546 | 4.3752 | missed on the schematic (stretch) | 3.2388 |
| High-range S11, 100 MHz to 2 GHz | at most -10 | -10.343 | dB | slow temp=125 vdd=1.08 | -16.397 | -10.343 | met on the schematic | -10.598 |
| High-range S22, 100 MHz to 2 GHz | at most -10 | -12.569 | dB | slow temp=125 vdd=1.32 | -15.427 | -12.569 | met on the schematic | -12.451 |
| Low-range S11, 100 MHz to 2 GHz | at most -10 | -11.337 | dB | fast temp=-40 vdd=1.32 | -15.617 | -11.337 | met on the schematic | -10.745 |
| Low-range S22, 100 MHz to 2 GHz | at most -10 | -12.424 | dB | fast temp=-40 vdd=1.08 | -15.592 | -12.424 | met on the schematic | -12.451 |
| High-range Rollett K, 10 MHz to 30 GHz | at least 1 | 3.6151 |  | slow temp=-40 vdd=1.32 | 3.6151 | 4.3393 | met on the schematic | 3.314 |
| High-range mu, 10 MHz to 30 GHz | at least 1 | 1.0588 |  | slow temp=125 vdd=1.08 | 1.0588 | 1.0767 | met on the schematic | 1.0233 |
| Low-range Rollett K, 10 MHz to 30 GHz | at least 1 | 5.2906 |  | slow temp=-40 vdd=1.32 | 5.2906 | 6.1116 | met on the schematic | 4.8909 |
| Low-range mu, 10 MHz to 30 GHz | at least 1 | 1.064 |  | slow temp=125 vdd=1.08 | 1.064 | 1.0826 | met on the schematic | 1.0271 |
| High-range noise figure at 1 GHz, from .noise | at most 6.5 | 6.3884 | dB | fast temp=125 vdd=1.08 | 4.5331 | 6.3884 | met on the schematic | 6.0133 |
| High-range output 1 dB compression at 500 MHz, from a transient | at least -8 | -0.90073 | dBm | slow temp=125 vdd=1.08 | -0.90073 | 2.3432 | met on the schematic | -0.60951 |
| Supply current at 1.2 V and 27 C | at most 30 | 26.814 | mA | tt | 26.814 | 26.814 | met on the schematic | 27.774 |
| High-range gain of the whole circuit in a transient, typical corner | at least 10.5, at most 13.5 | 11.569 | dB | tt | 11.569 | 11.569 | met on the schematic | 12.252 |
| Low-range gain of the whole circuit in a transient, typical corner | at least 4.5, at most 7.5 | 5.9895 | dB | tt | 5.9895 | 5.9895 | met on the schematic | 6.4698 |
| High-range gain of the whole circuit in a transient after a supply ramp | at least 10.5, at most 13.5 | 11.024 | dB | fast temp=125 vdd=1.08 | 11.024 | 11.846 | met on the schematic | 12.596 |
| Low-range gain of the whole circuit in a transient after a supply ramp | at least 4.5, at most 7.5 | 5.3528 | dB | slow temp=125 vdd=1.08 | 5.3528 | 6.5866 | met on the schematic | 7.2262 |
| Bias settling after a 10 us supply ramp, on the supply current and the RFIN bias | at most 20 | 17.43 | us | slow temp=-40 vdd=1.08 | 10.77 | 17.43 | met on the schematic | 17.51 |
| Phase margin of each replica servo loop | at least 60 | 72.915 | deg | slow temp=-40 vdd=1.32 | 72.915 | 103.19 | met on the schematic | 72.921 |
| Model S21 at 100 MHz against the transistors, both ranges | at most 0.5 | 0.10426 | dB | slow | 0.086634 | 0.10426 | met on the schematic | 0.18881 |
| Model OIP3, high range, stretch | at least 5 | 10.065 | dBm | slow | 10.065 | 14.296 | met on the schematic (stretch) | 10.336 |
| Crossings of the opened input-stage servo, high range | at least 1, at most 1 | 1 |  | tt temp=-40 vdd=1.08 | 1 | 1 | met on the schematic | 1 |
| Crossings of the opened input-stage servo, low range | at least 1, at most 1 | 1 |  | tt temp=-40 vdd=1.08 | 1 | 1 | met on the schematic | 1 |
| Crossings of the opened output-stage servo | at least 1, at most 1 | 1 |  | tt temp=-40 vdd=1.08 | 1 | 1 | met on the schematic | 1 |
| Crossings of the opened input-stage servo, high range, every mismatch sample | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic | 1 |
| Crossings of the opened input-stage servo, low range, every mismatch sample | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic | 1 |
| Crossings of the opened output-stage servo, every mismatch sample | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic | 1 |
| High-range S21 at 100 MHz, every mismatch sample at every corner, 1.08 V | at least 10.5, at most 13.5 | 10.534 | dB | fast temp=-40 vdd=1.08 sample 16 | 10.534 | 11.773 | met on the schematic | 11.149 |
| High-range S21 at 100 MHz, every mismatch sample at every corner, -40 C and 1.32 V | at least 10.5, at most 13.5 | 11.074 | dB | fast temp=-40 vdd=1.32 sample 16 | 11.074 | 12.194 | met on the schematic | 12.952 |
| Low-range S21 at 100 MHz, every mismatch sample at every corner, 125 C and 1.08 V | at least 4.5, at most 7.5 | 4.7928 | dB | slow temp=125 vdd=1.08 sample 16 | 4.7928 | 5.9524 | met on the schematic | 5.089 |
| Low-range S21 at 100 MHz, every mismatch sample at every corner, -40 C and 1.32 V | at least 4.5, at most 7.5 | 6.9032 | dB | fast temp=-40 vdd=1.32 sample 13 | 5.5899 | 6.9032 | met on the schematic | 7.5458 |
| Supply current at 1.2 V and 27 C, every mismatch sample, from a quiet transient | at most 30 | 28.381 | mA | tt sample 13 | 24.61 | 28.381 | met on the schematic | 29.43 |
| Model OIP3 against the transistors' two-tone intercept | at most 0.5 | 0.058276 | dB | slow | 0.026127 | 0.058276 | met on the schematic | 0.061008 |
| High-range S21 at 1 GHz, stretch | at least 10.5, at most 13.5 | 10.415 | dB | fast temp=-40 vdd=1.08 | 10.415 | 11.938 | missed on the schematic (stretch) | 11.242 |
| Low-range S21 at 1 GHz, stretch | at least 4.5, at most 7.5 | 3.94 | dB | fast temp=-40 vdd=1.08 | 3.94 | 5.4668 | missed on the schematic (stretch) | 4.5945 |
| High-range S21 at 100 MHz, drawn core extracted | at least 10.5, at most 13.5 | 11.231 | dB | slow | 11.231 | 11.577 | met |  |
| Low-range S21 at 100 MHz, drawn core extracted with wiring resistance | at least 4.5, at most 7.5 | 5.3608 | dB | slow | 5.3608 | 6.5943 | met |  |
| High-range -3 dB bandwidth, drawn core extracted with wiring resistance | at least 2.5 | 2.5572 | GHz | slow | 2.5572 | 4.3 | met |  |
| Low-range -3 dB bandwidth, drawn core extracted with wiring resistance | at least 2.5 | 3.2531 | GHz | slow | 3.2531 | 3.8934 | met |  |
| High-range S11, 100 MHz to 2 GHz, drawn core extracted with wiring resistance | at most -10 | -10.343 | dB | slow | -15.599 | -10.343 | met |  |
| Low-range S11, 100 MHz to 2 GHz, drawn core extracted with wiring resistance | at most -10 | -11.337 | dB | fast | -15.204 | -11.337 | met |  |
| High-range S22, 100 MHz to 2 GHz, drawn core extracted with wiring resistance | at most -10 | -12.622 | dB | slow | -15.301 | -12.622 | met |  |
| Low-range S22, 100 MHz to 2 GHz, drawn core extracted with wiring resistance | at most -10 | -12.634 | dB | fast | -15.48 | -12.634 | met |  |

Every binding row is met on the resistance extraction. The thinnest margins are the high-range mismatch sample 16 at fast, -40 C and 1.08 V (10.53 dB against 10.5 dB), the high-range bandwidth at the slow corner (2.556 GHz against 2.5 GHz), the high-range S11 there (-10.34 dB against -10 dB) and the noise figure at fast, 125 C and 1.08 V (6.39 dB against 6.5 dB). The two bandwidth stretch rows and the two stretch rows on the gain at 1 GHz are missed, the low range by most (3.94 dB against 4.5 dB at fast, -40 C and 1.08 V), so the low range is not flat in band. The capacitance-only column shows why the wiring must be judged. There the gain reads 0.5 to 0.7 dB higher and the low-range mismatch row misses its 7.5 dB edge (7.55 dB), while on resistance the same design holds it.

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
