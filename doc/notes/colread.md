# Column read path

Figures in this note are from the schematic (the hand-written netlists, simulated in ngspice with the kit's models) unless they are marked extracted, in which case they come from the drawn colread of layout/colread.tcl, extracted by Magic with capacitance only. A figure that names no run comes from a development run during the design of the block, on the deck its section describes, at tt unless a corner is given. A deck under build/ was a development copy and is not kept, and such figures were not run again in CI.

The column read path (colread) contains the bitline precharge, a small and a large cross-coupled voltage-latch sense amplifier, the select gating and an SR output latch. Both amplifiers sit behind their own PMOS pass gates and are fired by an NMOS tail switch. After calibration a column reads with the small amplifier where it passed both polarities and with the large one elsewhere (Sharma, Catthoor and Dehaene, SRAM Design for Wireless Sensor Networks, sections 6.1, 6.2.5 and 7.2).

## Operation

- While pch_b is low the bitlines and the latch nodes of both amplifiers are precharged to vdd. The amplifier nodes are restored every cycle, whichever amplifier is selected, because they power up unequal. Each node precharges through a PMOS switch gated by the amplifier's own sae, so the selected amplifier's nodes are restored only after its tail is off.
- For a read, pge opens only the selected amplifier's pass gates, so its nodes follow bl and blb. At sae the pass gates close first (one NAND stage in sa_select) and the tail fires one stage later.
- The output latch sees the selected amplifier only while sae is high. Precharged nodes (both high) leave q unchanged, so q holds through writes and idle cycles. q = 1 when the outb side fell.
- The unselected amplifier keeps its pass gates closed and its tail off.

## Sizes

| Block | Device | W/L (um) | Reason |
|---|---|---|---|
| precharge | bitline pull-up, hvt | 0.5/0.15 | restores a written 0 V line in about 3.5 ns at ss_cold, inside the 8 ns from a write to the next read |
| precharge | equalize, hvt | 0.42/0.15 | shares only the residual difference |
| sense_amp_large | input pair | 2 x 1.0/0.5 a side | W x L = 1 um2 for an offset sigma near 8 mV |
| sense_amp_large | latch pull-up | 2 x 0.5/0.3 a side | matched, conducts only after the split |
| sense_amp_large | tail | 2 x 1.0/0.15 | little drop at ss_cold |
| sense_amp_large | pass gate | 0.84/0.15 | passes the bitline swing within the window |
| sense_amp_small | input pair | 2 x 0.5/0.4 a side | offset sigma near 20 mV at about half the large amplifier's switched capacitance |
| sense_amp_small | pull-up, pass gate | 0.42/0.15 | minimum |
| sense_amp_small | tail | 0.84/0.15 | resolve time close to the large amplifier's |
| both | node precharge and its sae switch, hvt | 0.42/0.15 | few femtofarads to restore |
| out_latch | output inverter (hvt PMOS) | 1.0/0.15 and 0.5/0.15 | drives the 10 fF q load |
| sa_select, out_latch | every NAND input on pge or sae, and its stack partner | 0.42/0.15 | global lines across 16 columns; the pass gates still close about 60 ps before the large tail fires at fs_cold |

Note that the kit's nfet_01v8 has a Vt sigma near 60 mV at 0.42/0.15, 23 mV at 0.42/0.3 and 7 mV at 1.0/0.5 (40 devices, tt, one op run in build/colread/vt.sp). Minimum length is therefore never used in an input pair.

## Offset bench

benches/sa_offset.sp drives each bitline from a 15 kOhm source into 45 fF, settles the difference for 4 ns with the pass gates open and then fires sae. The search in benches/sa_offset_search.inc first checks that q follows the sign at +100 mV and -100 mV, then bisects 12 steps over +-100 mV (final step 0.05 mV). A path that fails the sign check, a q that is not within 20% of a rail, a missing q or a threshold within one step of the bracket end prints no offset. tests/test_sa_offset.tcl runs the same search against ideal comparators in tests/cases/.

## Results

Schematic, tt unless noted. Offsets over seeds 1 to 30 by `signoff sim -j 2 build/dev_colread.toml sa_offset --corner tt`, the rest by `signoff sim -j 1 build/dev_colread.toml sa_char --corner CORNER --samples 0`.

| Figure | Large | Small |
|---|---|---|
| offset mean, tt, 30 seeds (mV) | -1.9 | 3.2 |
| offset sigma, tt, 30 seeds (mV) | 6.29 | 19.3 |
| energy per decision, tt (fJ) | 62.5 | 33.6 |
| switched capacitance, tt (fF) | 19.3 | 10.4 |
| resolve from 50 mV, sae to node at 10% of vdd, tt (ps) | 364 | 269 |
| resolve from 50 mV, sae to node at 10% of vdd, ss_cold (ps) | 529 | 390 |
| sae to q, ss_cold (ps) | 963 | 898 |

The energy is taken from a lone amplifier on its own supply over one decision and its node precharge (build/colread/sa_char.sp). These figures were taken before the energy changes below. One sa_offset run takes about 13 s of CPU.

### Offset without mismatch

With the first bench, the large amplifier showed 1.7 mV without mismatch at ss_cold and 0.2 mV elsewhere, and after the read sizing 1.5 mV at tt, 6.7 mV at ss_cold, 3.9 mV at sf_hot and no result at fs_cold (`signoff sim signoff/cupsenseram.toml sa_offset --corner CORNER --samples 0`, schematic). Both causes were in the bench:

- The bench precharged for only 1 ns from its unequal start (l_out at 0 V). The node precharge, two hvt devices in series, had brought l_out only to about 1.23 V when pge opened, against 1.93 V on l_outb at tt. Shared onto the bitlines, this step still left bl about 0.6 mV below blb when sae fired, because the 15 kOhm and 45 fF source settles with a 0.7 ns time constant. The slow-PMOS corners restore more slowly, so they showed more.
- sae was high for 1.9 ns. Near zero input both large-amplifier nodes sit near 0.7 V after the tail fires and split with a time constant near 0.29 ns at fs_cold, so an input below about 1.3 mV had not resolved when sae fell. Both fa and fb were high at that point, so set_b and reset_b were both low, and the SR latch was decided by its own race when they were released together (q = 0.34 of vdd at the end of one such step).

The bench was changed to hold pch_b low for 3 ns and sae high for 6 ns (commit aa54387). With that bench and without mismatch the large amplifier then gives 0.024 mV at tt, ff_hot, fs_cold and sf_hot and 0.073 mV at ss_cold, and the small one -0.12, -0.42, -0.07, -0.12 and 0.02 mV (the bisection's final step is 0.05 mV). With 30 samples at tt the large amplifier's sigma is 5.93 mV and the small one's 19.5 mV (`signoff sim signoff/cupsenseram.toml sa_offset --corner tt`, schematic).

The design itself is not at fault for read-level inputs, because a normal read gives the amplifier more than 100 mV and the nodes split within about 0.5 ns at fs_cold. The precharge was later lengthened to 6 ns for the extracted block (see Layout), and the schematic figures above were not run again with it.

## Energy

The read energy was split by a copy of the column energy deck with one supply for each colread sub-block (build/energy_colread/energy.sp, run by `signoff sim build/dev_colread_energy.toml energy --corner tt --out build/energy_colread/out_NAME`). A read is the 8 ns window after the clock edge, with q toggling. Figures are at tt in fJ.

| Sub-block | Small, before | Small, after | Large, before | Large, after |
|---|---|---|---|---|
| precharge | 65 | 65 | 72 | 72 |
| sense amplifier | 120 | 25 | 159 | 46 |
| sa_select | 29 | 33 | 52 | 55 |
| out_latch | 49 | 46 | 44 | 41 |
| colread | 263 | 170 | 327 | 214 |

We found two large losses:

- pch_b falls about 600 ps before sae at tt, so the node precharge and the equalize fought the tail that still held the low node. This crowbar was about 90 fJ in the small amplifier and 110 fJ in the large one. A PMOS switch gated by sae now sits in series with each node precharge device, and the equalize is removed.
- The bitline swing reaches about 730 mV before the wordline closes, about 260 ps after sae, although it is only about 260 mV when sae rises. The precharge restores exactly this swing, so its 65 fJ can only be lowered by closing the wordline earlier, which is outside colread.

The output inverter was reduced from 1.68/0.84 to 1.0/0.5, which saves 2 to 4 fJ a toggle. sae to q is now 411 ps (q falling) and 461 ps (q rising) at tt in the energy deck.

The remaining colread energy is mostly switched gate capacitance: the amplifier node that falls (about 10 fF small, 17 fF large), the sae_s or sae_l line with its tail, and the decision path fa or fb, reset_b or set_b and qbi in the output latch.

Checks after the change: large amplifier offset sigma 5.90 mV and small 19.4 mV over 30 samples at tt, tests/test_sa_offset.tcl passes, and the column bench at ff_hot gives read_failures 0. The column bench at ss_cold stops with "sae never rose in the read at 10.00 ns" with the original colread blocks too, and with the committed timing_ctrl and column slice. The write cycle before that read does not end within the 8 ns period, so the read at ss_cold still has to be checked once that is fixed.

## Layout

layout/colread.tcl draws colread in Magic from the kit's device generators (nfet_01v8, pfet_01v8 and pfet_01v8_hvt, one finger, no guard ring, gate contact on top), and `make layout` writes build/layout/colread.mag with one cell for each device size. The script holds its own device list with the schematic's instance names and nets, and LVS checks it against spice/.

Placement and routing follow one pattern:

- Every device sits in one column, stacked from top to bottom, with its left diffusion edge on one line. PMOS and NMOS devices alternate in groups, each group with its own tap strip and metal1 rail on the left (ntap and vdd inside the group's nwell, ptap and vss outside). Two metal2 rails over the taps join the vdd and vss segments.
- Every device has three metal1 stubs at separate heights: the source below the diffusion, the drain at mid diffusion and the gate at its contact. Power goes left to the rail, and every signal goes right to its own vertical metal2 track. Tracks are shared along the column by the left-edge method.
- The two input pairs are common-centroid along the column (dummy, L1, R1, R2, L2, dummy), with the dummies' gate, source and drain on vss. The large amplifier's latch pull-ups are placed L1, R1, R2, L2 too, and every left-right pair of precharge, pass gates and output-latch gates is placed as mirrored neighbours.
- The bitlines and the amplifier outputs have a group of tracks of their own at the right: vss shield, s_out, l_out, bl, blb, l_outb, s_outb, vss shield. Every stub of these six nets runs to the far track of the group, so both sides of a pair carry the same metal1 and cross the same tracks.
- The bitline devices (precharge, equalize and both pairs of pass gates) sit together at the top, with the two amplifiers' PMOS below them, so the bitline tracks are short.
- The NAND that drives pg_l_b sits beside the large amplifier, and the output latch's input gates (fa and fb) sit between the two amplifiers, to keep those nets short.

Every port and every net that a bench probes or sets (sae_l, sae_s, l_out, l_outb, s_out, s_outb, qi) is labelled on metal2 in the top cell. The SR latch node qi is a port of out_latch for this reason, so that the same name exists in the schematic and in the flat extracted netlist.

| Figure | Value |
|---|---|
| width (column pitch) | 8.21 um of metal |
| height | 172.0 um |
| area (signoff figure colread.area_um2) | 1456.2 um2 |
| devices | 94, and 4 dummies |
| metal2 tracks | 10 shared, 6 in the bitline and output group, 2 shields |
| wiring capacitance (colread.wiring_fF) | 318.9 fF |

The figures are from `signoff run -j 3 signoff/colread.toml` in the working tree on the placement above (SIGNOFF PASS, large_sa_offset 6.21 mV, development run before the CI run that the README names). The pitch is 8.21 um, far wider than the 2.5 um that the global-line wire estimates assumed. The single column of devices leaves the width to the tracks (0.34 um pitch), and the placement needs 18 of them. We did not reach the 5 um aim.

The layout is a first cut, and it is not fit for the macro yet. Its nets are tens of micrometres long, so the amplifier nodes carry 19 to 30 fF, fa and fb about 20 fF and sae_l about 29 fF of wiring, and the whole-macro read energy at tt rises from 5.00 pJ on the schematic to 11.69 pJ with this colread extracted (doc/notes/read_energy.md). The next layout places the devices in two dimensions, each amplifier as a compact block with its pass gates, so that a net is a few micrometres long.

On the first placement (bitline devices spread over the column), DRC, LVS, extraction and the offset row were run by `signoff run signoff/colread.toml -j 2` (SIGNOFF PASS, all five items). KLayout's deck and Magic's full rules report no violation, LVS matches 94 devices and 10 ports, and the planted fault tests/faults/centroid_gate.patch (gate of xsal/XNL1 tied to l_out) is caught by LVS.

### Inside the array

With the drawn colread extracted in place of its schematic in every column of the macro and the column slice, a clean-clone CI run of commit e9c6f1b (`bash .ci/run`, `signoff run signoff/cupsenseram.toml`) gave:

| Row | Figure with the drawn colread | Limit |
|---|---|---|
| read_energy | 11.69 pJ at tt | at most 6 pJ |
| supply_current | 53.66 uA at tt | at most 40 uA |
| function_corners | 0 at tt, fs_cold and sf_hot, 7 at ss_cold, 14 at ff_hot | 0 |
| read_after_calibration | 0 at tt, ff_hot and fs_cold, 9 in every sample at ss_cold, 9 or 10 at sf_hot | 0 |
| access_time | 5.18 ns at ss_cold (2.34 to 5.18) | at most 12 ns |
| large_sa_offset | 6.21 mV, sigma of 30 samples at tt | at most 12 mV |
| column_tap2_swing | 127 mV at tt (127 to 178 over 30 samples) | at least 120 mV |
| tap2_swing | 150.7 mV at fs_cold | at least 120 mV |

The macro therefore keeps the colread schematic in signoff/cupsenseram.toml, and the drawn colread is signed off alone in signoff/colread.toml. Moving the macro onto it is on the pending list. Note that the schematic colread now carries no estimated wire loads of its own, because capacitors in the schematic would fail LVS against the layout, so the macro's schematic figures leave out the colread's local wiring. The layout also sets the column pitch at 8.21 um against the 2.5 um that the global-line estimates in scripts/gen_core.tcl assume, which the next layout must resolve with the bitcell's own pitch.

### Offset on the extracted block

The table below was measured on the first placement. On the current placement the row large_sa_offset gives 6.21 mV (the run above); its offsets without mismatch were not run again outside CI.

| Figure, extracted | Large | Small |
|---|---|---|
| offset sigma, tt, 30 samples (mV) | 8.42 | 16.7 |
| offset mean, tt, 30 samples (mV) | 3.0 | 10.1 |
| offset without mismatch, tt (mV) | 3.30 | 10.9 |
| offset without mismatch, ff_hot (mV) | 3.00 | 12.1 |
| offset without mismatch, fs_cold (mV) | 2.76 | 9.45 |
| offset without mismatch, sf_hot (mV) | 6.47 | 9.79 |
| offset without mismatch, ss_cold (mV) | no result, near 9.9 | no result |

The sigma and mean are from the `signoff run` above (the row large_sa_offset, 8.42 mV against 12 mV); the mean and the small amplifier's figures are taken from the same 30 run logs. The figures without mismatch are from `signoff sim signoff/colread.toml sa_offset --corner CORNER --samples 0`. On the schematic the same bench gives a sigma of 5.93 mV for the large amplifier.

The remaining offset without mismatch is systematic. The extracted netlist still shows 0.16 fF more from the large tail to l_out than to l_outb, and about 0.4 fF more from l_out to vss, so l_out falls first when the tail fires. At ss_cold neither amplifier gives a result. For the large amplifier the bisection reached 9.9 mV, where the last step left q at 0.78 of vdd, so the decision near threshold had not resolved within the 6 ns of sae. The small amplifier's search at ss_cold was not traced.

## Design failures

- Small amplifier offset sigma was near 60 mV, and 6 of 30 samples fell outside the +-100 mV bracket. The input pair was at L = 0.15, where the kit's Vt sigma is near 60 mV a device. Longer input devices were used.
- Widening the small amplifier's pull-ups to 0.84/0.3 did not lower its offset (31.9 mV to 33.2 mV), so they were returned to minimum size.
- Small amplifier input pair at 2 x 0.42/0.3 a side still gave a sigma of 31.9 mV. 2 x 0.5/0.4 gives 19.3 mV.
- `.ic` with a `{vdd}` value failed to parse in the bench. Only the low node of each latch is set now.
- A single sae switch shared by both node precharge devices joined the two latch nodes through its source node while pch_b was low and sae high, so the crowbar stayed (44 fJ instead of 26 fJ). Each side now has its own switch.
- Closing the pass gates on sae as well as pge (a NAND3 in sa_select) saved only 8 fJ of bitline restore and cost 12 fJ more in sa_select, because the cell keeps discharging the bitline until the wordline closes. It was returned to the NAND2.
- The pg_l_b NAND in the first layout sat with the rest of sa_select, 100 um from the large amplifier. Its 0.42 um pull-up then closed the pass gates after the tail fired, and the extracted large amplifier gave no decision at +-100 mV. The NAND was moved beside the amplifier.
- With the amplifier outputs packed among the other tracks, pge coupled 6.7 fF onto l_outb and nothing onto l_out, and l_out and l_outb coupled 16 fF to each other over 120 um. The extracted offset without mismatch was 49 mV. The output-latch inputs were moved between the amplifiers to shorten these nets, and the outputs were given shielded tracks of their own.
- blb then sat next to pg_l_b (2.3 fF) while bl sat next to pch_b, so the bitlines joined the outputs' group in mirrored order.
- Stubs to l_outb crossed three more tracks than stubs to l_out, which gave l_outb about 0.35 fF more to vss and an offset of 18.7 mV without mismatch. Every stub of the group now runs to the far track (3.3 mV).
- The extracted amplifier nodes carry more capacitance, so a 3 ns precharge in the bench still left l_out 0.3 V low and the bitlines 9 mV apart at sae. The bench now precharges for 6 ns.
- Metal1 ringed the channel of each dummy (source and drain tied above and below), and KLayout flagged the enclosed hole as under the minimum area (m1.7). The ties are one solid block.
- The vss shield's via on the left rail had no extra metal1 enclosure (via.5a). The metal1 is widened there.
- The first placement ran the bitline tracks from the precharge at the top to the small amplifier's pass gates a third of the way down, which put 21 fF of wiring on each bitline. The tap2 swing at fs_cold fell to 111 mV against the 120 mV row (`signoff sim signoff/cupsenseram.toml taps --corner fs_cold`). The bitline devices now sit together (7 fF a bitline), and the same run gives 150.5 mV.
- Sharing one track between l_out and s_out (and between l_outb and s_outb) shorted them once their spans overlapped after the reorder, which LVS reported. Each of the four nets now has its own track.
- A trial that placed each amplifier's NMOS and PMOS on either side of the bitline devices shortened the amplifier nodes (s_out 30 to 19 fF) but lengthened pge (9 to 22 fF) and the output-latch nets and widened the block to 9.9 um, so it was not kept.
- Standard-Vt 0.84 um node precharge devices, tried against the slow restore of the drawn nodes, raised the read energy to 12.3 pJ and gave 7 selection errors in the macro at tt, so they were returned to 0.42 um hvt.
