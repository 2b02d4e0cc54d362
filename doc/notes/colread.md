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

Extracted, without mismatch, commit 80c5627, from `signoff run -j 3 signoff/colread.toml` (mV, final bisection step 0.05 mV):

| Corner | Large | Small |
|---|---|---|
| tt | 0.32 | -1.25 |
| ss_cold | 0.32 | -1.39 |
| ff_hot | 1.49 | -1.29 |
| fs_cold | -0.71 | -1.49 |
| sf_hot | 0.81 | -1.10 |

Extracted, 30 samples at tt, same run: large sigma 7.88 mV (mean 0.54 mV, -21.0 to 14.0 mV), small sigma 22.0 mV (mean -2.4 mV, -41.8 to 60.2 mV, from the samples' run logs). The small amplifier has no sigma row. On 751a96b, before the precharge rows were moved, the same run gave a large sigma of 7.75 mV and a small one of 17.5 mV.

Schematic, without mismatch, tt, `signoff sim build/dev.toml sa_offset --corner tt --samples 0 --schematic`: 34.6 mV (large) and 47.9 mV (small) on 3d6b641, -0.27 and -0.76 mV once the NAND3 inputs were reordered (commit 21c535e).

Planted faults, from the faults check of the run on 80c5627: tests/faults/centroid_gate.patch fails lvs, and with tests/faults/large_outputs_swapped.patch the bench prints no result for the large amplifier at any corner (its sign check fails), so large_sa_systematic_offset fails.

q at the smallest input (not run again on the reordered layout): in a copy of the tt run's deck that prints q after every step (build/qcheck/run.sp, extracted, b0cff71), the last bisection step, 0.05 mV for the large amplifier and -1.12 mV for the small one, ends with q at 1.799 V and at 2 uV: q reaches a rail within one 0.05 mV step of the threshold, and so does every earlier step, on either rail.

## Layout

layout/colread.tcl places every device, one kit generator cell (nfet_01v8, pfet_01v8, pfet_01v8_hvt, one finger, no guard ring) at an x written in the script, in 17 rows. Between the rows lie channels of horizontal metal2 tracks 0.42 um apart, each track a list of the nets that share its height. A device's gate faces one channel and its strips the other, and each terminal drops on metal1 to the nearest track of its net. Vertical links are written as {layer net x first last} in slots 0.64 um apart: l_out and l_outb on metal4 at the cell's edges (0.34, 5.46), s_out and s_outb on metal3 inside them (0.98, 4.82), the two select lines on metal4 (1.62, 4.18), bl and blb on metal4 through the cell (2.26, 3.54), and on the axis (2.9) pg_l_b on metal4, q on metal3, the tails and pg_s_b on metal1. The script stops on metal1 or metal2 of different nets closer than 0.14 um, and when the cell is wider than scripts/column_pitch.tcl.

Top to bottom:

1. large latch pull-ups (outside) and large pass gates (inside)
2. the large pair as a cross-quad (dummy A B dummy over dummy B A dummy)
3. both tails (large left, small right)
4. the small pair as a cross-quad
5. large node precharge (outside) and bitline precharge (inside), gates down
6. small node precharge (outside) and small latch pull-ups (inside), gates up
7. small pass gates
8. both pass-gate NAND2, P then N
9. the NAND3 inputs on the amplifier nodes, P then N
10. the rest of the latch and the q inverter
11. the select NOR and inverter, P then N

Every device on pch_b (the three bitline precharge devices and both amplifiers' node precharge) faces one channel, between rows 5 and 6, so pch_b is a single full-width track there with seven gate drops and no vertical link. bl and blb reach the bitline precharge on their metal4 lines, and l_out and l_outb reach the large node precharge on theirs, which run past the small pair anyway on their way to the NAND3 inputs. The large pass gates moved up into the pull-up row, so pg_l_b runs on the axis from the top channel to the NAND2 rows.

The small amplifier, its pass-gate enable and the output latch sit together, and the lines that only the large amplifier switches (l_out, l_outb, pg_l_b, the large tail) run past them. The select rows sit last, so q is not the bottom row, and sel_s and sel_s_b run from them to the tails on metal4, swapping sides twice (see Select lines). Every row that holds an amplifier device, except the tail row, is mirror-symmetric about x = 2.9 with out and outb exchanged, and out and outb tracks of a crossing have a static track on each side. In the NAND2 rows each enable has one device on each side of the axis, so that pg_s_b and pg_l_b are nearly mirror images too (the pge PMOS are wider than their partners, so their strips are longer). pge, sae, cal_l and pch_b cross once. vdd and vss cross at every row that uses them and are joined by the level above (joined in signoff/colread.toml). sel and q are per-column pins. Taps sit in the large pull-up row, the NAND3 P, latch and select rows and on supply tracks in two channels (vss under the large pair, vdd between the small node precharge and the pass gates).

| Figure | Value |
|---|---|
| width, pitch | 5.80 um, and scripts/column_pitch.tcl 5.8 um (no gutter: wells and globals abut) |
| height | 66.93 um |
| area (colread.area_um2) | 392.88 um2 |
| devices | 55, and 8 dummies |
| wiring capacitance (colread.wiring_fF) | 132.4 fF |
| DRC, Magic full rules and KLayout | 0 errors |
| LVS | match |

From `signoff run -j 3 signoff/colread.toml` on 80c5627: SIGNOFF PASS (lock, lvs, pex, drc, spec and faults pass). The commit after it changes only comments in the script, this note and the snapshot. doc/colread_layout.png shows the drawn cell of 80c5627, from `signoff extract signoff/colread.toml colread` and then `klayout -zz -r layout/snapshot.py`.

Without trims both amplifiers of this row order read within 1 mV at tt (large 0.42 mV, small -0.95 mV on f2d9d2c, `signoff sim signoff/colread.toml sa_offset --corner tt --samples 0`), so the three l_out stubs and the s_outb stub of 751a96b were dropped. Two stubs make the pass-gate enable tracks under the NAND2 rows mirror images about the axis. The s_out track in the pch_b channel reaches on to x = 4.5 um under sel_s_b, which evens the select coupling of the small amplifier (Select lines).

### Select lines

sel_s and sel_s_b both change with cal_l as a calibration read starts, in opposite directions, so any difference in how a pair's two lines couple to them is a differential kick. They run on metal4 in the select slots (1.62 and 4.18 um) from the tail channel to the select rows and swap sides twice, in the pch_b channel and in the channel between the latch rows. In a crossing channel the line that comes down on the right takes the top track to a metal1 jog (on the axis in the pch_b channel, at 2.26 um between the latch rows), drops and leaves on the bottom track to the left, while the other crosses on the middle track. Where the pair's metal3 has ended (between the latch rows) the via3 pads lie flat towards the edge, so the three tracks sit two pitches apart; in the pch_b channel they sit three apart, below the pch_b track, and s_outb and s_out lie above and below the middle track. A metal4 stub of sel_s_b, 4.0 um long in the s_out slot above the tail channel, evens l_out, and a vss stub as long in the mirror slot gives l_outb the same load. The crossing channels, the track order and the stub length were set on the extracted coupling of uncommitted states between f2d9d2c and 80c5627.

Coupling from `signoff extract signoff/colread.toml colread` on 80c5627 (fF; difference = coupling to sel_s minus coupling to sel_s_b):

| Line | sel_s | sel_s_b | Difference | Pair difference | Pair difference, 751a96b |
|---|---|---|---|---|---|
| bl | 2.466 | 2.634 | -0.168 | 0.017 | 0.006 |
| blb | 2.341 | 2.527 | -0.185 | | |
| s_out | 0.732 | 0.900 | -0.168 | 0.045 | 0.041 |
| s_outb | 0.670 | 0.882 | -0.212 | | |
| l_out | 0.940 | 1.233 | -0.293 | -0.007 | -0.020 |
| l_outb | 0.730 | 1.016 | -0.286 | | |

The pair difference is that of the true line minus that of the complement, and each must stay within 0.1 fF. Each line on its own couples 0.17 to 0.29 fF more to sel_s_b than to sel_s, which moves both lines of a pair alike. In the taps bench at tt (`signoff sim signoff/cupsenseram.toml taps --corner tt --samples 0`, extracted colread of 751a96b) the tap1 read had bl at 1.762 V and blb at 1.764 V at 3.0 ns, before the wordline opens, and the tap1 swing at the cut-off was 46.0 mV.

### Pass-gate enables

| Figure, tt | 4715805 | 751a96b | 80c5627 |
|---|---|---|---|
| pge PMOS, pg_s_b and pg_l_b NAND2 (um) | 0.42, 0.42 | 1.0, 1.5 | 1.0, 1.5 |
| extracted wiring of pg_s_b, pg_l_b (fF) | 3.03, 14.59 | 3.45, 15.81 | 3.46, 14.31 |
| pge at half supply to pg_s_b at 0.8 of vdd, taps bench (ps) | 151 | 55 | 56 |
| pge at half supply to pg_l_b at 0.8 of vdd, taps bench (ps) | 385 | 94 | 103 |
| cut_to_tail, tap2 read (ps) | -220.3 | 70.3 | 49.6 |

The 80c5627 column is from `signoff sim signoff/cupsenseram.toml taps --corner tt --samples 0 --out build/taps_tt` (tcut minus tpge in the printed figures). In 80c5627 pg_l_b runs the full height of the cell, from the NAND2 rows to the large pass gates in the top row. The tap1 swing at the cut-off is 54.0 mV in that run (calibration_swing, at most 120 mV). The bitline levels at 3.0 ns were not measured again.

About 9.3 fF of pg_l_b is its coupling to bl and blb, which lie beside it on metal4. Besides its wire, pg_s_b drives two 0.42/0.15 pass gates and pg_l_b two 0.84/0.15. The widths were chosen on a development deck (the extracted colread alone, pge falling through 300 Ohm into 5 fF, tt, not kept), in which the delay to 0.8 of vdd was 138 ps (pg_s_b) and 407 ps (pg_l_b) at 0.42 um, 77 and 194 ps at 1.0 um and 137 ps for pg_l_b at 1.5 um. The wider devices add 1.66 um of PMOS gate a column to pge, which every column switches in a read, so they were kept no wider than that.


### Switched wiring

The sum of the extracted capacitance (coupling included) of each net that switches in a read, for a column on the small amplifier: pch_b, pge, sae, pg_s_b and the small tail in every read, s_out or s_outb, and a quarter of qi, qbi and q. From `signoff extract signoff/colread.toml colread`:

| Net | 751a96b (fF) | 80c5627 (fF) |
|---|---|---|
| pch_b | 9.54 | 3.28 |
| pge | 2.43 | 2.43 |
| sae | 1.97 | 1.90 |
| pg_s_b | 3.45 | 3.46 |
| small tail | 2.67 | 2.56 |
| s_out | 10.57 (s_outb 10.76) | 11.32 (s_outb 11.44) |
| qi, qbi, q (a quarter of the three) | 4.29 (6.42, 7.26, 3.46) | 4.20 (6.30, 7.14, 3.35) |
| sum | 34.9 | 29.2 |

The 5.7 fF saved is about 0.3 pJ a read for 16 columns at 1.8 V. It comes from pch_b, which on 751a96b reached the small node precharge 30 um below the bitline precharge on a metal3 link and crossed two channels. pch_b was 2.79 fF on f2d9d2c, before the first select crossing moved into its channel. The three crossing tracks lengthen the two gate drops of the small node precharge, which come up from below.

s_out did not get shorter. It still runs about 22 um on metal3, from the tail channel to the NAND3 inputs, and now passes the large node precharge row and the pch_b channel as well, while the first select crossing has left the channel above the pass gates. Its largest couplings are to vss (about 3.6 fF in all), s_outb (1.5 fF), vdd (1.6 fF) and l_out (1.1 fF). A trial that put the NAND3 inputs between the small node precharge and the pass gates, with the NAND2 rows below the pass gates (not kept), left s_out at 11.2 fF and raised qi and qbi to 9.8 and 10.9 fF, because they then had to pass the pass-gate and NAND2 rows to the q inverter. It came to 30.7 fF in all. A shorter s_out needs the small pair, node precharge, pass gates and NAND3 inputs in fewer rows, for example the NAND3 P inputs beside the pass gates. That was not attempted.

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
- In the same layout the large amplifier read 8.4 mV (13.1 mV without trim), l_out being the lighter node. Fix: three metal2 stubs that carried l_out's tracks on in the channels around the pull-ups, dropped in 80c5627, where the large pass gates and node precharge moved and the large amplifier read within 0.5 mV without them.
- Two via3 pads of one net on tracks 0.84 um apart in one channel were 0.12 um apart on metal3 (met3.2). Pads of one metal4 link in one channel are now joined on metal3.
- The p rows between the small pair and the NAND2 N row, and the NAND3 P row, formed n-wells without a tap (LVS found two extra well nets). An n-tap sits in the NAND3 P row on the axis and two on the vdd track of the channel between the small node precharge and the pass gates. There a tap at 0.3 um broke n-well overlap (diff/tap.10), and one beside a strip's via broke via spacing (via.2), so a tap now sits on the via of a strip of its net when one is within 0.45 um.
- The latch's last p row and the select p row shared their channel's vdd track, and their strip drops shorted qi to vdd. The select row has its own vdd track.
- On 4715805 a calibration read started with a false bitline signal of about 200 mV. Cause: the select lines ran beside the pairs as mirror images (sel_s_b next to bl, l_out and s_out, sel_s next to their complements), although sel_s and sel_s_b are complements that both switch when cal_l changes at the clock edge, just as the precharge lets go. bl coupled 3.9 fF to sel_s_b and blb 3.9 fF to sel_s, and in the taps bench at tt bl fell to 1.717 V and blb rose to 1.92 V at 3.0 ns in the tap1 read, before the wordline opened; s_outb rose to 1.93 V while s_out stayed at 1.81 V. Fix: the select lines swap sides twice, with a trim stub (Select lines); every pair difference is now within 0.1 fF.
- On 4715805 the large amplifier's pass gates cut off 220 ps after its tail had turned on at tt (cut_to_tail -220.3 ps in the taps bench). Cause: the pge PMOS of each pass-gate NAND2 was 0.42 um and drove the two 0.84 um pass gates and about 15 fF of pg_l_b. Fix: 1.0 um on pg_s_b and 1.5 um on pg_l_b, now 70.3 ps ahead of the tail (Pass-gate enables).
- The first crossing, then in the channel above the small pass gates, had its via3 pads lying flat towards the axis, where the sel_s pad overlapped the metal3 pad of bl (LVS found sel_s joined to bl). That crossing, now in the pch_b channel, keeps upright pads three tracks apart. Flat pads also need 0.19 um of metal3 round the via3 on the short side (via3.5 in KLayout and Magic).
- Once the precharge rows had moved (f2d9d2c) the select coupling was out of balance again: the pair differences were -0.80 fF (bl), -0.11 fF (s_out) and -0.49 fF (l_out). Cause: the run from the tail channel to the first crossing had grown by the large node precharge row and the pch_b channel, where sel_s_b lay beside bl, s_out and l_out. Fix: the first crossing moved into the pch_b channel, the second one track up, the sel_s_b stub from 2.8 to 4.0 um, and the s_out track in the pch_b channel reaches on under sel_s_b (Select lines).
- The first full run after the crossing had left the channel above the small pass gates (4ab3c87) failed DRC (diff/tap.3, seven Magic and two KLayout errors). The channel then held three tracks with vdd first, and its n-taps, which move onto the nearest vdd strip via, came within 0.27 um of the small node precharge diffusion. vdd is now the middle track.
- The trial with the NAND3 inputs between the small node precharge and the pass gates (not kept) failed LVS. The pass-gate and NAND2 P rows, now cut off from the other p rows by the NAND3 N row, formed an n-well without a tap, and qi and qbi were split because nothing joined their tracks on either side of the NAND3 N row. A channel tap and two metal3 links fixed both, but the trial was dropped for its wiring (Switched wiring).
