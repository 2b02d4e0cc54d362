# Column read path

Every figure in this note is from the schematic: the hand-written netlists with estimated wire loads, simulated in ngspice with the kit's models; no block is drawn or extracted. A figure that names no run comes from a development run during the design of the block, on the deck its section describes, at tt unless a corner is given. A deck under build/ was a development copy and is not kept, and such figures were not run again in CI; the figures that CI reproduces are in the README's results table, with the run that made them.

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

The bench now holds pch_b low for 3 ns and sae high for 6 ns. Without mismatch the large amplifier then gives 0.024 mV at tt, ff_hot, fs_cold and sf_hot and 0.073 mV at ss_cold, and the small one -0.12, -0.42, -0.07, -0.12 and 0.02 mV (the bisection's final step is 0.05 mV). With 30 samples at tt the large amplifier's sigma is 5.93 mV and the small one's 19.5 mV (`signoff sim signoff/cupsenseram.toml sa_offset --corner tt`, schematic).

The design itself is not at fault for read-level inputs, because a normal read gives the amplifier more than 100 mV and the nodes split within about 0.5 ns at fs_cold. Note that the node precharge needs about 2 ns at ss_cold to restore a node from 0 V, which the cycle gives after every read.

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

## Design failures

- Small amplifier offset sigma was near 60 mV, and 6 of 30 samples fell outside the +-100 mV bracket. The input pair was at L = 0.15, where the kit's Vt sigma is near 60 mV a device. Longer input devices were used.
- Widening the small amplifier's pull-ups to 0.84/0.3 did not lower its offset (31.9 mV to 33.2 mV), so they were returned to minimum size.
- Small amplifier input pair at 2 x 0.42/0.3 a side still gave a sigma of 31.9 mV. 2 x 0.5/0.4 gives 19.3 mV.
- `.ic` with a `{vdd}` value failed to parse in the bench. Only the low node of each latch is set now.
- A single sae switch shared by both node precharge devices joined the two latch nodes through its source node while pch_b was low and sae high, so the crowbar stayed (44 fJ instead of 26 fJ). Each side now has its own switch.
- Closing the pass gates on sae as well as pge (a NAND3 in sa_select) saved only 8 fJ of bitline restore and cost 12 fJ more in sa_select, because the cell keeps discharging the bitline until the wordline closes. It was returned to the NAND2.
