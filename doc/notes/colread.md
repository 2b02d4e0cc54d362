# Column read path

Figures in this note are from the schematic (the hand-written netlists, simulated in ngspice with the kit's models) unless they are marked extracted, in which case they come from the drawn colread of layout/colread.tcl, extracted by Magic with capacitance only. Each figure names its commit and command. A deck or configuration under build/ was a development copy and is not kept; such figures were not run again in CI.

The column read path (colread) contains the bitline precharge, a small and a large cross-coupled voltage-latch sense amplifier, the select gating and the output latch. Both amplifiers sit behind their own PMOS pass gates and are fired by an NMOS tail with a series select device. After calibration a column reads with the small amplifier where it passed both polarities and with the large one elsewhere (Sharma, Catthoor and Dehaene, SRAM Design for Wireless Sensor Networks, sections 6.1, 6.2.5 and 7.2).

## Operation

- While pch_b is low the bitlines and the nodes of both amplifiers are precharged to vdd, one PMOS a node. The tails are off by then, so the node precharge needs no series switch.
- pge opens only the selected amplifier's pass gates (pg_s_b = NAND(pge, sel_s), pg_l_b = NAND(pge, sel_s_b)); sel_s_b = NOR(sel, cal_l). When pge falls the pass gates close, and sae then fires both tails, of which only the selected one conducts through its select device.
- The output latch is two NAND3 gates, qi = NAND(s_outb, l_outb, qbi) and qbi = NAND(s_out, l_out, qi), and q = NOT(qbi). Precharged nodes (all high) hold q; q = 1 when the outb side fell. The unselected amplifier's nodes stay precharged.

## Sizes

55 devices (spice/), and 8 dummies in the layout's input pairs.

| Block | Device | W/L (um) | Reason |
|---|---|---|---|
| precharge | bitline pull-up, hvt | 0.5/0.15 | restores a written 0 V line in about 3.5 ns at ss_cold, inside the 8 ns from a write to the next read |
| precharge | equalize, hvt | 0.42/0.15 | shares only the residual difference |
| sense_amp_large | pass gate | 0.84/0.15 | passes a 300 mV swing onto the node within the window |
| sense_amp_large | input pair | 2 x 1.0/0.5 a side | W x L = 1 um2 for an offset sigma near 6 mV; drawn as a cross-quad with four dummies |
| sense_amp_large | latch pull-up | 1.0/0.3 | long enough to match; conducts only after the split |
| sense_amp_large | tail and select in series | 2.0/0.15 each | little drop at ss_cold |
| sense_amp_small | pass gate, pull-up | 0.42/0.15 | minimum; the node capacitance sets the small amplifier's energy |
| sense_amp_small | input pair | 2 x 0.5/0.4 a side | at L = 0.15 the kit's Vt sigma is near 60 mV a device; cross-quad with four dummies |
| sense_amp_small | tail and select in series | 0.84/0.15 each | resolve time close to the large amplifier's |
| both | node precharge | 0.42/0.15 | on only while the tails are off |
| sa_select | NOR and inverter, hvt PMOS | 0.84/0.15 (PMOS), 0.42/0.15 (NMOS) | static, sel and cal_l change between accesses |
| sa_select | NAND2, PMOS on pge (standard Vt) | 1.0/0.15 (pg_s_b), 1.5/0.15 (pg_l_b) | each enable reaches 0.8 of vdd within about 80 ps (pg_s_b) and 140 ps (pg_l_b) of pge falling at tt, ahead of the tail |
| sa_select | NAND2, other devices | 0.42/0.15, hvt PMOS on the select | the select inputs are static during a read |
| out_latch | NAND3, hvt PMOS | 0.42/0.15 (PMOS), 0.84/0.15 (NMOS) | the inputs switch low, so a node must fall well below half supply to set the latch |
| out_latch | q inverter, hvt PMOS | 1.0/0.15 and 0.5/0.15 | drives the 10 fF q load |

The NAND3 stacks carry the amplifier nodes on the two lower devices (the small amplifier's at the source, vss) and the feedback (qbi or qi) on the device at the output. In the committed lean schematic (3d6b641) the amplifier node sat at the output, where the device's source and drain followed the latch state, so the two nodes of an amplifier saw unequal gate loads (see Design failures).

## Offset bench

benches/sa_offset.sp drives each bitline from a 15 kOhm source into 45 fF and bisects the input over +-100 mV in 12 steps (final step 0.05 mV) after a sign check at +-100 mV. A path that fails the sign check, a q that is not within 20% of a rail or a threshold within one step of the bracket end prints no offset. The deck keeps the order of timing_ctrl: pge starts to fall at 6.1 ns and sae starts to rise 200 ps later. Older figures in the history of this note came from a development copy (build/sa_offset.sp, run through build/dev.toml) with pge falling at 10.2 ns and sae rising at 10.35 ns.

## Results

Extracted, without mismatch, commit 751a96b, from `signoff run -j 3 signoff/colread.toml` (mV, final bisection step 0.05 mV):

| Corner | Large | Small |
|---|---|---|
| tt | -0.90 | -0.02 |
| ss_cold | 0.22 | -0.56 |
| ff_hot | -1.10 | 0.22 |
| fs_cold | -0.51 | -0.66 |
| sf_hot | -0.42 | -0.07 |

Extracted, 30 samples at tt, same run: large sigma 7.75 mV (mean -0.46 mV, -20.9 to 12.4 mV), small sigma 17.5 mV (mean 3.0 mV, -32.6 to 38.6 mV). The small amplifier has no sigma row. Before the s_outb trim named under Layout, the small amplifier read -2.86 mV at tt and -3.00 mV at ff_hot on 1c8952a (`signoff sim signoff/colread.toml sa_offset --corner CORNER --samples 0`).

Schematic, without mismatch, tt, `signoff sim build/dev.toml sa_offset --corner tt --samples 0 --schematic`: 34.6 mV (large) and 47.9 mV (small) on 3d6b641, -0.27 and -0.76 mV once the NAND3 inputs were reordered (commit 21c535e).

Planted faults, from the faults check of the run on 751a96b: tests/faults/centroid_gate.patch fails lvs, and with tests/faults/large_outputs_swapped.patch the bench prints no result for the large amplifier at any corner (its sign check fails), so large_sa_systematic_offset fails.

q at the smallest input (not run again on the reordered layout): in a copy of the tt run's deck that prints q after every step (build/qcheck/run.sp, extracted, b0cff71), the last bisection step, 0.05 mV for the large amplifier and -1.12 mV for the small one, ends with q at 1.799 V and at 2 uV: q reaches a rail within one 0.05 mV step of the threshold, and so does every earlier step, on either rail.

## Layout

layout/colread.tcl places every device, one kit generator cell (nfet_01v8, pfet_01v8, pfet_01v8_hvt, one finger, no guard ring) at an x written in the script, in 18 rows. Between the rows lie channels of horizontal metal2 tracks 0.42 um apart, each track a list of the nets that share its height. A device's gate faces one channel and its strips the other, and each terminal drops on metal1 to the nearest track of its net. Vertical links are written as {layer net x first last} in slots 0.64 um apart: l_out and l_outb on metal4 at the cell's edges (0.34, 5.46), s_out and s_outb on metal3 inside them (0.98, 4.82), the two select lines on metal4 (1.62, 4.18), bl and blb on metal4 through the cell (2.26, 3.54), and on the axis (2.9) pch_b on metal3, pg_l_b on metal4, the tails and pg_s_b on metal1. The script stops on metal1 or metal2 of different nets closer than 0.14 um, and when the cell is wider than scripts/column_pitch.tcl.

Top to bottom:

1. bitline precharge
2. large pass gates (outside) and large node precharge (inside)
3. large latch pull-ups
4. the large pair as a cross-quad (dummy A B dummy over dummy B A dummy)
5. both tails (large left, small right)
6. the small pair as a cross-quad
7. small node precharge (outside) and small latch pull-ups (inside)
8. small pass gates
9. both pass-gate NAND2, P then N
10. the NAND3 inputs on the amplifier nodes, P then N
11. the rest of the latch and the q inverter
12. the select NOR and inverter, P then N

The small amplifier, its pass-gate enable and the output latch sit together, and the lines that only the large amplifier switches (l_out, l_outb, pg_l_b, the large tail) run past them. The select rows sit last, so q is not the bottom row, and sel_s and sel_s_b run from them to the tails on metal4, swapping sides twice (see Select lines). Every row that holds an amplifier device, except the tail row, is mirror-symmetric about x = 2.9 with out and outb exchanged, and out and outb tracks of a crossing have a static track on each side. In the NAND2 rows each enable has one device on each side of the axis, so that pg_s_b and pg_l_b are nearly mirror images too (the pge PMOS are wider than their partners, so their strips are longer). pge, sae and cal_l cross once, pch_b twice (the top precharge rows and the small node precharge) joined on the axis. vdd and vss cross at every row that uses them and are joined by the level above (joined in signoff/colread.toml). sel and q are per-column pins. Taps sit in the precharge, NAND3 P, latch and select rows and on supply tracks in two channels (vss under the large pair, vdd between the small node precharge and the pass gates).

| Figure | Value |
|---|---|
| width, pitch | 5.80 um, and scripts/column_pitch.tcl 5.8 um (no gutter: wells and globals abut) |
| height | 69.01 um |
| area (colread.area_um2) | 405.06 um2 |
| devices | 55, and 8 dummies |
| wiring capacitance (colread.wiring_fF) | 141.0 fF |
| DRC, Magic full rules and KLayout | 0 errors |
| LVS | match |

From `signoff run -j 3 signoff/colread.toml` on 751a96b: SIGNOFF PASS (lock, lvs, pex, drc, spec and faults pass). The commit after it changes only comments and this note. doc/colread_layout.png shows the drawn cell of 751a96b, from `signoff extract signoff/colread.toml colread` and then `klayout -zz -r layout/snapshot.py`.

Trims in the script even the large amplifier. The pull-up gate drop of l_outb crosses more tracks than that of l_out, and l_out couples 0.13 fF more to the large tail, so without trims l_out was 0.53 fF lighter and the extracted offset was 13.1 mV at tt. Three metal2 stubs carry l_out's tracks on in the channels above and below the pull-ups, between static tracks. Their length was set on the tt offset (8.4 mV with the first stub alone, 3.8 mV with three, -0.07 mV at the final length). Two further stubs make the pass-gate enable tracks under the NAND2 rows mirror images about the axis. The s_outb track in the channel under the small pair reaches on to x = 1.2 um, which took the small amplifier from -2.86 to -0.02 mV at tt after the select lines were crossed.

### Select lines

sel_s and sel_s_b both change with cal_l as a calibration read starts, in opposite directions, so any difference in how a pair's two lines couple to them is a differential kick. They run on metal4 in the select slots (1.62 and 4.18 um) from the tail channel to the select rows and swap sides twice, in channel 9 (below the small node precharge) and in channel 15 (between the latch rows). In a crossing channel the line that comes down on the right takes the top track to a metal1 jog, drops and leaves on the bottom track to the left, while the other crosses on the middle track. Where the pair's metal3 has ended (channel 15) the via3 pads lie flat towards the edge, so the three tracks sit two pitches apart; in channel 9 they sit three apart. The first crossing sits near the middle of the run that l_out and s_out share with the select lines, the second where bl, which runs on to the bottom, sees each line for the same length. A metal4 stub of sel_s_b, 2.8 um long in the s_out slot above the tail channel, evens l_out, and a vss stub as long in the mirror slot gives l_outb the same load. The track order of both crossing channels and the stub length were set on extracted development states between 1c8952a and 751a96b, which were not committed.

Coupling from `signoff extract signoff/colread.toml colread` (fF; difference = coupling to sel_s minus coupling to sel_s_b):

| Line | sel_s | sel_s_b | Difference | Pair difference, 751a96b | Pair difference, 4715805 |
|---|---|---|---|---|---|
| bl | 2.374 | 2.511 | -0.137 | 0.006 | -7.774 |
| blb | 2.263 | 2.406 | -0.143 | | |
| s_out | 0.538 | 0.607 | -0.069 | 0.041 | -1.227 |
| s_outb | 0.467 | 0.577 | -0.110 | | |
| l_out | 0.789 | 1.026 | -0.237 | -0.020 | -2.741 |
| l_outb | 0.648 | 0.865 | -0.217 | | |

The pair difference is that of the true line minus that of the complement, and each must stay within 0.1 fF. In the taps bench at tt (`signoff sim signoff/cupsenseram.toml taps --corner tt --samples 0`, extracted colread of 751a96b) the tap1 read now has bl at 1.762 V and blb at 1.764 V at 3.0 ns, before the wordline opens, and the tap1 swing at the cut-off is 46.0 mV.

### Pass-gate enables

| Figure, tt | 4715805 | 751a96b |
|---|---|---|
| pge PMOS, pg_s_b and pg_l_b NAND2 (um) | 0.42, 0.42 | 1.0, 1.5 |
| extracted wiring of pg_s_b, pg_l_b (fF) | 3.03, 14.59 | 3.45, 15.81 |
| pge at half supply to pg_s_b at 0.8 of vdd, taps bench (ps) | 151 | 55 |
| pge at half supply to pg_l_b at 0.8 of vdd, taps bench (ps) | 385 | 94 |
| cut_to_tail, tap2 read (ps) | -220.3 | 70.3 |

About 9.3 fF of pg_l_b is its coupling to bl and blb, which lie beside it on metal4. Besides its wire, pg_s_b drives two 0.42/0.15 pass gates and pg_l_b two 0.84/0.15. The widths were chosen on a development deck (the extracted colread alone, pge falling through 300 Ohm into 5 fF, tt, not kept), in which the delay to 0.8 of vdd was 138 ps (pg_s_b) and 407 ps (pg_l_b) at 0.42 um, 77 and 194 ps at 1.0 um and 137 ps for pg_l_b at 1.5 um. The wider devices add 1.66 um of PMOS gate a column to pge, which every column switches in a read, so they were kept no wider than that.


### Switched wiring

The sum of the extracted capacitance (coupling included) of each net that switches in a read, for a column on the small amplifier: pch_b, pge, sae, pg_s_b and the small tail in every read, s_out or s_outb, and a quarter of qi, qbi and q. From `signoff extract signoff/colread.toml colread`:

| Net | e8177e3 (fF) | 751a96b (fF) |
|---|---|---|
| pch_b | 9.53 | 9.54 |
| pge | 2.16 | 2.43 |
| sae | 1.93 | 1.97 |
| pg_s_b | 3.03 | 3.45 |
| small tail | 2.67 | 2.67 |
| s_out | 9.61 (s_outb 9.69) | 10.57 (s_outb 10.76) |
| qi, qbi, q (a quarter of the three) | 3.41 (5.29, 5.79, 2.56) | 4.29 (6.42, 7.26, 3.46) |
| sum | 32.3 | 34.9 |

The two fixes cost 2.6 fF, and 751a96b does not meet the 32.3 fF of e8177e3. s_out is 0.96 fF heavier because it runs past a NAND2 P row that the 1.5 um PMOS makes 1.08 um taller, the four tracks that the first select crossing adds to channel 9 and the track that separates sel_s_b from sel_s in channel 11. qi, qbi and q cross channel 15, which grew from two to ten tracks to place the second crossing low enough for bl. pg_s_b carries the larger drain and strip of its pge PMOS. Recovering it was not attempted.

The e8177e3 sum was 12 fF less than the previous row order (44.4 fF on b0cff71) but missed the 15 fF target. s_out now runs 21 um on metal3, from the small pair to the NAND3 inputs, past the node precharge, pass-gate and NAND2 rows; pg_s_b, from 10.5 to 3.0 fF, stays within the NAND2 rows and the pass gates under them. pch_b grew from 2.0 to 9.5 fF, because pch_b reaches the small node precharge 30 um below the bitline precharge on metal3 on the axis, under pg_l_b on metal4 (1.6 fF between them). About 7.5 fF of pch_b is that link and the second crossing (a single crossing carried 2.0 fF), so the precharge at the top costs the most of what is left. A trial that swapped the layers (s_out and s_outb on metal4, l_out, l_outb and the select lines on metal3, not kept) gave 34.0 fF, s_out then coupling 1.4 fF to bl. A trial that moved the small node precharge and pull-ups up between the tails and the small pair (not kept) cut pch_b to 8.4 fF but raised the small tail to 3.3 fF and s_out to 9.9 fF, 31.8 fF in all, and left the small amplifier at 18.6 mV at tt. These trials and the tuning steps of the trims were development states before e8177e3, extracted and simulated with the commands above, and were not committed.

## Design failures

- Offset of the previous drawn colread (ff3d489: large -15.7 mV at tt without mismatch, small -17 to -21 mV). Cause: its router gave each amplifier's out and outb unequal wiring. The small amplifier's s_out coupled 0.56 fF to sae_s (0.09 fF on s_outb) and 0.31 fF to pg_s_b (0.49 fF on s_outb); the large amplifier's l_out carried 13.8 fF against 12.7 fF on l_outb. Test on its extracted netlist (`signoff sim` on copies of signoff/colread.toml with `extracted` set to edited netlists, tt, no mismatch, the bench of ff3d489): as extracted, -15.7 and -19.3 mV; with every coupling of the four nodes to a switching net moved to vss, -17.2 and -0.6 mV; with that and 1.10 fF (0.10 fF) added to l_outb (s_outb) so that the totals match, 2.5 and 1.5 mV. So the small amplifier's offset was the coupling to lines that switch during the decision, the large one's the 1.1 fF load difference. Fix: the placed layout draws each amplifier mirror-symmetric about the cell's axis, switching lines cross on the axis or as full-width tracks, and out and outb tracks of a crossing have a static track on each side.
- The lean schematic (3d6b641) gave 34.6 mV (large) and 47.9 mV (small) without mismatch with the bench order pge, then sae, on the schematic alone. Each NAND3 had the amplifier node on the device at its output, whose source and drain followed the latch state: with qi low one side's device had its source at 0 V and was inverted, the other's floated, so the nodes' gate loads differed by most of a gate capacitance while they floated behind closed pass gates. The amplifier nodes now drive the two lower devices of each stack and the feedback the upper one; -0.27 and -0.76 mV.
- The first placement gave 14.0 mV (large) extracted: l_outb's long crossing track lay next to a vss track and l_out's next to the pair's row. Static tracks on both sides of each crossing and alternating order overshot to -5.8 mV and then 6.1 mV; the rest was evened with a trim stub on l_out (0.22 mV at tt).
- Via pads on neighbouring vertical slots 0.62 um apart were 0.28 um apart on metal3 (m3.2, 444 Magic errors). Slots are 0.64 um apart, which widened the cell from 5.6 to 5.8 um so that the edge slots clear the neighbouring column.
- n-wells of p rows were merged across the n rows between them, putting n diffusion in the well (diff/tap.9). Only consecutive p rows share a well.
- The pairs and tails had no p-tap within 15 um (LU.2); two p-taps sit on the vss track of the channel under the large pair.
- Two stubs of one net 0.28 um apart on one track each had a via1 (via.2). The second stub now joins the first's pad on metal1.
- Earlier layouts (one device column 172 um tall, then nine rows 18.85 um wide with a channel router) carried 130 and 85 fF of switched wiring and set a 19.6 um pitch; their figures are in the history of this note.
- Small amplifier input pairs at L = 0.15 (offset sigma near 60 mV) and at 2 x 0.42/0.3 (31.9 mV) were too small; 2 x 0.5/0.4 gives about 20 mV.
- `.ic` with a `{vdd}` value failed to parse in the bench. Only the low node of each latch is set.
- After the rows were reordered the small amplifier read 7.1 mV at tt without mismatch. Cause: both PMOS of the pg_s_b NAND2 sat right of the axis, so the pg_s_b track and strip lay under s_outb's vertical and s_outb coupled 0.04 fF more to pg_s_b, which rises as the amplifier samples. Fix: each enable has one PMOS and one NMOS on each side of the axis, with trims for the rest; -1.2 mV.
- In the same layout the large amplifier read 8.4 mV (13.1 mV without trim), l_out being the lighter node. Fix: the three l_out stubs named under Layout.
- Two via3 pads of one net on tracks 0.84 um apart in one channel were 0.12 um apart on metal3 (met3.2). Pads of one metal4 link in one channel are now joined on metal3.
- The p rows between the small pair and the NAND2 N row, and the NAND3 P row, formed n-wells without a tap (LVS found two extra well nets). An n-tap sits in the NAND3 P row on the axis and two on the vdd track of the channel between the small node precharge and the pass gates. There a tap at 0.3 um broke n-well overlap (diff/tap.10), and one beside a strip's via broke via spacing (via.2), so a tap now sits on the via of a strip of its net when one is within 0.45 um.
- The latch's last p row and the select p row shared their channel's vdd track, and their strip drops shorted qi to vdd. The select row has its own vdd track.
- On 4715805 a calibration read started with a false bitline signal of about 200 mV. Cause: the select lines ran beside the pairs as mirror images (sel_s_b next to bl, l_out and s_out, sel_s next to their complements), although sel_s and sel_s_b are complements that both switch when cal_l changes at the clock edge, just as the precharge lets go. bl coupled 3.9 fF to sel_s_b and blb 3.9 fF to sel_s, and in the taps bench at tt bl fell to 1.717 V and blb rose to 1.92 V at 3.0 ns in the tap1 read, before the wordline opened; s_outb rose to 1.93 V while s_out stayed at 1.81 V. Fix: the select lines swap sides twice, with a trim stub (Select lines); every pair difference is now within 0.1 fF.
- On 4715805 the large amplifier's pass gates cut off 220 ps after its tail had turned on at tt (cut_to_tail -220.3 ps in the taps bench). Cause: the pge PMOS of each pass-gate NAND2 was 0.42 um and drove the two 0.84 um pass gates and about 15 fF of pg_l_b. Fix: 1.0 um on pg_s_b and 1.5 um on pg_l_b, now 70.3 ps ahead of the tail (Pass-gate enables).
- The first crossing in channel 9 had its via3 pads lying flat towards the axis, where the sel_s pad overlapped the metal3 pad of bl (LVS found sel_s joined to bl). Channel 9 keeps upright pads three tracks apart. Flat pads also need 0.19 um of metal3 round the via3 on the short side (via3.5 in KLayout and Magic).

