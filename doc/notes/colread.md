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
| both | node precharge and its sae switch, standard Vt | 0.84/0.15 | restores a drawn node from 0 V within the 2.7 ns between sae falling and the next pge at ss_cold; on in standby, so no leakage cost |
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

The devices sit in nine rows, each of one kind, with the small amplifier's devices on the left, the large amplifier's on the right and the shared devices between them:

| Row | Kind | Devices |
|---|---|---|
| 1 | NMOS | sa_select: pass-gate and tail-enable NANDs, sae_s and sae_l inverters, select NOR and inverter |
| 2 | PMOS | the same gates' PMOS |
| 3 | PMOS | node precharge of both amplifiers, with the bitline precharge and equalize between them |
| 4 | PMOS | pass gates and latch pull-ups of both amplifiers |
| 5 | NMOS | both input pairs, each common-centroid (dummy, L1, R1, R2, L2, dummy) |
| 6 | NMOS | the three tail devices and the output latch's input gates |
| 7 | PMOS | the output latch's input gates |
| 8 | PMOS | set and reset NANDs, SR latch and q inverter |
| 9 | NMOS | the same gates' NMOS |

Routing follows one pattern, so the script routes every net itself:

- Every diffusion in a row starts on one baseline. A device's two contacts drop on metal1 into the channel below its row, and its gate rises into the channel above it.
- A channel holds horizontal metal2 tracks at 0.42 um pitch, packed by the left-edge method. A contact from the row above that lands within one pad of a gate from the row below must take the higher track. Each row is shifted right by up to 2 um, to the first place where no two nets are ordered both ways.
- A net that reaches more than one channel joins its tracks by vertical segments on metal3, or on metal4 through a via stack where a segment passes two channels or more or no metal3 slot is free. The slots are 0.64 um apart. Two nets can share a slot when one ends in the channel where the other starts, two tracks apart.
- vdd and vss are routed like the other nets. Every row has a tap at each end, so that every diffusion lies within the latch-up distance.
- Contacts of one net that land within a pad of each other share one via, and the metal2 between neighbouring pads of a track is filled to pad height to avoid notches.

The script stops when the block is wider than the column pitch in scripts/column_pitch.tcl (19.6 um, the width with a gutter for the spacing between neighbouring columns), because the array, the global lines and the wordlines are estimated at that pitch.

Every port and every net that a bench probes or sets (sae_l, sae_s, l_out, l_outb, s_out, s_outb, qi) is labelled on metal2 in the top cell. The SR latch node qi is a port of out_latch for this reason, so that the same name exists in the schematic and in the flat extracted netlist.

| Figure | First layout (one device column) | Current layout |
|---|---|---|
| width | 8.21 um | 18.85 um (19.6 um column pitch) |
| height | 172.0 um | 50.4 um |
| area (signoff figure colread.area_um2) | 1456.2 um2 | 949.4 um2 |
| devices | 94, and 4 dummies | 94, and 4 dummies |
| wiring capacitance (colread.wiring_fF) | 318.9 fF | 199.5 fF |
| large_sa_offset, extracted, 30 samples at tt | 6.21 mV | 7.04 mV |

The current figures are from `signoff run -j 3 signoff/colread.toml` in the working tree (SIGNOFF PASS: DRC clean in KLayout and Magic, LVS match, the planted centroid fault caught by LVS), a development run before the CI run that the README names.

### Switched wiring

What the layout costs in read energy is the wiring of the nets that switch in every read. We sum the extracted capacitance of each such net (its coupling included) with the share of reads in which it toggles: pch_b, pge, sae, pg_s_b, sae_s, sae_s_b and the small tail in every read, one of each complementary pair (s_out or s_outb, fa or fb, set_b or reset_b, pa1 or pb1) and a quarter of qi, qbi and q, for a column on the small amplifier. At 16 columns and 1.8 V each femtofarad of it costs about 52 fJ a read. Added to the 5.0 pJ of the schematic, that rule gives the macro runs of attempts 10 to 12 in doc/notes/read_energy.md (2.5 um pitch estimates) to within 2%. The sum was taken from `signoff extract signoff/colread.toml colread` for each trial placement:

| Placement | Switched wiring a column |
|---|---|
| first layout, one device column 172 um tall | 130 fF |
| 13 rows, amplifiers one above the other, 12.8 um wide | 129 fF |
| 9 rows, amplifiers side by side (kept) | 85 fF |
| the same rows in four other orders | 88 to 93 fF |
| set and reset gated by sae_s and sae_l instead of sae (OAI21, not kept) | 85 fF |

The largest shares in the kept placement are sae (17 fF, it reaches the select rows at the top and the set and reset NANDs at the bottom), s_out and s_outb (11 fF each), fa and fb (9 fF each), pge and sae_s (8 fF each) and qbi (8 fF). The OAI21 trial cut sae to 6 fF but moved the same length onto sae_s (19 fF), so it was returned to the NANDs.

### Inside the array

With the drawn colread in every column of the macro and the column slice, the array's column pitch is 19.6 um (scripts/column_pitch.tcl), so every wordline carries 16 column pitches of wire (about 50 fF) and every global line 334 um. The wordline drivers, the sae, pge, pch_b, wde, wclk and cal_l drivers and the column slice's line estimates were sized again for these loads (doc/notes/timing.md). Development runs with `signoff sim signoff/cupsenseram.toml BENCH --corner CORNER --samples 0`:

| Bench | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|
| column, read_failures | 0 | 0 | 0 | 0 | 0 |
| column, smallest tap2 swing (mV) | 200.0 | 226.2 | 215.5 | 166.6 | 206.2 |
| taps, tap_ratio | 0.202 | 0.282 | 0.128 | 0.125 | 0.225 |
| taps, tap2_swing (mV) | 182.3 | 181.9 | 197.5 | 146.8 | 186.5 |
| macro, errors | 0 | 16 (see below) | | | |
| macro, read_energy (pJ) | 11.07 | 8.85 | | | |

The ss_cold macro errors were two words that read 0000 because their writes had stored the complement of d in some columns: the core still carried a clk line across the columns from before the write clock gate, which slowed the clk pin past the inputs' hold. That line is now 10 fF and the write driver's data delay longer (doc/notes/timing.md, Hold at the pins and Failures met). The figures that CI reproduces are in the README.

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
- Standard-Vt 0.84 um node precharge devices, tried against the slow restore of the drawn nodes of the first layout, raised the read energy to 12.3 pJ and gave 7 selection errors in the macro at tt, so they were returned to 0.42 um hvt at the time.
- The first layout stacked every device in one column 172 um tall. Its nets ran tens of micrometres, and inside the macro it gave 11.69 pJ a read and read failures at ss_cold and sf_hot (CI run of commit e9c6f1b). The devices now sit in nine rows with the two amplifiers side by side, which cut the switched wiring from 130 to 85 fF a column.
- With the compact layout and the 0.42 um hvt node precharge, the low node of the small amplifier had reached only 1.35 V when pge opened the next read at ss_cold (the restore starts when sae_s falls, 2.7 ns before the next pge in the column bench's 8 ns cycle). Sharing that node with the bitline pulled the high bitline to 1.54 V, and the column gave one read failure and a smallest tap2 swing of 91 mV (`signoff sim signoff/cupsenseram.toml column --corner ss_cold --samples 0`, development run). With 0.84 um standard-Vt node precharge the same run gives no failure and 184 mV.
- After the drivers were sized for the 19.6 um pitch, a pge pull-up of 4 um left pge at 0.93 V when sae closed the pass gates in the calibration read at ff_hot, so the small amplifier saw almost no input, read the checkerboard wrong and was dropped without mismatch. The pge inverter's PMOS is 12 um.
