# Crossing corners

antler-step is signed off at three corners of process, supply and temperature. The slow corner puts ss transistors with wcs resistors, caps and HBTs at 125 C and 1.08 V, and the fast corner puts ff with bcs at -40 C and 1.32 V. The specification's ranges also allow the corners in between, and this record runs each bench once at those crossings, outside CI. Every figure is a schematic figure with the estimated wire loads, from `signoff sim` on a scratch configuration whose limits are the locked ones with the crossing corners added.

The record was made on 2026-12-25 by `make crossings` on commit 6cf2eb0b2c24 (signoff 1.6c). records/crossings/crossings.tcl wrote this file, and its runs took 29 CPU-minutes.

## Corners

| Corner | MOS | Resistors, caps and HBTs | Temperature | Supply |
|---|---|---|---|---|
| ss_wcs_cold_low | ss | wcs | -40 C | 1.08 V |
| ss_wcs_cold_high | ss | wcs | -40 C | 1.32 V |
| ff_bcs_hot_low | ff | bcs | 125 C | 1.08 V |
| ss_bcs_cold_low | ss | bcs | -40 C | 1.08 V |
| ss_bcs_cold_high | ss | bcs | -40 C | 1.32 V |
| ss_bcs_hot_low | ss | bcs | 125 C | 1.08 V |
| ss_bcs_hot_high | ss | bcs | 125 C | 1.32 V |
| ff_wcs_cold_low | ff | wcs | -40 C | 1.08 V |
| ff_wcs_cold_high | ff | wcs | -40 C | 1.32 V |
| ff_wcs_hot_low | ff | wcs | 125 C | 1.08 V |
| ff_wcs_hot_high | ff | wcs | 125 C | 1.32 V |

ss_wcs_cold_low, ss_wcs_cold_high and ff_bcs_hot_low are the slow and fast corners at the other temperature end. CI already reaches them through the supply and temperature sweeps of most rows, and they are run here as corners of their own so that their figures can be compared. The sf and fs MOS corners are not run.

## Running

You rerun the whole record with one command. It writes records/crossings/crossings.limits.toml and records/crossings/crossings.toml again from the locked limits and the sign-off configuration, runs every simulation from scratch and writes this file.

```
make crossings          # JOBS=3 by default, one signoff sim at a time
```

It runs these commands, whose output and run folders are kept under build/crossings/.

```
signoff sim records/crossings/crossings.toml sp_high sp_low noise p1db loop opened chain --corner ss_wcs_cold_low,ss_bcs_cold_low,ff_wcs_cold_low --samples 0 --at temp=-40 --at vdd=1.08 --out build/crossings/crossings_1 -j 3
signoff sim records/crossings/crossings.toml sp_high sp_low noise p1db loop opened chain --corner ss_wcs_cold_high,ss_bcs_cold_high,ff_wcs_cold_high --samples 0 --at temp=-40 --at vdd=1.32 --out build/crossings/crossings_2 -j 3
signoff sim records/crossings/crossings.toml sp_high sp_low noise p1db loop opened chain --corner ff_bcs_hot_low,ss_bcs_hot_low,ff_wcs_hot_low --samples 0 --at temp=125 --at vdd=1.08 --out build/crossings/crossings_3 -j 3
signoff sim records/crossings/crossings.toml sp_high sp_low noise p1db loop opened chain --corner ss_bcs_hot_high,ff_wcs_hot_high --samples 0 --at temp=125 --at vdd=1.32 --out build/crossings/crossings_4 -j 3
signoff sim records/crossings/crossings.toml chain --corner tt,slow,fast --samples 0 --at temp=-40,125 --at vdd=1.08,1.32 --out build/crossings/supply_ends -j 3
signoff sim records/crossings/crossings.toml chain --corner tt --samples 0 --at temp=27 --at vdd=1.2 --out build/crossings/supply_typical -j 3
signoff sim records/crossings/crossings.toml p1db --corner slow --samples 0 --at temp=125 --at vdd=1.08 --out build/crossings/p1db_slow -j 3
signoff sim records/crossings/crossings.toml p1db_settled --corner slow --samples 0 --at temp=125 --at vdd=1.08 --at pin_dbm=-40,-38,-16,-14,-12,-10,-8,-6,-4 --out build/crossings/p1db_settled -j 3
```

## Rows at the crossings

Each row of the specification and of the project whose bench runs here is judged at each crossing, at that corner's own temperature and supply. A value in bold misses its row.

| Row | Limit | Unit | Least margin | ss_wcs_cold_low | ss_wcs_cold_high | ff_bcs_hot_low | ss_bcs_cold_low | ss_bcs_cold_high | ss_bcs_hot_low | ss_bcs_hot_high | ff_wcs_cold_low | ff_wcs_cold_high | ff_wcs_hot_low | ff_wcs_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| s21_high | at least 10.5, at most 13.5 | dB | 0.635 | 11.88 | 12.42 | 11.46 | 11.13 | 11.78 | 11.42 | 12.06 | 11.91 | 12.32 | 11.62 | 12.35 |
| s21_low | at least 4.5, at most 7.5 | dB | 0.53 | 6.288 | 6.747 | 6.04 | 6.499 | 6.97 | 6.055 | 6.504 | 6.34 | 6.719 | 5.757 | 6.586 |
| bw_high | at least 2.5 | GHz | 0.4491 | 4.544 | 4.699 | 4.089 | 6.068 | 6.347 | 4.131 | 4.226 | 4.497 | 4.629 | 2.949 | 3.051 |
| bw_low | at least 2.5 | GHz | 1.124 | 4.844 | 5.069 | 4.298 | 4.799 | 5.171 | 4.408 | 4.571 | 4.751 | 4.948 | 3.624 | 3.847 |
| bw_high_stretch (stretch) | at least 4.0 | GHz | -1.051 | 4.544 | 4.699 | 4.089 | 6.068 | 6.347 | 4.131 | 4.226 | 4.497 | 4.629 | **2.949** | **3.051** |
| bw_low_stretch (stretch) | at least 4.0 | GHz | -0.3756 | 4.844 | 5.069 | 4.298 | 4.799 | 5.171 | 4.408 | 4.571 | 4.751 | 4.948 | **3.624** | **3.847** |
| s11_high | at most -10 | dB | 0.713 | -19.11 | -18.2 | -16.25 | -12.16 | -11.38 | -16.39 | -17.4 | -18.48 | -18.41 | -10.71 | -11.04 |
| s22_high | at most -10 | dB | 3.785 | -17 | -17.34 | -17.15 | -13.88 | -13.96 | -17.16 | -17.48 | -16.71 | -17.2 | -13.79 | -14.03 |
| s11_low | at most -10 | dB | 1.13 | -14.78 | -14.39 | -16.28 | -11.43 | -11.13 | -16.94 | -16.85 | -14.29 | -14.03 | -13.5 | -13.89 |
| s22_low | at most -10 | dB | 3.278 | -17.55 | -17.93 | -17.88 | -13.33 | -13.28 | -18 | -18.25 | -17.17 | -17.7 | -13.87 | -13.97 |
| k_high | at least 1.0 |  | 2.295 | 3.471 | 3.295 | 4.007 | 3.636 | 3.399 | 3.977 | 3.681 | 3.522 | 3.361 | 3.892 | 3.616 |
| mu_high | at least 1.0 |  | 0.0264 | 1.036 | 1.038 | 1.035 | 1.05 | 1.052 | 1.035 | 1.037 | 1.036 | 1.037 | 1.026 | 1.027 |
| k_low | at least 1.0 |  | 3.884 | 5.13 | 4.884 | 5.747 | 5.297 | 5.026 | 5.658 | 5.352 | 5.184 | 4.956 | 5.607 | 5.17 |
| mu_low | at least 1.0 |  | 0.0342 | 1.044 | 1.045 | 1.044 | 1.059 | 1.06 | 1.044 | 1.044 | 1.043 | 1.045 | 1.034 | 1.035 |
| nf_high | at most 6.5 | dB | 0.6773 | 4.165 | 4.068 | 5.794 | 4.551 | 4.397 | 5.823 | 5.675 | 4.147 | 4.091 | 5.691 | 5.548 |
| op1db_high | at least -8 | dBm | 7.474 | 1.148 | 1.701 | 1.539 | 3.148 | 4.235 | 1.567 | 2.667 | 1.223 | 1.636 | -0.5257 | 0.4816 |
| function_high | at least 10.5, at most 13.5 | dB | 0.634 | 11.88 | 12.41 | 11.45 | 11.13 | 11.78 | 11.41 | 12.06 | 11.91 | 12.31 | 11.62 | 12.35 |
| function_low | at least 4.5, at most 7.5 | dB | 0.5309 | 6.285 | 6.744 | 6.038 | 6.498 | 6.969 | 6.053 | 6.503 | 6.337 | 6.716 | 5.753 | 6.583 |
| startup_settle | at most 20 | us | 1.05 | 18.95 | 16.73 | 14.49 | 16.75 | 14.35 | 15.93 | 13.57 | 16.61 | 11.01 | 15.97 | 11.25 |
| loop_pm | at least 60 | deg | 11.59 | 83.86 | 72.91 | 87.02 | 88.61 | 76.71 | 87.45 | 78.47 | 79.49 | 71.59 | 84.58 | 78.92 |
| single_state_in_high (own) | at least 1, at most 1 |  | 0 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| single_state_in_low (own) | at least 1, at most 1 |  | 0 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| single_state_out (own) | at least 1, at most 1 |  | 0 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

Own rows are the project's, from the sign-off configuration. The least margin is the distance to the nearer limit at the worst crossing, negative where a row missed. The rows idd, function_high_tt, function_low_tt are stated at the typical corner alone and are not judged here.

231 of 231 binding checks met. No binding row missed at any crossing.

The verdicts that signoff sim printed for each run agree with this table.

The stretch rows bw_high_stretch and bw_low_stretch missed at ff_wcs_hot_high and ff_wcs_hot_low, which gates nothing.

The chain figures of ss_wcs_cold_low, ss_wcs_cold_high and ff_bcs_hot_low are equal to those of the slow and fast corners at the same temperature and supply, so the scratch corners load the same models as the locked ones.

## Supply current

The chain bench's idd_ma is the current of the high-range instance, its supply and its choke together, at the end of the 40 us before the tone. The row idd holds it to 30 mA at tt, 1.2 V and 27 C alone.

| Corner | 27 C, 1.2 V | -40 C, 1.08 V | -40 C, 1.32 V | 125 C, 1.08 V | 125 C, 1.32 V |
|---|---|---|---|---|---|
| tt | 27.37 | 32.59 | 34.59 | 22.70 | 24.00 |
| slow |  | 26.22 | 28.04 | 18.63 | 19.68 |
| fast |  | 40.55 | 42.76 | 27.80 | 29.92 |

All figures are in mA. The largest is 42.76 mA, at fast, -40 C and 1.32 V.

| Crossing | idd_ma |
|---|---|
| ss_wcs_cold_low | 26.22 |
| ss_wcs_cold_high | 28.04 |
| ff_bcs_hot_low | 27.80 |
| ss_bcs_cold_low | 39.54 |
| ss_bcs_cold_high | 42.59 |
| ss_bcs_hot_low | 27.53 |
| ss_bcs_hot_high | 29.27 |
| ff_wcs_cold_low | 27.23 |
| ff_wcs_cold_high | 28.64 |
| ff_wcs_hot_low | 19.05 |
| ff_wcs_hot_high | 20.96 |

At the crossings the largest is 42.59 mA, at ss_bcs_cold_high.

The current follows the resistors and the temperature far more than the transistors. At -40 C and 1.32 V, ss_bcs_cold_high draws 42.6 mA and the fast corner 42.8 mA, while ff_wcs_cold_high draws 28.6 mA. Each servo holds Gm·R_T constant, and rsil falls both at bcs (6.02 against 7.0 ohm a square) and in the cold (3100 ppm/K in the kit's model), so at bcs and -40 C the servos ask for about 1.47 times the typical Gm. The specification states supply current at tt, 1.2 V and 27 C alone, so none of these figures misses a row, but the board's supply has to deliver the largest.

## Compression with the bias settled

The p1db bench steps the input by 2 dB and measures two periods after 8 ns of each 12 ns transient. The bias has not settled by then. The feedback and coupling caps move with the rectified current, and the 470 pF board block at RFIN charges through the 1.5 kohm gate feed. The p1db_settled deck (records/crossings/p1db_settled.sp) holds each input step for 2 us and measures two periods after 1, 1.5 and 2 us, one step a run. Both run at the slow corner, ss, wcs, 125 C and 1.08 V. scripts/p1db_figures.tcl computes the figure from the 2 us table, and the same compression procedure reads the other tables.

| Input (dBm) | 12 ns | After 1 us | After 1.5 us | After 2 us | Settled estimate | Time constant (us) |
|---|---|---|---|---|---|---|
| -40 | -27.987 | -27.974 | -27.974 | -27.974 | -27.974 |  |
| -38 | -25.988 | -25.974 | -25.974 | -25.975 | -25.975 |  |
| -16 | -4.324 | -4.22 | -4.199 | -4.186 | -4.167 | 0.96 |
| -14 | -2.518 | -2.364 | -2.329 | -2.309 | -2.277 | 0.98 |
| -12 | -0.834 | -0.596 | -0.541 | -0.51 | -0.466 | 0.92 |
| -10 | 0.638 | 1.012 | 1.106 | 1.149 | 1.187 | 0.65 |
| -8 | 1.793 | 2.383 | 2.512 | 2.59 | 2.71 | 0.99 |
| -6 | 2.606 | 3.443 | 3.625 | 3.734 | 3.895 | 0.97 |
| -4 | 3.06 | 4.143 | 4.382 | 4.514 | 4.679 | 0.85 |

Output powers are in dBm. The settled estimate fits one exponential through the three windows of each step, and is an estimate, not a run.

| Run at the slow corner | op1db_dbm |
|---|---|
| p1db bench, 12 ns | -0.41 |
| p1db_settled, after 1 us | 0.96 |
| p1db_settled, after 1.5 us | 1.30 |
| p1db_settled, after 2 us | 1.47 |
| Settled estimate | 1.70 |

Near the compression point the output still rises after 2 us, with a median time constant of 0.96 us. That is about what the 1.5 kohm gate feed gives with the 470 pF board block and the 79 pF C_F1 on RFIN (0.8 us), and far longer than the 12 ns of the p1db bench. The figure after 2 us is 1.87 dB above the 12 ns figure, and the settled estimate a further 0.23 dB. The 12 ns bench therefore reads the compression low, on the safe side of the row op1db_high, which asks for at least -8 dBm.
