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

Extracted, without mismatch, commit b0cff71, `signoff sim build/dev.toml sa_offset --corner CORNER --samples 0` (mV, final bisection step 0.05 mV):

| Corner | Large | Small |
|---|---|---|
| tt | 0.02 | -1.10 |
| ss_cold | 0.51 | -1.00 |
| ff_hot | -0.17 | -1.73 |
| fs_cold | 0.22 | -0.42 |
| sf_hot | 0.22 | -1.49 |

Extracted, 30 samples at tt, commit b0cff71, `signoff sim -j 3 build/dev.toml sa_offset --corner tt`: large sigma 5.93 mV (-12.5 to 13.9 mV), small sigma 21.4 mV (-59.2 to 35.6 mV). With the committed deck (sae as pge falls) the offsets without mismatch at tt were 1.05 and -2.37 mV on 145e523 (`signoff sim signoff/colread.toml sa_offset --corner tt --samples 0`), and the locked row's sigma is in the run named under Layout.

Schematic, without mismatch, tt, `signoff sim build/dev.toml sa_offset --corner tt --samples 0 --schematic`: 34.6 mV (large) and 47.9 mV (small) on 3d6b641, -0.27 and -0.76 mV once the NAND3 inputs were reordered (commit 21c535e).

Planted faults: tests/faults/centroid_gate.patch fails lvs of signoff/colread.toml (faults check of the run named under Layout). With tests/faults/large_outputs_swapped.patch applied on b0cff71, `signoff sim build/dev.toml sa_offset --corner tt --samples 0` prints no result for the large amplifier (its sign check fails) and -1.10 mV for the small one; drc and lvs pass with it.

q at the smallest input: in a copy of the tt run's deck that prints q after every step (build/qcheck/run.sp, extracted, b0cff71), the last bisection step, 0.05 mV for the large amplifier and -1.12 mV for the small one, ends with q at 1.799 V and at 2 uV: q reaches a rail within one 0.05 mV step of the threshold, and so does every earlier step, on either rail.

## Layout

layout/colread.tcl places every device, one kit generator cell (nfet_01v8, pfet_01v8, pfet_01v8_hvt, one finger, no guard ring) at an x written in the script, in 17 rows. Between the rows lie channels of horizontal metal2 tracks 0.42 um apart, each track a list of the nets that share its height; a device's gate faces one channel and its strips the other, and each terminal drops on metal1 to the nearest track of its net. Vertical links are written as {layer net x first last}: the amplifier nodes on metal3 at the cell's edges (l_out 0.34, s_out 0.98 and mirrored), bl and blb on metal4 through the cell (2.26, 3.54), pg_s_b on metal3 and pg_l_b on metal4 both on the axis (2.9), the tails on metal1 on the axis. The script checks metal1 and metal2 spacing between nets and stops on a clash, and stops when the cell is wider than scripts/column_pitch.tcl.

Top to bottom: bitline precharge; node precharge; pass gates; latch pull-ups; the large pair as a cross-quad (dummy A B dummy over dummy B A dummy); both tails; the small pair as a cross-quad; NOR and inverter; NAND2 (N, then P); the NAND3 inputs on the amplifier nodes (P, then N); the rest of the latch and the q inverter. Every row that holds an amplifier device, except the tail row (large tail left, small tail right), is mirror-symmetric about x = 2.9 with out and outb exchanged, and out and outb tracks of a crossing have a static track on each side. pch_b, sae and cal_l cross once, pge twice (the two NAND2 rows) joined by metal1 at both edges; vdd and vss cross at every row that uses them and are joined by the level above (joined in signoff/colread.toml). sel and q are per-column pins.

| Figure | Value |
|---|---|
| width, pitch | 5.80 um, and scripts/column_pitch.tcl 5.8 um (no gutter: wells and globals abut) |
| height | 62.07 um |
| area (colread.area_um2) | 364.35 um2 |
| devices | 55, and 8 dummies |
| wiring capacitance (colread.wiring_fF) | 133.2 fF |
| DRC, Magic full rules and KLayout | 0 errors |
| LVS | match |

From `signoff run -j 3 signoff/colread.toml` on b0cff71 (lvs, pex, drc, spec and faults pass, spec.large_sa_offset 5.64 mV with the committed deck; lock fails on signoff/cupsenseram.limits.toml, which this branch does not change).

A trim in the script, a metal2 stub that carries l_out's short track in the channel under the latch pull-ups on to x = 2.8 um between static tracks, evens the large amplifier: without it the shielded crossings still left l_outb about 0.2 fF heavier, l_out coupled 0.13 fF more to the large tail than l_outb (the large tail device sits under l_out's gate stub, the small one under l_outb's), and the extracted offset was 6.1 mV at tt. The trim first sat in the channel under the node precharge, where it coupled l_out 0.04 fF more to pg_l_b. In the final extraction each pair of nodes couples to pch_b, pge, sae, pg_s_b, pg_l_b, qi and qbi equally within 0.04 fF.

The array, the wordlines and the global lines are generated at the 5.8 um pitch (spice/sram_array.spice and spice/cupsenseram_core.spice typed out again on 4882756). The macro figures and the driver sizes in doc/notes/timing.md were taken at 19.6 um with the previous drawn colread and were not run again.

### Switched wiring

The sum of the extracted capacitance (coupling included) of each net that switches in a read, for a column on the small amplifier: pch_b, pge, sae, pg_s_b and the small tail in every read, s_out or s_outb, and a quarter of qi, qbi and q. From `signoff extract signoff/colread.toml colread` on b0cff71:

| Net | fF |
|---|---|
| pch_b | 2.03 |
| pge | 5.33 |
| sae | 2.04 |
| pg_s_b | 10.46 |
| small tail | 2.70 |
| s_out | 18.34 |
| qi, qbi, q (a quarter of 5.43, 5.91, 2.54) | 3.47 |
| sum | 44.4 |

This misses the 15 fF a column asked for. s_out and pg_s_b run from the pass gates at the top to the output latch and the select rows at the bottom, about 45 um on metal3, past the amplifier and select rows that the row order puts between them; s_out couples 5.7 fF to l_out beside it, 3.6 fF to vss and 2.4 fF to sel_s_b, and pg_s_b 1.5 fF to pg_l_b above it. Moving s_out and s_outb to metal4 (a trial, not kept) left s_out at 16.2 fF, now with 3.4 fF to bl. Moving l_out, l_outb, sel_s and sel_s_b to metal4 instead (a trial, not kept) gave 16.3 fF and metal3 spacing errors. At about 0.4 fF a micrometre for s_out and 0.23 for pg_s_b, 15 fF in all would need these two lines under about 20 um; with twelve rows of the required order between the pass gates and the latch that is not reached at this pitch.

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
