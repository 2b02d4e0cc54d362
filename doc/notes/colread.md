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
| sa_select | NAND2 on pge | 0.42/0.15 | standard-Vt PMOS on pge so that the pass gates close fast |
| out_latch | NAND3, hvt PMOS | 0.42/0.15 (PMOS), 0.84/0.15 (NMOS) | the inputs switch low, so a node must fall well below half supply to set the latch |
| out_latch | q inverter, hvt PMOS | 1.0/0.15 and 0.5/0.15 | drives the 10 fF q load |

The NAND3 stacks carry the amplifier nodes on the two lower devices (the small amplifier's at the source, vss) and the feedback (qbi or qi) on the device at the output. In the committed lean schematic (3d6b641) the amplifier node sat at the output, where the device's source and drain followed the latch state, so the two nodes of an amplifier saw unequal gate loads (see Design failures).

## Offset bench

benches/sa_offset.sp drives each bitline from a 15 kOhm source into 45 fF and bisects the input over +-100 mV in 12 steps (final step 0.05 mV) after a sign check at +-100 mV. A path that fails the sign check, a q that is not within 20% of a rail or a threshold within one step of the bracket end prints no offset. The committed deck fires sae as pge falls. The figures below, except where named, come from a development copy (build/sa_offset.sp) with the order that the bench is being changed to: pge falls at 10.2 ns and sae rises at 10.35 ns. It is run through build/dev.toml, a copy of signoff/colread.toml that names that deck.

## Results

Extracted, without mismatch, commit e8177e3, `signoff sim build/dev.toml sa_offset --corner CORNER --samples 0` (mV, final bisection step 0.05 mV):

| Corner | Large | Small |
|---|---|---|
| tt | -1.20 | -1.25 |
| ss_cold | -0.76 | -1.39 |
| ff_hot | -1.59 | -1.39 |
| fs_cold | -0.95 | -1.54 |
| sf_hot | -0.95 | -1.15 |

Extracted, 30 samples at tt, commit e8177e3, `signoff sim -j 3 build/dev.toml sa_offset --corner tt`: large sigma 7.29 mV (-21.4 to 16.4 mV), small sigma 14.1 mV (-30.9 to 26.4 mV). With the committed deck (sae as pge falls) the offsets without mismatch at tt are -0.37 and -1.49 mV on e8177e3 (`signoff sim signoff/colread.toml sa_offset --corner tt --samples 0`), and the locked row's sigma is in the run named under Layout.

Schematic, without mismatch, tt, `signoff sim build/dev.toml sa_offset --corner tt --samples 0 --schematic`: 34.6 mV (large) and 47.9 mV (small) on 3d6b641, -0.27 and -0.76 mV once the NAND3 inputs were reordered (commit 21c535e).

Planted faults: tests/faults/centroid_gate.patch fails lvs of signoff/colread.toml (faults check of the run named under Layout). With tests/faults/large_outputs_swapped.patch applied on e8177e3, `signoff sim build/dev.toml sa_offset --corner tt --samples 0` prints no result for the large amplifier (its sign check fails) and -1.39 mV for the small one; drc and lvs pass with it.

q at the smallest input (not run again on the reordered layout): in a copy of the tt run's deck that prints q after every step (build/qcheck/run.sp, extracted, b0cff71), the last bisection step, 0.05 mV for the large amplifier and -1.12 mV for the small one, ends with q at 1.799 V and at 2 uV: q reaches a rail within one 0.05 mV step of the threshold, and so does every earlier step, on either rail.

## Layout

layout/colread.tcl places every device, one kit generator cell (nfet_01v8, pfet_01v8, pfet_01v8_hvt, one finger, no guard ring) at an x written in the script, in 18 rows. Between the rows lie channels of horizontal metal2 tracks 0.42 um apart, each track a list of the nets that share its height. A device's gate faces one channel and its strips the other, and each terminal drops on metal1 to the nearest track of its net. Vertical links are written as {layer net x first last} in slots 0.64 um apart: l_out and l_outb on metal4 at the cell's edges (0.34, 5.46), s_out and s_outb on metal3 inside them (0.98, 4.82), sel_s_b and sel_s on metal4 (1.62, 4.18), bl and blb on metal4 through the cell (2.26, 3.54), and on the axis (2.9) pch_b on metal3, pg_l_b on metal4, the tails and pg_s_b on metal1. The script stops on metal1 or metal2 of different nets closer than 0.14 um, and when the cell is wider than scripts/column_pitch.tcl.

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

The small amplifier, its pass-gate enable and the output latch sit together, and the lines that only the large amplifier switches (l_out, l_outb, pg_l_b, the large tail) run past them. The select rows are static and sit last, so q is not the bottom row, and sel_s and sel_s_b run from them to the tails on metal4. Every row that holds an amplifier device, except the tail row, is mirror-symmetric about x = 2.9 with out and outb exchanged, and out and outb tracks of a crossing have a static track on each side. In the NAND2 rows each enable has one device on each side of the axis, so that pg_s_b and pg_l_b are mirror images too. pge, sae and cal_l cross once, pch_b twice (the top precharge rows and the small node precharge) joined on the axis. vdd and vss cross at every row that uses them and are joined by the level above (joined in signoff/colread.toml). sel and q are per-column pins. Taps sit in the precharge, NAND3 P, latch and select rows and on supply tracks in two channels (vss under the large pair, vdd between the small node precharge and the pass gates).

| Figure | Value |
|---|---|
| width, pitch | 5.80 um, and scripts/column_pitch.tcl 5.8 um (no gutter: wells and globals abut) |
| height | 62.47 um |
| area (colread.area_um2) | 366.67 um2 |
| devices | 55, and 8 dummies |
| wiring capacitance (colread.wiring_fF) | 126.6 fF |
| DRC, Magic full rules and KLayout | 0 errors |
| LVS | match |

From `signoff run -j 3 signoff/colread.toml` on ac09163 (lvs, pex, drc, spec and faults pass, spec.large_sa_offset 7.05 mV with the committed deck; lock fails on signoff/cupsenseram.limits.toml, which this work does not change). The offsets, the sigma and the switched wiring were taken on e8177e3, and the commits since change only comments, the note and a spacing clash that now stops the script, so the drawn cell is the same (the run on e8177e3 gave the same figures). doc/colread_layout.png shows the drawn cell of d9453a8, from `signoff extract signoff/colread.toml colread` and then `klayout -zz -r layout/snapshot.py`.

Trims in the script even the large amplifier. The pull-up gate drop of l_outb crosses more tracks than that of l_out, and l_out couples 0.13 fF more to the large tail, so without trims l_out was 0.53 fF lighter and the extracted offset was 13.1 mV at tt. Three metal2 stubs carry l_out's tracks on in the channels above and below the pull-ups, between static tracks. Their length was set on the tt offset (8.4 mV with the first stub alone, 3.8 mV with three, -0.07 mV at the final length). Two further stubs make the pass-gate enable tracks under the NAND2 rows mirror images about the axis.

### Switched wiring

The sum of the extracted capacitance (coupling included) of each net that switches in a read, for a column on the small amplifier: pch_b, pge, sae, pg_s_b and the small tail in every read, s_out or s_outb, and a quarter of qi, qbi and q. From `signoff extract signoff/colread.toml colread` on e8177e3:

| Net | fF |
|---|---|
| pch_b | 9.53 |
| pge | 2.16 |
| sae | 1.93 |
| pg_s_b | 3.03 |
| small tail | 2.67 |
| s_out | 9.61 (s_outb 9.69) |
| qi, qbi, q (a quarter of 5.29, 5.79, 2.56) | 3.41 |
| sum | 32.3 |

This is 12 fF less than the previous row order (44.4 fF on b0cff71) but misses the 15 fF target. s_out now runs 21 um on metal3, from the small pair to the NAND3 inputs, past the node precharge, pass-gate and NAND2 rows; pg_s_b, from 10.5 to 3.0 fF, stays within the NAND2 rows and the pass gates under them. pch_b grew from 2.0 to 9.5 fF, because pch_b reaches the small node precharge 30 um below the bitline precharge on metal3 on the axis, under pg_l_b on metal4 (1.6 fF between them). About 7.5 fF of pch_b is that link and the second crossing (a single crossing carried 2.0 fF), so the precharge at the top costs the most of what is left. A trial that swapped the layers (s_out and s_outb on metal4, l_out, l_outb and the select lines on metal3, not kept) gave 34.0 fF, s_out then coupling 1.4 fF to bl. A trial that moved the small node precharge and pull-ups up between the tails and the small pair (not kept) cut pch_b to 8.4 fF but raised the small tail to 3.3 fF and s_out to 9.9 fF, 31.8 fF in all, and left the small amplifier at 18.6 mV at tt. These trials and the tuning steps of the trims were development states before e8177e3, extracted and simulated with the commands above, and were not committed.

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
