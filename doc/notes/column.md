# Column bench

Every figure in this note is from the schematic: the column slice (benches/column_slice.inc) with the hand-written netlists and estimated wire loads, simulated in ngspice with the kit's models. No block is drawn or extracted.

## What the bench reads

The column bench (benches/column.sp) runs one column of the macro with its decoder and timing blocks at an 8 ns period. It first calibrates as the controller does: it writes 0 to word 15, reads it at tap1, writes 1 and reads it again. The small amplifier is kept only when both tap1 reads are right, and otherwise the run is repeated with sel low from the start.

The bench then reads every word once at tap2, in the state that word mod 2 gives it (words 0 to 14 are preset, word 15 holds the 1 of the calibration). So 0 and 1 are both read in every sample, and every read follows a read of the opposite value, which a stuck output latch cannot pass. Half of the cell halves never drive the amplifier in a sample. Two more reads (word 14 and word 15) follow an idle cycle with the large amplifier forced.

| Figure | Meaning |
|---|---|
| read_failures | wrong reads at tap2, plus 1 when sel breaks the calibration rule |
| selection_errors | 1 when sel breaks the calibration rule |
| small_selected | 1 when the small amplifier was kept |
| min_tap2_swing_mv | smallest bitline difference when sae rises, over the tap2 reads |
| min_tap1_swing_mv | the same over the two calibration reads |

## Both states of every word

Reading both states of every word more than doubles the run, so it is a make target outside CI. `make column-both-states` runs benches/column_both.sp through sweeps/sweeps.toml. That deck calibrates and reads every word as above, then writes every word to its complement and reads the words again in pairs (1, 0, 3, 2 and so on), so each read still follows a read of the opposite value. The large-amplifier reads come last (word 15, then word 14). The run is 55 cycles (442 ns) against 23 cycles (186 ns) for the column bench.

We ran it once on commit a4b0167 with `make column-both-states`, that is `signoff sim sweeps/sweeps.toml column_both --corner tt,fs_cold --samples 30 -j 3`, on the schematic. It took 80 CPU-minutes (80 s a run) and 27 minutes with three runs at once.

| Corner | Samples | read_failures | small_selected | min_tap2_swing_mv | min_tap1_swing_mv |
|---|---|---|---|---|---|
| tt | 30 | 0 in every sample | 1 in every sample | 202.0 to 243.2 (sigma 10.5) | 74.2 to 152.6 |
| fs_cold | 30 | 0 in every sample | 1 in every sample | 169.5 to 222.9 (sigma 14.6) | 61.8 to 142.5 |

No read failed in either state of any word, and the smallest bitline swing at sae was 169.5 mV (fs_cold, sample 26) against the 120 mV that the column_tap2_swing row asks of the column bench.

## Run time

A column run at tt without mismatch takes 33 to 36 s of CPU when it runs alone on this machine (`/usr/bin/time -v signoff sim signoff/cupsenseram.toml column --corner tt --samples 0`, commit 8559423), and one with mismatch the same (36 s a sample with `--samples 2 -j 1`). ngspice's own counters (`rusage`) on the same deck give:

| Part | CPU |
|---|---|
| reading the netlist and the kit's models, setting up 650 devices | about 9 s |
| operating point with the .ic values | under 1 s |
| transient, 186 ns, 2,158 time points, 11,978 iterations | about 24 s |

The last CI run took 71 s a column run, with eight runs sharing the machine, so the operating point is not where the time goes. We tried these changes on a development copy of the deck at tt and kept none of them:

- `uic` with the existing .ic values skips the operating point but starts every other node at 0 V. It gave read_failures = 7 and saved under 1 s. A settled start without an operating point would need an .ic on every internal node of the slice.
- A 2 ns bound on the step, or a 0.1 ns print step, left the number of time points unchanged (2,153 and 2,157).
- Gear integration took 4,028 time points and twice the time.
- reltol = 2e-3 took 1,378 time points, but both calibration reads went wrong and the rerun with the large amplifier gave one read failure, so the default tolerance stays.
- Replacing the 15 real cells of row 5 by a 23 fF capacitor (a change in the slice, tried on a copy) left the iterations at 12,001 and the time unchanged.

Note that min_tap2_swing_mv moves by up to 5% with the time steps (232.7 mV at tt with the deck as it is, 245.5 mV with a 2 ns bound), because the swing is read where sae crosses half supply between two saved points. The figure is compared between runs of the same deck only.
