# antler-step

antler-step is a 50-ohm broadband gain block for the IF and baseband strip of a wideband receiver on IHP SG13G2. It gives 12 dB (high range) or 6 dB (low range) from 100 MHz to beyond 2.5 GHz from one 1.08 to 1.32 V supply, untrimmed from -40 to 125 C. Two resistive shunt-series feedback stages carry the signal. A replica bias holds each stage's Gm·R constant against an rsil reference, so the gain follows resistor ratios rather than process, supply or temperature.

```
make sim     # run the whole chain at the typical corner and print its figures
make test    # run the unit tests, then the sign-off on every configuration
```

## Block diagram

```
              VDD                                       board supply
               |                                             |
      R_D (rsil) || bleed PMOS (VB)                    1 uH choke, Q 30
               |                                             |
RFIN --+-- M1 gate     M1 drain --+-- C_C --+-- M2 gate     M2 drain --+-- RFOUT
       |                          |         |                          |
       +-C_FG-+-[R_F1]-+-C_FD-----+         +--[R_F2]--[C_F2]----------+
              |  range |                    |
           FBG (0 V)  FBD (0 V)          R_G2 <- VG2
       |
    R_G1 <- VG1      M1 source: R_i1 (fixed leg, RANGE-switched leg)

    replica_bias: reference, RANGE buffer, one Gm servo per stage -> VG1, VG2, VB
```

The input stage (M1) is matched at RFIN and loaded by R_D and a bleed PMOS that takes most of its current. The output stage (M2) is matched at RFOUT and fed through the external choke, so its drain sits at the supply and swings both ways. R_F1 sits between two cap_cmim, so its ends rest at ground and the range switch is a plain NMOS. The range network switches parallel legs: a 292 ohm R_F1 leg for the low range and a 3.3 ohm R_i1 leg for the high range.

Each servo drives two halves of a 1/36 replica of its stage, whose gates sit 100 mV apart across an rsil R_T. A PMOS mirror compares I_B - I_A with alpha times the step current, and a five-transistor OTA moves the gate until they agree, which sets Gm·R_T = 36 alpha. The main gate takes VG from the midpoint of R_T through a 5 kohm feed.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| RFIN | input | 50 ohm, DC-blocked on the board by 470 pF |
| RFOUT | output | 50 ohm, DC-blocked by 10 nF, fed from the supply by a 1 uH choke |
| RANGE | input | static CMOS level, high selects 12 dB, low selects 6 dB |

## Results

RESULTS_TABLE

## Files

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block |
| benches/ | ngspice decks that signoff runs, and the application circuit |
| scripts/ | Tcl measurement scripts that the benches' post steps run |
| tests/ | unit tests of the scripts and the netlist lint, with their cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |

## Tools

The project needs these tools, which are installed on the chip machine:

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending |
| ngspice 45 | every simulation, with the kit's PSP and r3_cmc OSDI models |
| Tcl 8.6 and tcllib | measurement scripts and tests |
| IHP SG13G2 PDK under PDK_ROOT | devices and corners |

`.ci/run` installs tcl, tcllib and make from Debian's packages and checks that ngspice and signoff are present. It then runs `make test`.

The specification asks for two of the kit's layout rules to be measured by a script of the project's own: the substrate-tie distance of N+ areas (LU.b) and the wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR). signoff's drc check runs the kit's KLayout decks, which contain exactly these rules, so the project writes no second script for them. The core is not drawn yet, so neither check has run on a layout.

Note that ngspice 45 crashes on a `meas` statement after an `sp` analysis. The two-port benches therefore write a Touchstone file with `wrs2p` (which needs `let Rbase = 50` first), and scripts/sp_figures.tcl computes the figures from it.
