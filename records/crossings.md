# Crossing corners

antler-step is signed off at three corners of process, supply and temperature. The slow corner puts ss transistors with wcs resistors, caps and HBTs at 125 C and 1.08 V, and the fast corner puts ff with bcs at -40 C and 1.32 V. The specification's ranges also allow the corners in between, and this record runs each bench once at those crossings, outside CI. Every figure comes from the drawn core as Magic extracts it, with the replica bias as its schematic, from `signoff sim` on a scratch configuration whose limits are the locked ones with the crossing corners added.

The record was made on 2026-12-25 by `make crossings` on commit af00708f7a19 (signoff 1.6c). records/crossings/crossings.tcl wrote this file, and its runs took 142 CPU-minutes.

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
signoff sim records/crossings/crossings.toml sp_high sp_low noise p1db loop opened chain --corner ss_wcs_cold_low,ss_bcs_cold_low,ff_wcs_cold_low --samples 0 --at temp=-40 --at vdd=1.08 --out build/crossings/crossings_1 -j 5
signoff sim records/crossings/crossings.toml sp_high sp_low noise p1db loop opened chain --corner ss_wcs_cold_high,ss_bcs_cold_high,ff_wcs_cold_high --samples 0 --at temp=-40 --at vdd=1.32 --out build/crossings/crossings_2 -j 5
signoff sim records/crossings/crossings.toml sp_high sp_low noise p1db loop opened chain --corner ff_bcs_hot_low,ss_bcs_hot_low,ff_wcs_hot_low --samples 0 --at temp=125 --at vdd=1.08 --out build/crossings/crossings_3 -j 5
signoff sim records/crossings/crossings.toml sp_high sp_low noise p1db loop opened chain --corner ss_bcs_hot_high,ff_wcs_hot_high --samples 0 --at temp=125 --at vdd=1.32 --out build/crossings/crossings_4 -j 5
signoff sim records/crossings/crossings.toml chain --corner tt,slow,fast --samples 0 --at temp=-40,125 --at vdd=1.08,1.32 --out build/crossings/supply_ends -j 5
signoff sim records/crossings/crossings.toml chain --corner tt --samples 0 --at temp=27 --at vdd=1.2 --out build/crossings/supply_typical -j 5
signoff sim records/crossings/crossings.toml p1db --corner slow --samples 0 --at temp=125 --at vdd=1.08 --out build/crossings/p1db_slow -j 5
signoff sim records/crossings/crossings.toml p1db_settled --corner slow --samples 0 --at temp=125 --at vdd=1.08 --at pin_dbm=-40,-38,-16,-14,-12,-10,-8,-6,-4 --out build/crossings/p1db_settled -j 5
```

## Rows at the crossings

Each row of the specification and of the project whose bench runs here is judged at each crossing, at that corner's own temperature and supply. A value in bold misses its row.

| Row | Limit | Unit | Least margin | ss_wcs_cold_low | ss_wcs_cold_high | ff_bcs_hot_low | ss_bcs_cold_low | ss_bcs_cold_high | ss_bcs_hot_low | ss_bcs_hot_high | ff_wcs_cold_low | ff_wcs_cold_high | ff_wcs_hot_low | ff_wcs_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| s21_high | at least 10.5, at most 13.5 | dB | 0.979 | 11.95 | 12.48 | 11.52 | 11.62 | 12.24 | 11.48 | 12.11 | 11.98 | 12.38 | 11.54 | 12.27 |
| s21_low | at least 4.5, at most 7.5 | dB | 0.6088 | 5.888 | 6.333 | 5.668 | 6.444 | 6.891 | 5.681 | 6.106 | 5.95 | 6.311 | 5.292 | 6.167 |
| bw_high | at least 2.5 | GHz | 0.1814 | 3.967 | 4.054 | 3.303 | 4.551 | 4.711 | 3.307 | 3.342 | 3.961 | 4.033 | 2.681 | 2.746 |
| bw_low | at least 2.5 | GHz | 0.1847 | 4.18 | 4.351 | 3.321 | 2.685 | 2.982 | 3.347 | 3.452 | 4.17 | 4.314 | 3.302 | 3.495 |
| bw_high_stretch (stretch) | at least 4.0 | GHz | -1.319 | **3.967** | 4.054 | **3.303** | 4.551 | 4.711 | **3.307** | **3.342** | **3.961** | 4.033 | **2.681** | **2.746** |
| bw_low_stretch (stretch) | at least 4.0 | GHz | -1.315 | 4.18 | 4.351 | **3.321** | **2.685** | **2.982** | **3.347** | **3.452** | 4.17 | 4.314 | **3.302** | **3.495** |
| s11_high | at most -10 | dB | 0.415 | -16.1 | -16.28 | -14.01 | -12.79 | -12.13 | -14.08 | -14.63 | -15.81 | -16.02 | -10.41 | -10.68 |
| s22_high | at most -10 | dB | 2.99 | -15.29 | -15.49 | -15.16 | -13.03 | -13.15 | -15.11 | -15.31 | -15.13 | -15.42 | -12.99 | -13.19 |
| s11_low | at most -10 | dB | 1.228 | -14.49 | -14.19 | -15.12 | -11.51 | -11.23 | -15.5 | -15.53 | -14.1 | -13.89 | -12.61 | -12.99 |
| s22_low | at most -10 | dB | 2.465 | -15.38 | -15.57 | -15.6 | -12.46 | -12.6 | -15.64 | -15.78 | -15.15 | -15.45 | -13.31 | -13.37 |
| k_high | at least 1.0 |  | 2.328 | 3.51 | 3.328 | 4.058 | 3.694 | 3.454 | 4.03 | 3.736 | 3.554 | 3.391 | 3.921 | 3.643 |
| mu_high | at least 1.0 |  | 0.023 | 1.032 | 1.034 | 1.028 | 1.04 | 1.042 | 1.027 | 1.029 | 1.032 | 1.033 | 1.023 | 1.024 |
| k_low | at least 1.0 |  | 4.057 | 5.307 | 5.057 | 5.929 | 5.486 | 5.212 | 5.842 | 5.54 | 5.352 | 5.125 | 5.763 | 5.295 |
| mu_low | at least 1.0 |  | 0.0281 | 1.038 | 1.038 | 1.033 | 1.046 | 1.047 | 1.033 | 1.033 | 1.038 | 1.039 | 1.028 | 1.029 |
| nf_high | at most 6.5 | dB | 0.4075 | 4.364 | 4.261 | 6.068 | 4.744 | 4.574 | 6.093 | 5.945 | 4.347 | 4.287 | 5.933 | 5.792 |
| op1db_high | at least -8 | dBm | 7.119 | 0.7358 | 1.287 | 1.188 | 2.801 | 3.793 | 1.232 | 2.248 | 0.8163 | 1.216 | -0.8809 | 0.138 |
| function_high | at least 10.5, at most 13.5 | dB | 0.972 | 11.94 | 12.47 | 11.51 | 11.61 | 12.24 | 11.47 | 12.1 | 11.97 | 12.37 | 11.53 | 12.26 |
| function_low | at least 4.5, at most 7.5 | dB | 0.6172 | 5.879 | 6.324 | 5.661 | 6.436 | 6.883 | 5.675 | 6.099 | 5.942 | 6.302 | 5.284 | 6.159 |
| startup_settle | at most 20 | us | 2.59 | 17.41 | 15.51 | 13.77 | 15.61 | 13.53 | 14.97 | 12.93 | 15.41 | 11.01 | 15.03 | 11.11 |
| loop_pm | at least 60 | deg | 11.6 | 83.86 | 72.92 | 87.03 | 88.61 | 76.72 | 87.47 | 78.49 | 79.5 | 71.6 | 84.59 | 78.94 |
| single_state_in_high (own) | at least 1, at most 1 |  | 0 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| single_state_in_low (own) | at least 1, at most 1 |  | 0 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| single_state_out (own) | at least 1, at most 1 |  | 0 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

Own rows are the project's, from the sign-off configuration. The least margin is the distance to the nearer limit at the worst crossing, negative where a row missed. The rows idd, function_high_tt, function_low_tt are stated at the typical corner alone and are not judged here.

231 of 231 binding checks met. No binding row missed at any crossing.

The verdicts that signoff sim printed for each run agree with this table.

The stretch rows bw_high_stretch and bw_low_stretch missed at ff_bcs_hot_low and ff_wcs_cold_low and ff_wcs_hot_high and ff_wcs_hot_low and ss_bcs_cold_high and ss_bcs_cold_low and ss_bcs_hot_high and ss_bcs_hot_low and ss_wcs_cold_low, which gates nothing.

The chain figures of ss_wcs_cold_low, ss_wcs_cold_high and ff_bcs_hot_low are equal to those of the slow and fast corners at the same temperature and supply, so the scratch corners load the same models as the locked ones.

## Supply current

The chain bench's idd_ma is the current of the high-range instance, its supply and its choke together, at the end of the 40 us before the tone. The row idd holds it to 30 mA at tt, 1.2 V and 27 C alone.

| Corner | 27 C, 1.2 V | -40 C, 1.08 V | -40 C, 1.32 V | 125 C, 1.08 V | 125 C, 1.32 V |
|---|---|---|---|---|---|
| tt | 27.20 | 32.34 | 34.35 | 22.57 | 23.87 |
| slow |  | 26.02 | 27.85 | 18.52 | 19.58 |
| fast |  | 40.21 | 42.41 | 27.61 | 29.74 |

All figures are in mA. The largest is 42.41 mA, at fast, -40 C and 1.32 V.

| Crossing | idd_ma |
|---|---|
| ss_wcs_cold_low | 26.02 |
| ss_wcs_cold_high | 27.85 |
| ff_bcs_hot_low | 27.61 |
| ss_bcs_cold_low | 39.20 |
| ss_bcs_cold_high | 42.25 |
| ss_bcs_hot_low | 27.34 |
| ss_bcs_hot_high | 29.09 |
| ff_wcs_cold_low | 27.03 |
| ff_wcs_cold_high | 28.45 |
| ff_wcs_hot_low | 18.94 |
| ff_wcs_hot_high | 20.86 |

At the crossings the largest is 42.25 mA, at ss_bcs_cold_high.

The current follows the resistors and the temperature far more than the transistors. At -40 C and 1.32 V, ss_bcs_cold_high draws 42.2 mA and the fast corner 42.4 mA, while ff_wcs_cold_high draws 28.4 mA. Each servo holds Gm·R_T constant, and rsil falls both at bcs (6.02 against 7.0 ohm a square) and in the cold (3100 ppm/K in the kit's model), so at bcs and -40 C the servos ask for about 1.47 times the typical Gm. The specification states supply current at tt, 1.2 V and 27 C alone, so none of these figures misses a row, but the board's supply has to deliver the largest.

## Compression with the bias settled

The p1db bench steps the input by 2 dB and measures two periods after 8 ns of each 12 ns transient. The bias has not settled by then. The feedback and coupling caps move with the rectified current, and the 470 pF board block at RFIN charges through the 1.5 kohm gate feed. The p1db_settled deck (records/crossings/p1db_settled.sp) holds each input step for 2 us and measures two periods after 1, 1.5 and 2 us, one step a run. Both run at the slow corner, ss, wcs, 125 C and 1.08 V. scripts/p1db_figures.tcl computes the figure from the 2 us table, and the same compression procedure reads the other tables.

| Input (dBm) | 12 ns | After 1 us | After 1.5 us | After 2 us | Settled estimate | Time constant (us) |
|---|---|---|---|---|---|---|
| -40 | -28.444 | -28.405 | -28.405 | -28.405 | -28.405 |  |
| -38 | -26.445 | -26.405 | -26.405 | -26.405 | -26.405 |  |
| -16 | -4.778 | -4.636 | -4.61 | -4.596 | -4.577 | 0.87 |
| -14 | -2.967 | -2.772 | -2.731 | -2.708 | -2.678 | 0.88 |
| -12 | -1.274 | -0.985 | -0.921 | -0.885 | -0.836 | 0.89 |
| -10 | 0.213 | 0.65 | 0.75 | 0.808 | 0.886 | 0.91 |
| -8 | 1.379 | 2.048 | 2.195 | 2.289 | 2.459 | 1.13 |
| -6 | 2.195 | 3.142 | 3.36 | 3.476 | 3.61 | 0.8 |
| -4 | 2.657 | no value | | | | |

Output powers are in dBm. The settled estimate fits one exponential through the three windows of each step, and is an estimate, not a run.

| Run at the slow corner | op1db_dbm |
|---|---|
| p1db bench, 12 ns | -0.78 |
| p1db_settled, after 1 us | 0.78 |
| p1db_settled, after 1.5 us | 1.15 |
| p1db_settled, after 2 us | 1.42 |
| Settled estimate | none, some steps do not settle as one exponential |

Near the compression point the output still rises after 2 us, with a median time constant of 0.89 us. That is about what the 1.5 kohm gate feed gives with the 470 pF board block and the 40.5 pF C_F1 on RFIN (0.77 us), and far longer than the 12 ns of the p1db bench. The figure after 2 us is 2.20 dB above the 12 ns figure. The 12 ns bench therefore reads the compression low, on the safe side of the row op1db_high, which asks for at least -8 dBm.
