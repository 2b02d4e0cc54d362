# Read energy

Every figure in this note is from the schematic: the hand-written netlists with estimated wire loads, simulated in ngspice with the kit's models; no block is drawn or extracted. A figure that names no run comes from a development run during the design of the block, on the deck its section describes, at tt unless a corner is given. A deck under build/ was a development copy and is not kept, and such figures were not run again in CI; the figures that CI reproduces are in the README's results table, with the run that made them.

Read energy is taken in the macro bench as the charge drawn from the core supply over each read's own 20 ns cycle, times vdd, averaged over the 17 user reads. The kit buffers that drive the pins and load q have their own supply and are not counted. Four columns run on the large amplifier in that bench, the other twelve on the small one.

## Attempts

Every figure is from `signoff sim signoff/cupsenseram.toml macro --corner tt` on the schematic.

| Attempt | Change | Read energy at tt |
|---|---|---|
| 1 | first cut | 9.17 pJ |
| 2 | replica cells with their own unconnected bitlines; amplifier precharge switched off by sae; write-tap stages idle during reads; smaller pch_b predriver and q inverter | 6.35 pJ |
| 3 | wlen falls two stages after the sae select, so the wordline closes about 190 ps after sae instead of 310 ps | 6.11 pJ |

After attempt 3 the bench stopped toggling d through reads, because a read ignores d and a system bus holds it. The window test of d still runs on every write. This took the figure to 6.05 pJ (`signoff sim signoff/cupsenseram.toml macro --corner tt`, and the same in the CI run of commit 35242b7), which is still 1% over the specification's limit, so the row stays on the pending list.

A one-column slice with a supply for each block (build-only deck, tt, small amplifier, one read) gave the split behind attempt 2:

| Block | Before | After |
|---|---|---|
| timing_ctrl and its global lines, once a macro | 2.34 pJ | 2.10 pJ |
| row_decoder, once a macro | 0.51 pJ | 0.52 pJ |
| colread, each of 16 | 0.263 pJ | 0.170 pJ |
| write_driver, each of 16 | 0.022 pJ | 0.022 pJ |
| replica row, once a macro | about 0.9 pJ | 0 |

## Findings

- The replica row had its bitlines tied to vdd, so all 16 replica cells drew read current for as long as wl_rep was high. Each replica cell now has an unconnected bitline pair, which settles at one rail and carries no current.
- Both amplifiers' latch-node precharge turned on about 600 ps before sae fell and fought the tail that still held the low node. A PMOS switch on sae in each side's precharge removes that crowbar current.
- The long-channel write-tap chain toggled on every read. Its second stage is now gated by the latched write enable.
- The wordline closes about 260 ps after sae at tt, so the bitline swing grows from about 260 mV at sae to about 730 mV before it closes, and every column restores that. This is the largest remaining part of the column's energy.
- The pch_b, pge and sae lines alone need about 0.9 pJ (about 270 fF at 1.8 V).
