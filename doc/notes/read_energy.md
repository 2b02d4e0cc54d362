# Read energy

Figures in this note are from the schematic (the hand-written netlists with estimated wire loads, simulated in ngspice with the kit's models) unless a row says extracted, which means the drawn colread extracted by signoff with capacitance only and every other block on the schematic. A figure that names no run comes from a development run during the design of the block, on the deck its section describes, at tt unless a corner is given. A deck under build/ was a development copy and is not kept, and such figures were not run again in CI; the figures that CI reproduces are in the README's results table, with the run that made them.

Read energy is taken in the macro bench as the charge drawn from the core supply over each read's own cycle (20 ns up to attempt 5, 10 ns since the macro bench runs at 100 MHz), times vdd, averaged over the 17 user reads. The kit buffers that drive the pins and load q have their own supply and are not counted. Four columns run on the large amplifier in that bench, the other twelve on the small one.

## Attempts

Every figure is from `signoff sim signoff/cupsenseram.toml macro --corner tt`, on the schematic up to attempt 5 and with the extracted colread from attempt 6 on.

| Attempt | Change | Read energy at tt |
|---|---|---|
| 1 | first cut | 9.17 pJ |
| 2 | replica cells with their own unconnected bitlines; amplifier precharge switched off by sae; write-tap stages idle during reads; smaller pch_b predriver and q inverter | 6.35 pJ |
| 3 | wlen falls two stages after the sae select, so the wordline closes about 190 ps after sae instead of 310 ps | 6.11 pJ |
| 4 | write-only clock for the 16 write-driver flops; data wordlines closed by a latch that wl_rep sets in a read | 5.552 pJ, with 71 data errors (see timing.md) |
| 5 | attempt 4 with pch_b and pge drivers sized for the lighter colread lines and the tap1 trim at 0.5 um | 5.475 pJ |
| 6 | attempt 5 with the lighter colread (0.5 um bitline pull-ups, minimum pge and sae inputs) on the schematic, `--schematic`, 10 ns bench clock | 5.003 pJ |
| 7 | attempt 6 with the first drawn colread extracted inside the macro | 11.67 pJ |
| 8 | attempt 7 with the bitline devices of the layout placed together (bitline wiring from 21 to 7 fF a line) | 11.69 pJ, errors 0, access 3.16 ns |
| 9 | attempt 8 with 0.84 um standard-Vt node precharge in both amplifiers, to restore the drawn nodes faster | 12.3 pJ with 7 selection errors; reverted |
| 10 | second layout, 13 rows with the amplifiers one above the other (12.8 um wide), 2.5 um pitch estimates | 11.79 pJ, errors 91 |
| 11 | third layout, 9 rows with the amplifiers side by side, 2.5 um pitch estimates | 9.60 pJ, errors 0 |
| 12 | attempt 11 in its kept row order with 0.84 um standard-Vt node precharge | 9.57 pJ, errors 3 |
| 13 | attempt 12 at the 19.6 um column pitch that the drawn colread sets, with the wordline and global-line drivers sized for it | 11.07 pJ, errors 0 |
| 14 | attempt 13 with the clk line from its pin beside the timing block only and the longer write-driver data delay (doc/notes/timing.md, Hold at the pins), clean-clone CI run of commit 3244923 | 11.11 pJ, errors 0 at all five corners |

After attempt 3 the bench stopped toggling d through reads, because a read ignores d and a system bus holds it. The window test of d still runs on every write. This took the figure to 6.05 pJ (`signoff sim signoff/cupsenseram.toml macro --corner tt`, and the same in the CI run of commit 35242b7), which is still 1% over the specification's limit. Attempt 5 meets the limit at 5.475 pJ with errors = 0, access_ns = 1.821 and fire_errors = 0 at tt, but not the 4.8 pJ design target, which keeps room for the extracted colread.

## With the drawn colread

Attempts 10 to 13 are development runs of `signoff sim signoff/cupsenseram.toml macro --corner tt --samples 0` with the drawn colread extracted in every column; attempt 10 ran in a separate work tree of commit 75fd62d with its own layout script. The figures that CI reproduces are in the README. Attempt 13 is the design that is signed off, and read_energy stays on the pending list.

### What remains

Attempt 14 is not an energy attempt: it mends the write at ss_cold, and the clk pin's line is charged by the bench's buffer from its own supply, so the core's figure did not fall with it.

The energy of a read follows the wiring of the colread's nets that switch in every read, at about 52 fJ a read for each femtofarad in a column (16 columns at 1.8 V). Attempts 10 to 12 (129, 92 and 85 fF a column, doc/notes/colread.md, Switched wiring) came within 2% of that rule. The figure splits about as follows at tt:

| Part | pJ |
|---|---|
| the schematic design (attempt 6) | 5.0 |
| switched wiring inside the 16 colreads, 85 fF each | 4.4 |
| 19.6 um pitch: wordlines, global lines and their larger drivers | 1.8 |
| total (attempt 13) | 11.1 |

The specification's 6 pJ therefore needs the switched wiring below about 20 fF a column and the pitch near the 2.5 um that the first estimates assumed. Neither is within reach of this colread: 94 devices a column need about 950 um2 (the layout is 18.85 um by 50.4 um), every net that switches in a read reaches two or more of the nine rows, and the select and latch nets alone (sae, pge, pch_b, pg_s_b, sae_s, fa or fb) cover the block's height. Sharing diffusion between neighbouring devices would shorten the rows, but the kit generator's gate contacts collide at the 0.44 um pitch of two abutted minimum-length devices. Only an organisation with fewer read-path devices a column (for example one amplifier pair shared by several columns, which this macro's one-row-a-word organisation excludes) would bring the figure back near the limit. The supply current at 10 MHz follows the read energy and is pending for the same reason.

### The first layout

On the schematic the design of attempt 6 meets the specification's 6 pJ with 17% of margin, but the first drawn colread more than doubled the figure (attempts 7 to 9). The drawn colread carries about 320 fF of extracted wiring (signoff figure colread.wiring_fF), against the few femtofarads a net that the schematic's estimates assumed, because its 94 devices sit in one column 172 um tall and most nets run a long metal2 track with metal1 stubs (doc/notes/colread.md).

The supply current of attempt 8, integrated over the 17 reads (its macro_wave.txt, tt), puts 4.65 pJ between 1.6 and 3.2 ns after the edge, 3.73 pJ between 3.2 and 5.0 ns and 2.85 pJ between 5 and 10 ns, against 0.01 pJ after 5 ns on the schematic. The core draws about 1 mA for about 3 ns after sae. A one-column slice with the extracted colread (the taps deck at fs_cold with every node saved, build-only copy) shows what part of it comes from:

- The pass gates close while the tail is already on, because the drawn pg_s_b and pg_l_b nets (10 fF each) rise slowly through the minimum pge inputs. In the slice pg_s_b rises between 23.9 and 24.2 ns while sae_s rises between 23.8 and 24.1 ns, and the low bitline keeps falling (from 1.53 V at sae to 1.39 V) while s_outb falls.
- The drawn amplifier nodes (19 to 30 fF each) are restored through the two 0.42 um hvt precharge devices in series, which takes about 3 ns at fs_cold. During that time the node sits at mid-rail on the OAI gates of the output latch.

Attempt 9 sped up the node restore and raised the figure, so the time the nodes spend at mid-rail does not explain the current on its own. Its selection errors were not traced. The compact layout of attempts 11 to 13 followed from these findings, together with node precharge sized for the drawn nodes and a pge driver sized for the drawn lines.

Attempts 4 and 5 ran with the colread of commit 8559423 (1.0 um precharge pull-ups and the earlier pge and sae inputs). The lighter colread lines that the pch_b and pge drivers of attempt 5 are sized for will lower the figure further once that colread is in the macro, and attempt 5 has to be run again with it.

Attempt 5 at the other corners (`signoff sim signoff/cupsenseram.toml macro --corner CORNER`, schematic):

| Corner | errors | fire_errors | access_ns | read_energy_pj |
|---|---|---|---|---|
| tt | 0 | 0 | 1.821 | 5.475 |
| ss_cold | 0 | 0 | 2.988 | 4.266 |
| ff_hot | 0 | 0 | 1.364 | 7.336 |
| fs_cold | 0 | 0 | 2.265 | 4.361 |
| sf_hot | 0 | 0 | 2.269 | 4.353 |

The same design gave supply_ua = 34.42 in `signoff sim signoff/cupsenseram.toml macro_rw --corner tt` (33.1 uA before), and the column bench read every word without failure at ss_cold and fs_cold (`signoff sim signoff/cupsenseram.toml column --corner CORNER --samples 0`: read_failures = 0, smallest tap2 swing 197.0 and 209.9 mV). Standby leakage rose from 24.2 to 27.1 nA at tt and from 1.81 to 2.20 uA at ff_hot (`signoff sim signoff/cupsenseram.toml macro_standby --corner CORNER`). The rise comes from the standard-Vt PMOS that are off in standby: the wclk inverter (4 um), the wlend NOR (8 um) and the close latch NAND (2 x 2 um). Making them hvt, widened to keep their edges, is the next step for the hot standby row.

We integrated the supply current of the attempt 5 run (the macro_wave.txt of that run, tt) in windows after each read's clock edge and averaged over the 17 reads:

| Window after the rising edge | Attempt 5 (pJ) |
|---|---|
| 0 to 0.8 ns | 0.70 |
| 0.8 to 1.6 ns | 1.85 |
| 1.6 to 3.2 ns | 1.42 |
| 3.2 to 5.0 ns | 1.15 |
| 5.0 to 9.5 ns | 0.01 |
| 9.5 to 13 ns (falling edge) | 0.17 |
| 13 to 20 ns (inputs change for the next edge) | 0.18 |
| total | 5.47 |

The write clock took about 0.5 pJ off the rising edge and 0.26 pJ off the falling edge. The windows that hold the wordline, sae and the restore did not shrink.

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
- A macro debug copy (`signoff sim build/h1/dev.toml mdbg --corner tt`, the macro deck cut at 320 ns with the wordlines and two bitline pairs saved, attempt 5 with the tap1 trim still at 0.45 um) shows why the close latch saved less in the macro than in the slice. In the read of word 9 at 270 ns the low bitline of column 2 falls to 1.29 V, and the high one falls by 130 mV after sae. Both fall while the amplifiers' pass gates are still open, because pge falls one stage after sae and the pass gates close a stage later, when the tail is already on.
- Taking pge from the first sae stage through one NOR3 (NOT act, wel, sae1), so that the pass gates close ahead of the tail, cut the one-column estimate from 6.55 to 6.06 pJ (`signoff sim build/h1/dev2.toml energy --corner tt`, a build-only copy of the netlists). It loads sae1 with 6 um of gate, and sae came 53 ps later at tt (tap1 74.7 mV, tap2 229.4 mV, ratio 0.326, swing at close 363 mV), so the taps need a new trim and every corner a new run. It is not in the design yet.
- The one-column deck (build/h1/energy.sp with `signoff sim build/h1/dev.toml energy --corner tt`, its macro estimate the slice's supply plus 15 times the column supply over the tap2 read) went from 6.94 pJ at commit 8559423 to 6.74 pJ with the write clock and the first close latch, 6.59 pJ with the latch resized and 6.50 pJ with the lighter line estimates. It reads about 0.9 pJ above the macro, because its own column fires the large amplifier and its line loads are estimates, so only its changes are used.

