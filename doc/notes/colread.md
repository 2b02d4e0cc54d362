# Column read path

The column read path (colread) contains the bitline precharge, a small and a large cross-coupled voltage-latch sense amplifier, the select gating and an SR output latch. Both amplifiers sit behind their own PMOS pass gates and are fired by an NMOS tail switch. After calibration a column reads with the small amplifier where it passed both polarities and with the large one elsewhere (Sharma, Catthoor and Dehaene, SRAM Design for Wireless Sensor Networks, sections 6.1, 6.2.5 and 7.2).

## Operation

- While pch_b is low the bitlines and the latch nodes of both amplifiers are precharged to vdd. The amplifier nodes are restored every cycle, whichever amplifier is selected, because they power up unequal.
- For a read, pge opens only the selected amplifier's pass gates, so its nodes follow bl and blb. At sae the pass gates close first (one NAND stage in sa_select) and the tail fires one stage later.
- The output latch sees the selected amplifier only while sae is high. Precharged nodes (both high) leave q unchanged, so q holds through writes and idle cycles. q = 1 when the outb side fell.
- The unselected amplifier keeps its pass gates closed and its tail off.

## Sizes

| Block | Device | W/L (um) | Reason |
|---|---|---|---|
| precharge | bitline pull-up, hvt | 1.0/0.15 | restores a written 0 V line to 98% of vdd in 1.5 ns at ss_cold |
| precharge | equalize, hvt | 0.42/0.15 | shares only the residual difference |
| sense_amp_large | input pair | 2 x 1.0/0.5 a side | W x L = 1 um2 for an offset sigma near 8 mV |
| sense_amp_large | latch pull-up | 2 x 0.5/0.3 a side | matched, conducts only after the split |
| sense_amp_large | tail | 2 x 1.0/0.15 | little drop at ss_cold |
| sense_amp_large | pass gate | 0.84/0.15 | passes the bitline swing within the window |
| sense_amp_small | input pair | 2 x 0.5/0.4 a side | offset sigma near 20 mV at about half the large amplifier's switched capacitance |
| sense_amp_small | pull-up, pass gate | 0.42/0.15 | minimum |
| sense_amp_small | tail | 0.84/0.15 | resolve time close to the large amplifier's |
| both | node precharge and equalize, hvt | 0.42/0.15 | few femtofarads to restore |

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

The energy is taken from a lone amplifier on its own supply over one decision and its node precharge (build/colread/sa_char.sp). One whole colread read costs 217 fJ with the large amplifier and 174 fJ with the small one at tt, including the output latch toggling q into 10 fF. One sa_offset run takes about 13 s of CPU.

Without mismatch the bench returns offsets within 0.2 mV of zero at every corner except ss_cold, where the large amplifier shows 1.7 mV. The cause is not yet known (it is not the unequal start of the amplifier nodes).

## Design failures

- Small amplifier offset sigma was near 60 mV, and 6 of 30 samples fell outside the +-100 mV bracket. The input pair was at L = 0.15, where the kit's Vt sigma is near 60 mV a device. Longer input devices were used.
- Widening the small amplifier's pull-ups to 0.84/0.3 did not lower its offset (31.9 mV to 33.2 mV), so they were returned to minimum size.
- Small amplifier input pair at 2 x 0.42/0.3 a side still gave a sigma of 31.9 mV. 2 x 0.5/0.4 gives 19.3 mV.
- `.ic` with a `{vdd}` value failed to parse in the bench. Only the low node of each latch is set now.
