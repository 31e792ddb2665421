Design review
=============

The plan of antler-step was reviewed before design work started, and again in a second round on the same plan. Each row below is a case that failed in the plan as written, worked through by hand or with a small nodal model, together with the fix that went into the plan and the run that covers it now. No limit was eased for any of them.

The severity takes one of four grades. A case that blocks a row makes a row of the specification fail as the plan or the circuit stood. A likely miss is a row that would probably fail, or could fail unseen because no run judged it. Robustness covers damage, latch-up, reliability and run time where no row fails, and documentation covers what a user is told.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bandwidth and match were budgeted at typical resistors without overlap Cgd or MIM bottom plates. At the slow corner every rsil is 1.49 times nominal, the loop lowers every Gm by the same factor, and the ideal chain with plate and wiring capacitance gives 1.5 to 2.4 GHz and an S11 of -6.6 to -9.4 dB at 2 GHz.
     - Blocks a row
     - Budget the bandwidth at the slow corner (about 3.8 GHz at tt). Keep coupling caps small and turn each plate onto the lower-impedance node. Hold M1 and M2 at L = 0.13 um. A DC-coupled interstage is the next step if the slow corner still misses.
     - ``sp_high`` and ``sp_low`` at the slow corner, then at every corner
   * - R2
     - A 10 nF input DC block charges through the 5 kohm gate feed with a 50 us time constant, so M1 is still off 20 us after the ramp. A start-up row on supply current alone still passes.
     - Blocks a row
     - Use a 470 pF input block (2.4 us). Let the input-stage OTA source at least 120 uA. Judge settling on I_DD and on the RFIN level, in a chain bench that starts from a ramp at every corner, hot and cold.
     - ``chain`` (settle_us, gain_high_db, gain_low_db)
   * - R3
     - A 30 mV replica step is only ten times the threshold mismatch of a 1/20 replica, which gives S21 a sigma of about 1 dB.
     - Blocks a row
     - Step the replica halves by 100 mV, symmetric about VG, and take the main gate from the midpoint of R_T. Hold OTA offset and alpha mirror error under 1% of the sensed difference. As built the step is 200 mV, which the saturation clamp also needed (see the design notes).
     - ``sp_high`` and ``sp_low`` with 20 mismatch samples
   * - R4
     - At the fast corner C_C in series with the 14 ohm output of stage 1 turns the output impedance reactive, and S22 reaches -10.7 dB in the low range.
     - Likely miss
     - Size C_F2 near C_C/4 so that the two reactances cancel in S22.
     - ``sp_low`` and ``sp_high`` at the fast corner
   * - R5
     - With a stage-1 voltage gain of 1.16, R_F1 and the bleed PMOS push the noise figure to 6.5 to 7.5 dB at 125 C.
     - Blocks a row
     - Give the input stage the larger Gm·R_F and degenerate the bleed with an rsil source resistor. As built both stages run at 80 mS and R_F1 is 123 ohm against 150 ohm for R_F2, and the noise row was met at 5.8 dB in the schematic sign-off run on commit 0360ac5 (see the design notes).
     - ``noise`` at every corner, -40 and 125 C
   * - R6
     - ngspice gives the port resistors the circuit temperature, so a noise figure taken from the source's share reads 1.1 dB low at 125 C.
     - Likely miss
     - Make both port resistors noiseless and add the source at 290 K in the script. A matched 3 dB pad must read 3.01 dB.
     - The noise script's known-answer test, and ``noise``
   * - R7
     - With two instances in the chain bench, one supply reads about 47 mA (a false fail), while chokes on a separate board supply miss both output stages (a false pass). The bias was also nearer 3 mA than 2 mA.
     - Blocks a row
     - Give each instance its own supply and choke sources, and take idd_ma from the high-range instance's supply plus choke. Budget the bias at 3 mA.
     - ``chain`` at tt (idd)
   * - R8
     - With a 10 nF input block the chain bench needs over 250 us before its tone, 10 to 50 CPU-minutes a run.
     - Robustness
     - Fixed by the 470 pF block of R2, which lets the tone start about 20 us after the ramp.
     - The CI run time, printed by ``.ci/run``
   * - S1
     - A replica driven into triode at high VG (after a supply dip, or a ramp that the loop cannot follow) delivers less I_B - I_A than alpha I_T, so the OTA holds VG high for good. M2 on its choke then draws several times its 10 mA. One 10 us ramp from zero does not show this state.
     - Blocks a row
     - Limit each servo's VG to the range where its replica stays saturated, and sweep each opened loop over its whole input range in both ranges and at every corner, which must show exactly one crossing.
     - ``opened`` (crossings), at every corner
   * - S2
     - S21, bandwidth, match and model agreement must hold on the extracted netlist, but the configuration is of kind models and judges the schematic core. A drawn core with more wiring capacitance can miss the bandwidth while every row passes.
     - Likely miss
     - Add a configuration of kind analog for antler_core once it is drawn, and run the S21, bandwidth, match, K, mu and model rows there on the extracted core with the schematic replica bias. Until then the rows stay listed as open.
     - Not built yet, listed in ``signoff/pending``

Review of the first cut
-----------------------

The first cut departs from the plan in its range network and its servos. It was reviewed in the same way, with simulations of the schematic on the sign-off's models and cells.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At tt, 1.2 V and 27 C, five of 20 mismatch samples drew more than 30 mA (up to 31.5 mA), against a nominal 29.4 mA on the schematic. The locked row judges the nominal netlist only.
     - Likely miss
     - M2 widened to 48 fingers with its replica at 1/48, so the same Gm2 takes less current. Nominal 27.4 mA in the schematic sign-off run on commit 0360ac5.
     - Own row ``idd_mismatch`` (20 samples at tt)
   * - B2
     - High-range S21 of mismatch sample 13 read 10.49 dB at fast, -40 C and 1.08 V. The locked mismatch rows run at tt alone.
     - Likely miss
     - The M2 change of B1 moved this sample to 10.53 dB. No further margin was taken.
     - Own rows ``s21_high_mismatch_corners`` and ``s21_low_mismatch_corners`` (20 samples at every corner, -40 and 125 C, 1.08 and 1.32 V)
   * - B3
     - With 0 dBm available at RFIN in the high range, the off low-range R_F1 leg conducts through its DC-grounded nodes (down to -0.48 V) and carries 0.68 mA peak. After a 1 us burst the small-signal gain is 0.8 to 1.05 dB off 0.1 us later and 0.15 to 0.27 dB off 1.9 us later. Near output compression (-10 dBm in) the leg carries only 11 uA.
     - Robustness
     - No circuit change. On the drawn core the leg was separated from the gate nodes (case C5), and the datasheet states the largest input and the recovery.
     - ``make overload`` (records/overload.md) and the datasheet's operating limits
   * - B4
     - The README, the application include and the design notes quoted the plan's leg values, step, gate feed and start-up time, not the built ones.
     - Documentation
     - Corrected.
     - None

The review found these sound: RANGE toggled while powered in both directions, supply dips to 0.3 V and back, ramps of 100 ns, 1 us and a quasi-static sweep, the opened loops under 20 mismatch samples at two corner crossings, the idle clamp (0.0006 dB at seven corners), the floating peaking node in the low range, low-range start-up and current, and S11 and S22 under mismatch. These runs were made before the M2 change of B1.

Review before drawing the core
------------------------------

The first cut was reviewed again before its core was drawn, against the kit's layout rules and against the capacitance that a drawn core adds. The runs that cover each case are those of the sign-off and of ``make crossings`` (records/crossings.md).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Nine cap_cmim devices were larger than the kit allows per MIM device (MIM.g, 5625 um2), up to 230 x 230 um, and Magic's generator draws no side above 30 um. The core could not be drawn or pass DRC as netlisted.
     - Blocks a row
     - Every cap is an array of 30 um units, written in the schematic as repeated instances equal to the drawn ones.
     - signoff's drc (MIM.g) and lvs on antler_core
   * - C2
     - S11 high at the slow corner (-10.82 dB), the mismatch rows at every corner, the supply current under mismatch and the start-up time passed the schematic by little, and a drawn core adds capacitance on RFIN, the stage-1 drain and the stage-2 gate.
     - Likely miss
     - No change found that wins 2 dB of S11 without breaking the supply current or the low range (design notes, slow-corner S11 margin). The drawn core did miss the slow-corner bandwidth (2.44 GHz), and the caps were cut as case C6 describes.
     - Every row of signoff/antler_step.toml on the extracted core
   * - C3
     - The supply current was stated at typical only, while the servos raise Gm, and so the current, as the resistors fall.
     - Documentation
     - The current is recorded at every corner, supply end and temperature end and at the crossings, and the datasheet gives it with the largest current. No limit was added, since the specification states the current at typical.
     - chain at every corner, ``make crossings`` (supply current table) and the datasheet
   * - C4
     - The 12 ns compression transient leaves out the bias shift through the coupling caps.
     - Likely miss
     - One run with each step held for 2 us at the slow corner. The settled figure lies above the 12 ns figure, so the bench reads low, on the safe side.
     - ``make crossings`` (compression table)
   * - C5
     - A 0 dBm input in the high range turns on the off R_F1 leg, and the gain recovers within about 2 us.
     - Robustness
     - No circuit change. ``make overload`` measured the recovery on the drawn core at three corners, in both ranges and for several burst levels and lengths. The leg conducts in the burst, but most of the error is charge that C_C leaves on the M2 gate, which drains through R_G2. Removing the switch from the extracted netlist changed the error 0.1 us after a 0 dBm, 100 ns burst only from 0.32 to 0.27 dB (a hand run on a copy of the record's run deck on 2026-12-25). The datasheet states the largest input and the recovery by burst length.
     - ``make overload`` (records/overload.md) and the datasheet's operating limits
   * - C6
     - The drawn core put 2.25 pF on the stage-1 drain, 1.23 pF of it the bottom plates of C_F1, C_FD and C_C, and the slow-corner bandwidth fell to 2.44 GHz. Its 269 units also held 241,290 um2 of MIM, above the kit's recommended 174,800 um2 (MIM.gR), which the kit's decks report as an error.
     - Blocks a row
     - C_F1 cut to 30 units, C_FD to 28, XCH to 25, C_FG raised to 16 to keep the low range flat at 100 MHz, and the low-range alpha lowered to 9.5 units. MIM area 174,690 um2. The attempts are in the design notes.
     - signoff's drc (MIM.gR) on antler_core and bw_high, bw_low on the extracted core

Review of the drawn core
------------------------

The drawn core, the model and the datasheet, signed off on a capacitance-only extraction, were read as netlists, layout script, extracted netlists and sign-off logs. The core was then extracted with resistance and simulated, and the resistance from each gain device's source to VSS was solved from that netlist. These are the cases on the wiring. The runs that cover them are those of signoff/antler_core.toml and signoff/antler_step.toml, which both extract resistance.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Every via was one 0.4 um square, one 9 ohm cut. M1's source saw 60 ohm to VSS against 6.0 ohm of rsil and M2's 53 ohm against 2.3 ohm, which the replica cannot correct. On the resistance extraction at tt the high-range S21 was -16.6 dB and S11 -6.7 dB, and the low-range S21 -28.4 dB.
     - Blocks a row
     - Via arrays and wide straps on every path that carries current or sets gain, sized by the layout script against a resistance budget for each (0.25 ohm from each source to VSS), and the core's configuration on the resistance extraction. The extraction now gives 0.86 ohm (M1) and 0.79 ohm (M2) above the rsil bodies, of which the resistor cells' contacts are 0.55 and 0.46 ohm.
     - ``core_s21_high`` and the core's own rows on both ranges, the planted fault tests/faults/source_via_single_cut.patch, and the design notes
   * - D2
     - Currents of 11 to 13 mA at tt passed single Via3 cuts rated 0.4 mA, a 2 um Metal4 lane rated 4 mA carried both stages, and 0.6 to 0.8 um bars carried 4 to 7 mA (SG13G2 Process Specification, section 2.15).
     - Robustness
     - A table of branch currents at the largest-current corner (fast, -40 C, 1.32 V) in the layout script, which sizes every strap and array to half its limit for 125 C and refuses a layout below that. The smallest margin is 2.0.
     - ``make layout``, which prints the table, and the design notes
   * - D3
     - Each R_F segment end had one Via2 cut and 36 to 49 um of 0.5 um Metal3 with single Via3 cuts, so R_F1 was about 172 ohm against 123 ohm.
     - Blocks a row
     - Short, wide ends with via arrays, budgeted at 1% of each leg (fixed R_F1 0.73 of 1.23 ohm, switched R_F1 1.85 of 1.90 ohm, R_F2 1.07 of 1.50 ohm). The R_F1 row is ordered D B A A B D so that the switched leg meets its switch on Metal3.
     - The core's own rows, and every row of antler_step, both on the resistance extraction
   * - D4
     - The high-range peaking cap reached its switch and ground through single cuts, about 33 ohm against the 1.3 ohm of the design.
     - Blocks a row
     - Via arrays, a Metal5 strap through the empty array slots that feeds eight peaking units directly, and the switch widened to 1200 um, since the array's own plates add about 0.7 ohm that the switch is not sized for. The high-range bandwidth at the slow corner is 2.531 GHz on the resistance extraction.
     - ``core_bw_high`` and ``core_s11_high``, and the design notes

   * - D5
     - The model's intercept was compared with nothing. Halving v_sat inside the Verilog-A source kept every test and row passing while the model's OIP3 fell to 5.84 dBm against the transistors' 12.02 dBm at tt. The compiled-model tests were small-signal only, and the open-circuit gain was tested between equal port resistances alone, so swapped r_in and r_out passed.
     - Likely miss
     - The model bench prints oip3_error_db, the model's intercept against the transistors' at the same corner, and an own row holds it at most 0.5 dB. The tests drive the compiled model into its limit (the output settles at v_sat·50/(r_out+50)), check its S21 between 100 and 25 ohm ports, and check that the fit reads each port's resistance from its own reflection with unequal ports. The open-circuit gain formula was then replaced by a run of the model itself between the same ports (E2), so no divider formula is left to swap.
     - Own row ``model_oip3_error`` at every corner, and the model tests
   * - D6
     - The low range gave 4.16 to 5.36 dB at 1 GHz (4.16 dB at fast, -40 C, 1.08 V) on the capacitance extraction of eb7fdf9, while its 100 MHz figure (5.27 to 6.92 dB) sits on the coupling corner of its switched R_F1 leg. The datasheet gave the gain at 100 MHz only.
     - Likely miss
     - The two-port script prints S21 at 1 GHz, stretch rows of the project's own hold it to the specification's windows in both ranges, and the datasheet gives it beside the 100 MHz rows. The circuit is not changed here.
     - Own stretch rows ``s21_high_1ghz`` and ``s21_low_1ghz``, and the datasheet
   * - D7
     - The core's MIM is 174,690 um2 against the kit's recommended 174,800 um2 for a whole chip (MIM.gR), and the replica bias holds about 52 more units that are not drawn.
     - Blocks a row
     - Budget MIM for the whole block, core and bias, before the bias is drawn in the same cell. The servos' caps are MOS capacitors and the core holds 171.5 units (P2).
     - The whole block's count that ``make layout`` prints, and refuses above 174 units
   * - D8
     - signoff's drc leaves the antenna rules out on drawn cells. The kit's antenna deck (``run_drc.py --antenna_only``) found 204 Ant.b violations on the core of eb7fdf9: MIM plates and long lines on the gate nets of M1 and M2 with no protection diode.
     - Robustness
     - The drain of an off sg13_lv_nmos of 0.48 um on each gate net, the smallest diffusion that the deck counts as a diode (0.16 um2), which adds about 0.45 fF. The kit's dantenna cleared the deck too, but Magic's resistance extraction crashes on it. ``make antenna`` runs the kit's deck on one thread and fails on any violation or unreadable report.
     - ``make antenna`` in ``make test`` (0 violations, 204 on the core of eb7fdf9), and the core's rows on the resistance extraction

Review of the resistance sign-off
---------------------------------

The redrawn core, signed off on its resistance extraction in its own configuration while antler_step stayed on capacitance, was read as layout script, extracted netlists, sign-off logs and Touchstone files, and the chain transient was timed on the resistance netlist with and without KLU.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - signoff/antler_step.toml, which holds every locked row, judged the core on capacitance, where the gain reads 0.5 to 0.7 dB high. On the resistance record the project's mismatch rows at every corner reached 10.644 dB (high range, fast, -40 C, 1.08 V) and 4.636 dB (low range, slow, 125 C, 1.08 V), 0.14 dB inside the window, while on capacitance the low range reached 7.432 dB against 7.5 dB at fast, -40 C and 1.32 V.
     - Likely miss
     - antler_step on ``parasitics = "rc"``, with KLU in the transient decks, the chain's quiet period shortened to 30 us, a quiet supply bench for the mismatch samples' current and the project's mismatch rows at their worst supply and temperature ends. The design notes give the bench timing.
     - The whole sign-off on the resistance extraction in CI, and the CPU time that ``.ci/run`` prints
   * - E2
     - The model's gain came from fits of the stages' schematics, so on the resistance extraction model_s21 missed by 0.55 to 0.87 dB, and the planted R_D slip, which changed the schematic only, caught nothing there.
     - Blocks a row
     - The model is fitted to the whole chain's two-port on the extracted core, read from 10 to 50 MHz, 200 to 500 MHz and 1 to 8 GHz and never at 100 MHz, with coupling shelves added to the model. A slip in the model's shelf is planted. The R_D slip stays planted and is listed as a miss.
     - ``model_s21`` on the resistance extraction, and tests/faults/shelf_corner_typo.patch
   * - E3
     - Over the corners' supply and temperature points on the resistance extraction, the low range was 3.5 to 5.1 dB from 300 MHz to 1 GHz, under its 4.5 dB floor, and the high range dipped to 10.20 dB at fast, -40 C and 1.08 V, while the low range's 100 MHz figure sat on the switched leg's coupling corner near 60 MHz. Below 100 MHz the gain rises to 12 to 20 dB at 10 MHz, which the datasheet did not state.
     - Blocks a row
     - A coupling plan balanced inside the whole block's MIM, rows of the project's own on the least and greatest S21 from 100 MHz to 1 GHz in both ranges, a ripple stretch row of 0.7 dB, and the gain at 10 and 50 MHz in the datasheet. The design notes give the attempts.
     - ``s21_high_in_band_min``, ``s21_high_in_band_max``, ``s21_low_in_band_min``, ``s21_low_in_band_max`` and the ripple stretch rows on the resistance extraction, and tests/faults/cc_units_halved.patch

Review of the coupling plan
---------------------------

The plan for a flat gain in band inside the whole block's MIM was read for faults in operation, at the limits and against the budgets, with an ideal nodal model of the chain.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Centring the high range at 12 dB by the alpha sinks needs about 8% more Gm in each stage. At the loop's current law (about Gm to the 1.4) that lifts the supply current at tt from 26.3 to about 29 to 30 mA and the 20-sample row to about 32 mA, and more Gm1 lowers the low range's S11 at fast toward -10.3 dB.
     - Blocks a row
     - A ceiling of 27.5 mA at tt. Both ranges are centred by R_F2 (150 to 180 ohm), which costs no current, and by splitting the alpha sinks 9.81 and 6.49 units with their sum held at 16.3. The final centring waits for the replica's wiring.
     - ``idd``, ``idd_mismatch``, ``s11_low`` and the in-band rows
   * - P2
     - The study's 170 coupling units and the 47 peaking units make 112% of MIM.gR, and moving the two fixed peaking caps to MOS still leaves 195 units. The switched peaking cap sits on a source node near 31 mV, where an NMOS capacitor is depleted.
     - Blocks a row
     - Every unit counted for the whole block, at most 174. The servos' compensation and VB caps are MOS capacitors, the peaking caps stay MIM to VSS, and the core holds 171.5 units.
     - The count that ``make layout`` prints and refuses above 174 units, and drc of the core
   * - P3
     - Raising C_FG from 16 to 30 units adds about 100 fF of plate on RFIN, which would take high-range S11 at slow from -10.19 to about -9.6 dB.
     - Blocks a row
     - C_FG stays at 16 units. S11 at slow was run on the extracted redrawn core before the split was fixed.
     - ``s11_high`` on the resistance extraction
   * - P4
     - A cap that returns signal current through VDD sees the on-chip decap in series once the supply's inductance isolates the pin, and every bench drove VDD from an ideal source.
     - Likely miss
     - Every bench feeds VDD through a bond wire of 1 nH and 0.1 ohm. A damped MOS decap of 290 pF, thirty times the VB cap, sits in the block. No peaking cap returns through VDD. The datasheet states the supply-to-output coupling.
     - ``bw_high``, ``bw_low``, ``k_high``, ``k_low``, ``mu_high`` and ``mu_low`` with the supply connection, and the supply_coupling record
   * - P5
     - No largest output level, though RFOUT swings above the supply, and VSS taken as ideal, though 0.2 nH of ground return fails K, mu and S11 at fast.
     - Documentation
     - The datasheet states both.
     - The datasheet (runs G and L)
