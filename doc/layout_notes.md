# Layout notes

antler_core is drawn by one Magic Tcl script, layout/antler_core.tcl, from the kit's device generators. `make layout` runs it and writes build/layout/antler_core.gds, then layout/rppd_extblock.py adds the EXTBlock layer over the rppd cells with KLayout's Python. The replica bias stays a schematic. Every device of antler_core, in_stage, range_net and out_stage is drawn, and nothing under build/ is committed.

## Floorplan

The transistors and resistors sit in a spine 100 um wide and 550 um tall. The cap units frame it, 7 columns on the left and 9 on the right, in 17 rows at a pitch of 32.4 um. Stage 1 takes the lower half of the spine and stage 2 the top rows. From the bottom up, the spine holds the range buffer, the stage-1 R_i row, XSI, M1, the stage-1 R_F row with XSF and the two feedback rppd, the bleed PMOS with XRB and R_D, and XSH. M2 sits with its R_i row, its R_F row and R_G2 at the top.

Every unit of the left array has its bottom plate on D1, with XCF (top plate FB) in rows 0 to 8 and XCFD (top plate FBD) above. The right array holds, from the bottom, XCS of the input stage and XCH (top plates on SRC1), XCFG next to the M1 gate, XCC, then XCS and XCF of the output stage. Neighbouring units whose plates share a net are joined by 6 um bridges, in TopMetal1 for the top plates and in Metal5 for the bottom plates. Each group enters the spine at its unit next to the spine, through a TopMetal1 stub and a TopVia1 island for its top plate or a Metal5 stub for its bottom plate, and a Metal4 lane inside the spine takes the net to its devices.

RFIN takes a 17 um Metal5 stub from the XCFG entry to its lane, then about 75 um of Metal3 to the M1 gate, R_G1 and the R_F row. The M1 drain lands on the nearest left plate, and a 5 um Metal5 crossing at row 8 carries D1 to the XCC bottom plates on the right. IN2 runs about 50 um in Metal4 from the XCC entry at row 13, then about 30 um of Metal3 to the M2 gate, R_F2 and R_G2.

The MOS generators draw their own guard rings. They are the substrate ties of every NMOS and the well ties of every PMOS, and each ring is tied to VSS or VDD by a Metal1 stub. The cells come without Metal2 on their strips. The script gives each strip Metal2, Via1 and Via2 only in its own half, and straps the drains with a Metal3 bar in the upper half and the sources with one in the lower half.

## Matching

The R_F and R_i legs are drawn in one row per stage, with the bodies bottom-aligned so that each net's bus sits at its own height. A is the in_stage or out_stage leg, B the range_net leg and D a dummy.

| Row | Order | A (w x l) | B (w x l) |
|---|---|---|---|
| stage-1 R_i | D A B B A A D B B A B A D | in_stage XRI1-5, 4 x 15.9 um | range_net XRI1-5, 4 x 5.26 um |
| stage-1 R_F | D A B B A D | in_stage XRF1-2, 1 x 34.5 um | range_net XRF1-2, 1 x 51 um |
| stage-2 R_i | D A A A A A A D | out_stage XRI1-6, 4 x 7.3 um | |
| stage-2 R_F | D A A D | out_stage XRF1-2, 1 x 41.6 um | |

Five segments of each group in one row cannot share a centroid, so the stage-1 R_i row carries a third dummy in its centre. Both groups then sit at an average position of 6 in a row of 13. Stage 1 and stage 2 are 400 um apart, so each stage has a row of its own. Metal1 covers each dummy from end to end and ties it to VSS, and netgen drops it as shorted.

## Results

These figures come from `signoff run signoff/antler_core.toml` and `signoff sim signoff/antler_core.toml sp_high` on the extracted core.

| Check | Result |
|---|---|
| drc | open, MIM.gR only (see below) |
| lvs | 307 devices and 8 ports match |
| pex | 4514 fF of wiring capacitance |
| core_s21_high | met, 11.59 to 11.99 dB over the three corners |
| area | 345,149 um2 (628.0 x 549.6 um) |

| Corner | s21_db | bw_ghz | s11_db | s22_db |
|---|---|---|---|---|
| slow (ss, 125 C, 1.08 V) | 11.59 | 2.44 | -10.29 | -12.50 |
| tt (27 C, 1.2 V) | 11.99 | 3.53 | -17.55 | -16.33 |
| fast (ff, -40 C, 1.32 V) | 11.68 | 4.96 | -11.32 | -13.66 |

One sp_high run at the slow corner takes about 5 s.

| Net | Wiring capacitance | To VSS |
|---|---|---|
| RFIN | 182 fF | 112 fF |
| D1 | 2246 fF | 1410 fF |
| IN2 | 360 fF | 89 fF |

Most of the D1 figure is the Metal5 bottom plates of the 177 units of XCF, XCFD and XCC, about 1.23 pF of area capacitance and the rest fringe. Another 656 fF of it couples D1 to FB, FBD and IN2, which the 60 to 80 pF caps already join to D1 at these frequencies. The schematic estimated 1.19 pF on D1. With its estimates, the schematic sign-off run of 2026-12-25 gave 2.98 GHz at the slow corner, against 2.44 GHz here. In a hand-run ngspice deck on the extracted netlist, moving 944 fF of plate capacitance from D1 to FB and FBD, as flipped XCF and XCFD plates would, left the bandwidth at 2.44 GHz. These nodes are one node at RF, so no plate orientation relieves D1.

## Failures met

### VDD and VSS shorted through the substrate net

The first extraction reported VDD and VSS shorted, on the substrate's net. The via stacks that tie the M1 and bleed guard rings to their lanes had Metal3 pads that abutted the drain bars leaving for D1, so D1 joined VSS and VDD. The ring ties now sit at heights where no bar runs.

### M1 source left open

The M1 source bar's exit to the SRC1 lane began 0.2 um past the end of the bar, because the source bar stops one strip short of the drain bar. The exit now starts inside the bar.

### Via2 at Metal3 bar ends (M3.c1)

The Via2 areas on the strips ran to the ends of the Metal3 bars and had no endcap. The bars now reach 0.06 um past the vias in both directions.

### Range buffer spacing (M2.d, M1.b, M2.b)

The unused second gate bar of each single-finger buffer device is an isolated Metal2 piece under the minimum area. It is widened sideways, since widening it towards the strips broke M2.b. The ring stubs of the buffer and the dummy tie beside M2 came within 0.18 um of the generators' gate contact bars, and were moved off.

### Drain-source wiring capacitance

With the generators' Metal2 on every strip, the extraction found about 3 fF of drain-source capacitance a finger, 114 fF between D1 and SRC1 and 153 fF between RFOUT and SRC2. Metal2 only in each strip's own half halved both and raised the slow-corner bandwidth from 2.32 to 2.44 GHz. The Metal1 strips of the generators carry the rest.

### Plate fringe

Filling the gaps between the D1 bottom plates with Metal5 changed D1 to VSS by less than 1%, and added coupling to the top plates. The units stay apart with bridges. A Metal5 trunk that collected the left plates added 22 fF and was dropped, since the bridges already join them.

### rppd without EXTBlock

Magic writes rppd without EXTBlock (111/0), and the LVS then finds no device. The post-step covers each rppd cell's poly, grown by 0.18 um, and drc stays clean.

### MIM.gR, open

The kit's decks flag MIM.gR because the 269 units hold 241,290 um2 of MIM, and the kit recommends at most 174,800 um2 on a whole chip. The unit count comes from the schematic, so no placement meets it. It is listed in signoff/pending. Every other rule of the kit's decks passes, among them LU.b, the wide-metal spacing rules and MIM.g.
