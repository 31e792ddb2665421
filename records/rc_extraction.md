# Resistance extraction record

`make rc-records` ran `signoff run` on records/rc/antler_step_rc.toml on 2026-12-25, on commit 8cae827, in 69 minutes. The configuration is signoff/antler_step.toml with the drawn core extracted with its wiring resistance (`parasitics = "rc"`) and eight times the time-outs. Every row of the specification and of the project runs on that netlist, with the replica bias as its schematic. The sign-off in CI extracts capacitance only for antler_step, because one chain transient on the resistance netlist takes over nine minutes and the chain runs 33 times. The rows on the drawn core alone run on the resistance netlist in CI, in signoff/antler_core.toml.

signoff's verdict was FAIL.

## Checks

| Check | Status | Item |
|---|---|---|
| lock | pass | |
| spec | fail | |
| | fail: model_s21 | 0.871357 dB (at most 0.5) at fast; 3 values from 0.55156 to 0.87136, 3 outside |
| faults | fail | |
| | fail: rd_digit_swap | spec:model_s21 fails without the fault too, so it can catch nothing: list antler_step_rc:faults:rd_digit_swap as pending until it passes |

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range S21 at 100 MHz | at least 10.5, at most 13.5 | 10.943 | dB | fast temp=125 vdd=1.08 | 10.943 | 11.833 | met on the schematic |
| Low-range S21 at 100 MHz | at least 4.5, at most 7.5 | 4.9704 | dB | slow temp=125 vdd=1.08 | 4.9704 | 6.284 | met on the schematic |
| High-range S21 at 100 MHz, every mismatch sample | at least 10.5, at most 13.5 | 11.183 | dB | tt sample 19 | 11.183 | 11.973 | met on the schematic |
| Low-range S21 at 100 MHz, every mismatch sample | at least 4.5, at most 7.5 | 5.2637 | dB | tt sample 18 | 5.2637 | 6.1928 | met on the schematic |
| High-range -3 dB bandwidth | at least 2.5 | 2.5298 | GHz | slow temp=125 vdd=1.2 | 2.5298 | 4.2526 | met on the schematic |
| Low-range -3 dB bandwidth | at least 2.5 | 3.0237 | GHz | fast temp=-40 vdd=1.08 | 3.0237 | 4.2016 | met on the schematic |
| High-range -3 dB bandwidth, stretch | at least 4 | 2.5298 | GHz | slow temp=125 vdd=1.2 | 2.5298 | 4.2526 | missed on the schematic (stretch) |
| Low-range -3 dB bandwidth, stretch | at least 4 | 3.0237 | GHz | fast temp=-40 vdd=1.08 | 3.0237 | 4.2016 | missed on the schematic (stretch) |
| High-range S11, 100 MHz to 2 GHz | at most -10 | -10.186 | dB | slow temp=125 vdd=1.08 | -16.359 | -10.186 | met on the schematic |
| High-range S22, 100 MHz to 2 GHz | at most -10 | -12.59 | dB | fast temp=-40 vdd=1.08 | -15.509 | -12.59 | met on the schematic |
| Low-range S11, 100 MHz to 2 GHz | at most -10 | -11.623 | dB | fast temp=-40 vdd=1.32 | -15.465 | -11.623 | met on the schematic |
| Low-range S22, 100 MHz to 2 GHz | at most -10 | -12.323 | dB | fast temp=-40 vdd=1.08 | -15.719 | -12.323 | met on the schematic |
| High-range Rollett K, 10 MHz to 30 GHz | at least 1 | 3.6361 |  | slow temp=-40 vdd=1.32 | 3.6361 | 4.3412 | met on the schematic |
| High-range mu, 10 MHz to 30 GHz | at least 1 | 1.0589 |  | slow temp=125 vdd=1.08 | 1.0589 | 1.0766 | met on the schematic |
| Low-range Rollett K, 10 MHz to 30 GHz | at least 1 | 5.4605 |  | slow temp=-40 vdd=1.32 | 5.4605 | 6.2729 | met on the schematic |
| Low-range mu, 10 MHz to 30 GHz | at least 1 | 1.0641 |  | slow temp=125 vdd=1.08 | 1.0641 | 1.0826 | met on the schematic |
| High-range noise figure at 1 GHz, from .noise | at most 6.5 | 6.4602 | dB | fast temp=125 vdd=1.08 | 4.6011 | 6.4602 | met on the schematic |
| High-range output 1 dB compression at 500 MHz, from a transient | at least -8 | -1.0819 | dBm | slow temp=125 vdd=1.08 | -1.0819 | 2.2375 | met on the schematic |
| Supply current at 1.2 V and 27 C | at most 30 | 26.265 | mA | tt | 26.265 | 26.265 | met on the schematic |
| High-range gain of the whole circuit in a transient, typical corner | at least 10.5, at most 13.5 | 11.453 | dB | tt | 11.453 | 11.453 | met on the schematic |
| Low-range gain of the whole circuit in a transient, typical corner | at least 4.5, at most 7.5 | 5.6211 | dB | tt | 5.6211 | 5.6211 | met on the schematic |
| High-range gain of the whole circuit in a transient after a supply ramp | at least 10.5, at most 13.5 | 10.936 | dB | fast temp=125 vdd=1.08 | 10.936 | 11.725 | met on the schematic |
| Low-range gain of the whole circuit in a transient after a supply ramp | at least 4.5, at most 7.5 | 4.9615 | dB | slow temp=125 vdd=1.08 | 4.9615 | 6.2758 | met on the schematic |
| Bias settling after a 10 us supply ramp, on the supply current and the RFIN bias | at most 20 | 17.35 | us | slow temp=-40 vdd=1.08 | 10.81 | 17.35 | met on the schematic |
| Phase margin of each replica servo loop | at least 60 | 72.919 | deg | slow temp=-40 vdd=1.32 | 72.919 | 101.47 | met on the schematic |
| Model S21 at 100 MHz against the transistors, both ranges | at most 0.5 | 0.87136 | dB | fast | 0.55156 | 0.87136 | missed on the schematic |
| Model OIP3, high range, stretch | at least 5 | 9.8602 | dBm | slow | 9.8602 | 13.019 | met on the schematic (stretch) |
| Crossings of the opened input-stage servo, high range | at least 1, at most 1 | 1 |  | tt temp=-40 vdd=1.08 | 1 | 1 | met on the schematic |
| Crossings of the opened input-stage servo, low range | at least 1, at most 1 | 1 |  | tt temp=-40 vdd=1.08 | 1 | 1 | met on the schematic |
| Crossings of the opened output-stage servo | at least 1, at most 1 | 1 |  | tt temp=-40 vdd=1.08 | 1 | 1 | met on the schematic |
| Crossings of the opened input-stage servo, high range, every mismatch sample | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| Crossings of the opened input-stage servo, low range, every mismatch sample | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| Crossings of the opened output-stage servo, every mismatch sample | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| High-range S21 at 100 MHz, every mismatch sample at every corner | at least 10.5, at most 13.5 | 10.644 | dB | fast temp=-40 vdd=1.08 sample 19 | 10.644 | 12.303 | met on the schematic |
| Low-range S21 at 100 MHz, every mismatch sample at every corner | at least 4.5, at most 7.5 | 4.6357 | dB | slow temp=125 vdd=1.08 sample 18 | 4.6357 | 6.787 | met on the schematic |
| Supply current at 1.2 V and 27 C, every mismatch sample | at most 30 | 28.728 | mA | tt sample 17 | 25.205 | 28.728 | met on the schematic |
