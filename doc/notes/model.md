# Real-number model

The model (rtl/cupsenseram_model.sv) stands in for the core in logic benches. It stores 16 words, reads and writes on the rising clock edge, and senses each column with its small amplifier when cal or sel of that column is high, otherwise with the large one. A small amplifier that is marked as failing for the stored bit returns its complement. q changes once per read, at the model's access time after the edge, and holds until the next read. The storage and read data are plain synthesisable logic, and the timing and energy arithmetic is left out under SYNTHESIS.

Every figure in this note comes from the model bench, `signoff sim signoff/cupsenseram.toml model --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 2` on commit 8b8dec0. The core and the block slice are simulated with the drawn colread extracted (capacitance only) and every other block on the schematic.

## Equations

For a read on tap t (tap1 when cal is high, tap2 otherwise):

- bitline swing at sae: dV_sae = I_cell x t_wl_tap / C_bl
- swing when the wordline closes: dV_close = I_cell x (t_wl_tap + t_sae_close) / C_bl
- access time: t_clk_wl + t_wl_tap + t_resolve + t_latch_q, where t_resolve is the slower of the amplifiers in use
- read energy: 16 x C_bl x dV_close x vdd (bitline restore) + the sum over columns of e_small or e_large + e_q_toggle for every q bit that changes + e_decoder + e_timing + e_global + 16 x e_write_driver
- tap ratio: dV_sae on tap1 over dV_sae on tap2

The model keeps the running read energy (read_energy_pj), the last read's energy and the last access time (last_access_ns) for a bench to print.

## Parameters

A parameter file holds one "name value" line a parameter and is named by +model_params=PATH. A line that does not read as a name and a number, or an unknown name, stops the run. Without the plusarg the model uses its built-in values, which are rounded typical figures and are not measured.

The block deck (benches/model_blocks.sp) is one column slice, like that of the column bench, with a separate supply for the timing block, the decoder, the cells, the write driver and colread, and a lone cell whose bitlines are held at vdd. It reads word 5 with cal high (tap1), word 6 on the large amplifier and word 5 twice on the small one, at 10 ns. scripts/model_bench.tcl turns its figures into parameters:

| Parameter | Source | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|
| i_cell_ua | lone cell, bitline current 1 ns after start | 88.7 | 60.1 | 117.0 | 63.8 | 69.6 |
| c_bl_ff | I_cell x t_wl_tap2 / swing at sae in the first small tap2 read | 84.2 | 87.9 | 82.7 | 90.0 | 83.0 |
| t_clk_wl_ns | clk to wl5 at half supply | 1.133 | 1.828 | 0.869 | 1.394 | 1.414 |
| t_wl_tap1_ns | wl5 to sae, cal read | 0.069 | 0.138 | 0.036 | 0.072 | 0.090 |
| t_wl_tap2_ns | wl5 to sae, small tap2 read | 0.200 | 0.313 | 0.155 | 0.236 | 0.260 |
| t_sae_close_ns | sae to wl5 falling | 0.124 | 0.166 | 0.103 | 0.144 | 0.144 |
| t_small_resolve_ns | sae to the falling small amplifier output | 0.389 | 0.593 | 0.294 | 0.515 | 0.448 |
| t_large_resolve_ns | sae to the falling large amplifier output | 0.335 | 0.504 | 0.261 | 0.448 | 0.388 |
| t_latch_q_ns | decision to q, the slower of the two amplifiers | 0.905 | 1.585 | 0.619 | 1.136 | 1.175 |
| e_small_fj | colread supply in the read that leaves q unchanged, less the restore | 228 | 177 | 292 | 182 | 182 |
| e_q_toggle_fj | colread supply, small read that changes q less the one that does not | 57 | 44 | 71 | 46 | 46 |
| e_large_fj | colread supply in the large read, less the restore and e_q_toggle | 479 | 378 | 622 | 379 | 387 |
| e_decoder_fj | decoder and cell supplies | 899 | 720 | 1116 | 726 | 724 |
| e_global_fj | charge of the pch_b, pge and sae line loads times vdd | 2709 | 2236 | 3235 | 2209 | 2191 |
| e_timing_fj | timing supply less e_global | 1970 | 1496 | 2628 | 1559 | 1571 |
| e_write_driver_fj | write driver supply in a read | 0.001 | 0.001 | 0.046 | 0.001 | 0.001 |

Note that C_bl is the effective capacitance that the cell current sees over the tap2 window, taken from the slice's own swing, so it also holds the open pass gates and the slow start of the cell current as the wordline rises. The 15 cells that load wl5 for the other columns draw their read current from a supply that is not counted, because the model counts the restore of 16 bitlines from the one real column.

## Comparison with the transistors

The same script runs the model in Icarus (tb/model_reads.sv) and a short read of the transistor core (benches/model_core.sp) at the same corner. Both read word 10 and then word 5 of the macro bench's preset, with q starting from word 5, so 8 bits change in each read, and both keep the large amplifier in columns 2, 3, 7 and 12 (sel = 0xEF73). The core's energy is its supply charge over each read's 10 ns cycle times vdd, as the macro bench takes it. The core run starts from the preset with uic, because its operating point needed gmin stepping and about 230 s at tt.

| Corner | Model read energy (pJ) | Core read energy (pJ) | Error | Model access (ns) | Core access (ns) | Model tap ratio |
|---|---|---|---|---|---|---|
| tt | 11.51 | 10.74 | 7.2% | 2.627 | 2.754 | 0.345 |
| ss_cold | 9.18 | 8.54 | 7.6% | 4.319 | 4.485 | 0.440 |
| ff_hot | 14.49 | 13.60 | 6.6% | 1.938 | 1.997 | 0.232 |
| fs_cold | 9.20 | 8.60 | 6.9% | 3.281 | 3.387 | 0.307 |
| sf_hot | 9.31 | 8.68 | 7.3% | 3.297 | 3.390 | 0.347 |

Both the model and the core read every word right at every corner. The model reads about 7% high everywhere. The slice's global lines carry estimated loads for the other 15 columns, and those are the largest single term, so they are the first suspect.

## Fault

The tap swap (tests/faults/taps_swapped.patch) was applied to a copy of the work tree and the bench run there at tt. The model tap ratio rose from 0.345 to 3.235 against the 0.45 of the project's model_tap_ratio row, while the read energy error stayed at 6.8%.

## CPU time

From the start and end times of each run folder in the five-corner run, two runs at once:

| Corner | Block deck (s) | Whole bench (s) |
|---|---|---|
| tt | 64 | 191 |
| ss_cold | 62 | 186 |
| ff_hot | 200 | 328 |
| fs_cold | 72 | 199 |
| sf_hot | 145 | 263 |

The whole command took 1149 s of user time (`/usr/bin/time -v`), 3.8 CPU-minutes a corner. The core run takes about 125 s at every corner, of which about 100 s is parsing and expansion. The block deck's operating point needs gmin stepping at the two hot corners, so ff_hot and sf_hot miss the 4 CPU-minute aim. Starting the slice with uic from a full preset aborted its transient at ff_hot, and setting both sides of every latch or holding the lone cell's wordline low through the operating point did not avoid the gmin stepping. This is open.
