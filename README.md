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
    decap: 290 pF of MOS capacitors behind 2 ohm, VDD to VSS
```

The input stage (M1) is matched at RFIN, and the output stage (M2) at RFOUT. M2 is fed through the external choke, so its drain sits at the supply. RANGE switches a 190 ohm R_F1 leg in for the low range and a 4.3 ohm R_i1 leg with a peaking cap in for the high range. Each servo drives two halves of a scaled replica of its stage and moves their gate until Gm·R_T equals a ratio of geometry, and the stage's gate takes the same voltage through its gate feed.

## Results

Every figure below comes from the sign-off run that the CI script made on 2026-12-26 in a fresh clone with an empty HOME, on commit 9ceed66 (signoff 1.6c). `make test` took 2363 s on 8 cores and 222.4 CPU-minutes, with 250 unit tests passed and none failed and the kit's antenna deck clean on the core. That is over the 150 CPU-minutes that a 2-core CI machine allows (signoff/pending). The same benches took 163.6 and 192.9 CPU-minutes in the CI runs on commits 036d243 and ac7d76c earlier that day, and the benches of commit 741337b, before the loop bench was shortened, took 183.7 here and 124.0 in the earlier CI run on that commit, so the figure follows the machine's speed. The verdicts were SIGNOFF PASS for antler_core and SIGNOFF OPEN for antler_step, whose one open item is the planted fault rd_digit_swap, which no row catches since the model is fitted to the extracted chain (signoff/pending).

Both configurations simulate the drawn core as Magic extracts it with its wiring resistance, and the replica bias and decap as their schematics, which is why signoff words each status of antler_step "on the schematic". Every bench feeds the chip's VDD pin through a bond wire of 1 nH and 0.1 ohm, and ties VSS to the ports' ground, so the stability and match rows hold only with a ground return of at most 0.095 nH (the datasheet's application circuit). Rows with a sweep run -40, 27 and 125 C at 1.08, 1.2 and 1.32 V (or the ends named in the row) at the tt, slow and fast corners, and mismatch rows take 20 fixed-seed samples. The last column gives each row's worst value with the core extracted with capacitance only, from a `signoff run --only spec` of commit 50afce1 with `parasitics = "rc"` taken out, so that you can see what the wiring resistance costs. That commit holds the same layout and model, its input servo split the alpha sinks 9.85 and 6.45 units in place of today's 9.81 and 6.49 (about 0.04 dB more gain in the low range), and its benches start their operating point without the nodeset that 14fcdee added. The rows on the gain in band under mismatch came later and have no value there. There the compression row has no value, because five of its six transients stopped with "timestep too small" on that netlist. abstol has been 100 pA since 1fc0890, and with it those six transients finish (design notes, "Transient start on the RANGE source"). The last eight rows judge the core alone, in signoff/antler_core.toml. Magic names and orders the nodes of the resistance extraction differently on every run, and its count of wiring resistors varied from 8,186 to 8,203 in runs here, so repeated runs differ in the fourth significant digit. Between the CI runs on ac7d76c and 9ceed66, which hold the same circuits, layout and benches, mu moved by up to 0.006 and the bandwidth by up to 0.009 GHz.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Worst on capacitance only |
|---|---|---|---|---|---|---|---|---|
| High-range S21 at 100 MHz | at least 10.5, at most 13.5 | 11.315 | dB | fast temp=-40 vdd=1.08 | 11.315 | 12.49 | met on the schematic | 13.114 |
| Low-range S21 at 100 MHz | at least 4.5, at most 7.5 | 6.93 | dB | fast temp=-40 vdd=1.32 | 5.8946 | 6.93 | met on the schematic | 7.5469 |
| High-range S21 at 100 MHz, every mismatch sample | at least 10.5, at most 13.5 | 12.366 | dB | tt sample 13 | 11.814 | 12.366 | met on the schematic | 13.034 |
| Low-range S21 at 100 MHz, every mismatch sample | at least 4.5, at most 7.5 | 6.9033 | dB | tt sample 11 | 6.195 | 6.9033 | met on the schematic | 7.399 |
| High-range -3 dB bandwidth | at least 2.5 | 2.7822 | GHz | slow temp=125 vdd=1.2 | 2.7822 | 4.9113 | met on the schematic | 2.9716 |
| Low-range -3 dB bandwidth | at least 2.5 | 3.7651 | GHz | slow temp=125 vdd=1.08 | 3.7651 | 5.3107 | met on the schematic | 4.0372 |
| High-range -3 dB bandwidth, stretch | at least 4 | 2.7822 | GHz | slow temp=125 vdd=1.2 | 2.7822 | 4.9113 | missed on the schematic (stretch) | 2.9716 |
| Low-range -3 dB bandwidth, stretch | at least 4 | 3.7651 | GHz | slow temp=125 vdd=1.08 | 3.7651 | 5.3107 | missed on the schematic (stretch) | 4.0372 |
| High-range S11, 100 MHz to 2 GHz | at most -10 | -10.873 | dB | slow temp=125 vdd=1.08 | -16.268 | -10.873 | met on the schematic | -10.935 |
| High-range S22, 100 MHz to 2 GHz | at most -10 | -11.574 | dB | slow temp=125 vdd=1.32 | -14.267 | -11.574 | met on the schematic | -11.375 |
| Low-range S11, 100 MHz to 2 GHz | at most -10 | -10.496 | dB | fast temp=-40 vdd=1.32 | -15.662 | -10.496 | met on the schematic | -9.9531 |
| Low-range S22, 100 MHz to 2 GHz | at most -10 | -11.375 | dB | slow temp=125 vdd=1.32 | -14.34 | -11.375 | met on the schematic | -11.235 |
| High-range Rollett K, 10 MHz to 30 GHz | at least 1 | 3.5296 |  | slow temp=-40 vdd=1.32 | 3.5296 | 4.2765 | met on the schematic | 3.2695 |
| High-range mu, 10 MHz to 30 GHz | at least 1 | 1.0664 |  | slow temp=125 vdd=1.08 | 1.0664 | 1.0846 | met on the schematic | 1.0233 |
| Low-range Rollett K, 10 MHz to 30 GHz | at least 1 | 5.0834 |  | slow temp=-40 vdd=1.32 | 5.0834 | 6.0299 | met on the schematic | 4.738 |
| Low-range mu, 10 MHz to 30 GHz | at least 1 | 1.0714 |  | slow temp=125 vdd=1.08 | 1.0714 | 1.0915 | met on the schematic | 1.0284 |
| High-range noise figure at 1 GHz, from .noise | at most 6.5 | 6.2585 | dB | fast temp=125 vdd=1.08 | 4.4366 | 6.2585 | met on the schematic | 5.8947 |
| High-range output 1 dB compression at 500 MHz, from a transient | at least -8 | -0.13837 | dBm | slow temp=125 vdd=1.08 | -0.13837 | 3.2474 | met on the schematic |  |
| Supply current at 1.2 V and 27 C | at most 30 | 26.748 | mA | tt | 26.748 | 26.748 | met on the schematic | 27.72 |
| High-range gain of the whole circuit in a transient, typical corner | at least 10.5, at most 13.5 | 12.03 | dB | tt | 12.03 | 12.03 | met on the schematic | 12.677 |
| Low-range gain of the whole circuit in a transient, typical corner | at least 4.5, at most 7.5 | 6.4861 | dB | tt | 6.4861 | 6.4861 | met on the schematic | 6.9719 |
| High-range gain of the whole circuit in a transient after a supply ramp | at least 10.5, at most 13.5 | 11.311 | dB | fast temp=-40 vdd=1.08 | 11.311 | 12.296 | met on the schematic | 13.006 |
| Low-range gain of the whole circuit in a transient after a supply ramp | at least 4.5, at most 7.5 | 6.9237 | dB | fast temp=-40 vdd=1.32 | 5.8874 | 6.9237 | met on the schematic | 7.5406 |
| Bias settling after a 10 us supply ramp, on the supply current and the RFIN bias | at most 20 | 16.407 | us | slow temp=-40 vdd=1.08 | 10.632 | 16.407 | met on the schematic | 16.468 |
| Phase margin of each replica servo loop | at least 60 | 70.167 | deg | slow temp=-40 vdd=1.32 | 70.167 | 102.84 | met on the schematic | 70.175 |
| Model S21 at 100 MHz against the transistors, both ranges | at most 0.5 | 0.168 | dB | slow | 0.10172 | 0.168 | met on the schematic | 0.1714 |
| Model OIP3, high range, stretch | at least 5 | 10.735 | dBm | slow | 10.735 | 15.122 | met on the schematic (stretch) | 10.992 |
| Crossings of the opened input-stage servo, high range | at least 1, at most 1 | 1 |  | tt temp=-40 vdd=1.08 | 1 | 1 | met on the schematic | 1 |
| Crossings of the opened input-stage servo, low range | at least 1, at most 1 | 1 |  | tt temp=-40 vdd=1.08 | 1 | 1 | met on the schematic | 1 |
| Crossings of the opened output-stage servo | at least 1, at most 1 | 1 |  | tt temp=-40 vdd=1.08 | 1 | 1 | met on the schematic | 1 |
| Crossings of the opened input-stage servo, high range, every mismatch sample | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic | 1 |
| Crossings of the opened input-stage servo, low range, every mismatch sample | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic | 1 |
| Crossings of the opened output-stage servo, every mismatch sample | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic | 1 |
| High-range S21 at 100 MHz, every mismatch sample at every corner, 1.08 V | at least 10.5, at most 13.5 | 11.101 | dB | fast temp=-40 vdd=1.08 sample 5 | 11.101 | 12.274 | met on the schematic | 12.969 |
| High-range S21 at 100 MHz, every mismatch sample at every corner, -40 C and 1.32 V | at least 10.5, at most 13.5 | 12.642 | dB | slow temp=-40 vdd=1.32 sample 11 | 11.585 | 12.642 | met on the schematic | 13.369 |
| Low-range S21 at 100 MHz, every mismatch sample at every corner, 125 C and 1.08 V | at least 4.5, at most 7.5 | 6.5038 | dB | fast temp=125 vdd=1.08 sample 14 | 5.5837 | 6.5038 | met on the schematic | 6.8913 |
| Low-range S21 at 100 MHz, every mismatch sample at every corner, -40 C and 1.32 V | at least 4.5, at most 7.5 | 7.3054 | dB | fast temp=-40 vdd=1.32 sample 11 | 6.353 | 7.3054 | met on the schematic | 7.933 |
| High-range smallest S21 from 100 MHz to 1 GHz, every mismatch sample at every corner, 1.08 V | at least 10.5 | 10.814 | dB | fast temp=-40 vdd=1.08 sample 5 | 10.814 | 12.273 | met on the schematic |  |
| High-range largest S21 from 100 MHz to 1 GHz, every mismatch sample at every corner, 1.32 V | at most 13.5 | 13.385 | dB | slow temp=27 vdd=1.32 sample 13 | 11.698 | 13.385 | met on the schematic |  |
| Low-range smallest S21 from 100 MHz to 1 GHz, every mismatch sample at every corner, 1.08 V | at least 4.5 | 4.5341 | dB | fast temp=-40 vdd=1.08 sample 6 | 4.5341 | 6.2895 | met on the schematic |  |
| Low-range largest S21 from 100 MHz to 1 GHz, every mismatch sample at every corner, 1.32 V | at most 7.5 | 7.4622 | dB | slow temp=125 vdd=1.32 sample 14 | 6.353 | 7.4622 | met on the schematic |  |
| Supply current at 1.2 V and 27 C, every mismatch sample, from a quiet transient | at most 30 | 28.585 | mA | tt sample 11 | 25.92 | 28.585 | met on the schematic | 29.662 |
| Model OIP3 against the transistors' two-tone intercept | at most 0.5 | 0.059842 | dB | slow | 0.02252 | 0.059842 | met on the schematic | 0.062299 |
| High-range S21 at 1 GHz, stretch | at least 10.5, at most 13.5 | 13.012 | dB | slow temp=27 vdd=1.32 | 11.457 | 13.012 | met on the schematic (stretch) | 13.503 |
| Low-range S21 at 1 GHz, stretch | at least 4.5, at most 7.5 | 7.0976 | dB | slow temp=125 vdd=1.32 | 5.0943 | 7.0976 | met on the schematic (stretch) | 7.3981 |
| High-range smallest S21 from 100 MHz to 1 GHz | at least 10.5 | 11.061 | dB | fast temp=-40 vdd=1.08 | 11.061 | 12.49 | met on the schematic | 11.848 |
| High-range largest S21 from 100 MHz to 1 GHz | at most 13.5 | 13.012 | dB | slow temp=27 vdd=1.32 | 11.457 | 13.012 | met on the schematic | 13.503 |
| Low-range smallest S21 from 100 MHz to 1 GHz | at least 4.5 | 4.9777 | dB | fast temp=-40 vdd=1.08 | 4.9777 | 6.2673 | met on the schematic | 5.6295 |
| Low-range largest S21 from 100 MHz to 1 GHz | at most 7.5 | 7.0976 | dB | slow temp=125 vdd=1.32 | 6.1497 | 7.0976 | met on the schematic | 7.5469 |
| High-range S21 ripple from 100 MHz to 1 GHz, stretch | at most 0.7 | 0.58797 | dB | slow temp=-40 vdd=1.08 | 0.34728 | 0.58797 | met on the schematic (stretch) | 0.45782 |
| Low-range S21 ripple from 100 MHz to 1 GHz, stretch | at most 0.7 | 1.5853 | dB | fast temp=-40 vdd=1.08 | 0.58301 | 1.5853 | missed on the schematic (stretch) | 1.5433 |
| High-range S21 at 100 MHz, drawn core extracted | at least 10.5, at most 13.5 | 11.777 | dB | fast | 11.777 | 12.037 | met |  |
| Low-range S21 at 100 MHz, drawn core extracted with wiring resistance | at least 4.5, at most 7.5 | 6.93 | dB | fast | 5.8946 | 6.93 | met |  |
| High-range -3 dB bandwidth, drawn core extracted with wiring resistance | at least 2.5 | 2.7861 | GHz | slow | 2.7861 | 4.9177 | met |  |
| Low-range -3 dB bandwidth, drawn core extracted with wiring resistance | at least 2.5 | 3.7684 | GHz | slow | 3.7684 | 5.3199 | met |  |
| High-range S11, 100 MHz to 2 GHz, drawn core extracted with wiring resistance | at most -10 | -10.859 | dB | slow | -15.848 | -10.859 | met |  |
| Low-range S11, 100 MHz to 2 GHz, drawn core extracted with wiring resistance | at most -10 | -10.495 | dB | fast | -14.435 | -10.495 | met |  |
| High-range S22, 100 MHz to 2 GHz, drawn core extracted with wiring resistance | at most -10 | -11.644 | dB | slow | -14.104 | -11.644 | met |  |
| Low-range S22, 100 MHz to 2 GHz, drawn core extracted with wiring resistance | at most -10 | -11.538 | dB | slow | -14.106 | -11.538 | met |  |

Every binding row is met on the resistance extraction, and so are the project's own rows on the gain from 100 MHz to 1 GHz: 11.06 to 13.01 dB in the high range and 4.98 to 7.10 dB in the low range, and 10.81 to 13.39 dB and 4.53 to 7.46 dB for every mismatch sample at every corner. The thinnest margins are the low range's gain in band under mismatch (4.53 dB at fast, -40 C and 1.08 V, and 7.46 dB at slow, 125 C and 1.32 V, each about 0.035 dB inside its edge), the high range's under mismatch (13.39 dB at slow, 27 C and 1.32 V against 13.5 dB), the low range's mismatch samples at 100 MHz at fast, -40 C and 1.32 V (7.31 dB against 7.5 dB) and the low range's S11 at fast, -40 C and 1.32 V (-10.49 dB against -10 dB). Three stretch rows are missed, and signoff/pending lists them: both bandwidth rows (2.78 and 3.77 GHz against 4 GHz) and the low range's ripple in band (1.59 dB against 0.7 dB at fast, -40 C and 1.08 V). The capacitance-only column shows why the wiring must be judged. There the gain reads about 0.6 dB higher, and the low range misses its 7.5 dB edge at 100 MHz, in band and in its mismatch samples, its S11 reads -9.95 dB and the high range's largest gain in band 13.50 dB, while on resistance the same design holds every row.

## Running

```
make sim         # draw the core, then run the whole chain at the typical corner
make test        # run the unit tests, draw the core, run the antenna deck, then the sign-off
```

`make test` runs the Tcl tests (they end with a line `N passed, N failed`), draws the core, runs the kit's antenna deck on it and then `signoff run` on every configuration in signoff/. `.ci/run` installs what it needs from Debian's packages, runs `make test`, prints its wall and CPU time and signoff/pending, and when `make test` fails repeats its failed lines at the end. doc/design_notes.md lists the other make targets.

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
