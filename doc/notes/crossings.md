# Crossings of supply, temperature and process

The five sign-off corners pair each process with one end of the supply and temperature ranges (1.62 to 1.98 V, 0 to 70 C). Before the corners count as closed, each block's shortest bench runs once at the crossings that those ranges also allow. Every figure here is from the schematic, without mismatch, and none is from an extracted layout.

## How it is run

`make crossings` runs scripts/crossings.tcl, which calls `signoff sim sweeps/sweeps.toml BENCH --corner CORNER --samples 0` for each case, with `--at vdd=...` where a named corner is moved along the supply. sweeps/sweeps.toml includes signoff/cupsenseram.toml and adds the corners below, so the rows and limits are those of the sign-off configuration. It lives outside signoff/, so `make test` does not run it (`signoff validate sweeps/sweeps.toml` reads it without error).

| Case | Corner | Process | Supply | Temperature | res and cap |
|---|---|---|---|---|---|
| slow and cold, low supply | ss_cold | ss | 1.62 V | 0 C | high |
| slow and cold, high supply | ss_cold with --at vdd=1.98 | ss | 1.98 V | 0 C | high |
| fast and hot, low supply | ff_hot with --at vdd=1.62 | ff | 1.62 V | 70 C | low |
| passives slow, transistors fast | ff_rc_high | ff | 1.98 V | 70 C | high |
| passives fast, transistors slow | ss_rc_low | ss | 1.62 V | 0 C | low |
| calibration or reads, low end | tt_low | tt | 1.62 V | 0 C | typical |
| calibration or reads, high end | tt_high | tt | 1.98 V | 70 C | typical |

| Block | Bench |
|---|---|
| sram_cell | cell_snm |
| colread | sa_offset, no mismatch |
| timing_ctrl and row_decoder | taps |
| column slice | column, no mismatch |

For calibration at one end and reads at the other, the column bench runs at tt_low and at tt_high, and its small_selected is carried into benches/column_carried.sp at the other end (`--at keep_small=N`). That deck reads every word as the column bench does, with sel fixed by the carried decision.

## Results

One run of `make crossings` (that is `tclsh scripts/crossings.tcl build/sweeps/crossings`, here with one run at a time) on commit 7854455. It took 13 minutes and 12.8 CPU-minutes.

| Case | read_snm_mv | large_offset_mv | small_offset_mv | tap_ratio | tap2_swing_mv (taps) |
|---|---|---|---|---|---|
| ss_cold | 414.5 | 6.32 | -0.32 | 0.334 | 216.1 |
| ss_cold at 1.98 V | 486.3 | 2.42 | -0.07 | 0.432 | 237.6 |
| ff_hot at 1.62 V | 385.6 | 0.90 | -0.32 | 0.180 | 196.8 |
| ff_rc_high | 429.7 | 0.32 | -0.42 | 0.224 | 226.9 |
| ss_rc_low | 414.5 | 6.32 | -0.32 | 0.334 | 216.1 |

| Case (column) | read_failures | selection_errors | small_selected | min_tap2_swing_mv | min_tap1_swing_mv |
|---|---|---|---|---|---|
| ss_cold | 0 | 0 | 1 | 231.8 | 117.3 |
| ss_cold at 1.98 V | 0 | 0 | 1 | 248.3 | 150.9 |
| ff_hot at 1.62 V | 0 | 0 | 1 | 215.7 | 81.8 |
| ff_rc_high | 0 | 0 | 1 | 243.2 | 111.3 |
| ss_rc_low | 0 | 0 | 1 | 231.8 | 117.3 |
| tt_low | 0 | 0 | 1 | 227.7 | 96.5 |
| tt_high | 0 | 0 | 1 | 223.2 | 105.4 |
| calibrated at tt_low, read at tt_high | 0 | 0 | 1 (carried) | 223.2 | 105.4 |
| calibrated at tt_high, read at tt_low | 0 | 0 | 1 (carried) | 227.7 | 96.5 |

Every block worked at every crossing and no row was missed: read_snm at least 100 mV, tap_ratio at most 0.45, tap2_swing at least 120 mV and no read failure. The stray_wordlines count of the taps bench was 0 in every case.

## What this does and does not show

- The closest row is tap_ratio at ss and 0 C with 1.98 V: 0.432 against 0.45. tap1 gathers 103 mV of swing there, against 72 mV at 1.62 V, and the cause has not been traced. This case is not one of the sign-off corners. It keeps 4% of margin on the schematic, and the drawn colread and extraction can move it.
- The large amplifier shows 6.3 mV of offset without mismatch at ss_cold (and at ss_rc_low), 2.4 mV at ss with 1.98 V and under 1 mV elsewhere. It is a systematic offset on top of the 12 mV sigma row, and it is largest at the slow, cold, low-supply end.
- No device in these benches takes the kit's resistor or capacitor corner, because the wire loads are plain capacitors. ss_rc_low therefore repeats ss_cold figure for figure, and the passives-against-transistors cases will only mean something once extracted capacitance is in.
- Without mismatch the column keeps its small amplifier at both ends, so the carried decision was 1 in both directions and each carried run equals the direct run at its corner. A carried decision of 0 needs mismatch samples whose calibration differs between the two ends, and that was not run.

## Second run, with the drawn colread

The same `make crossings` ran again on commit e9c6f1b, where the macro and the column slice simulate the drawn colread from its capacitance-only extraction (every other block on the schematic), and where the write clock, the data wordline close and the read-sized global lines of doc/notes/read_energy.md are in. It took about 13 minutes beside a CI run.

| Case | read_snm_mv | large_offset_mv | small_offset_mv | tap_ratio | tap2_swing_mv (taps) | close_swing_mv |
|---|---|---|---|---|---|---|
| ss_cold | 414.5 | 17.51 | 5.44 | 0.382 | 192.4 | 269.8 |
| ss_cold at 1.98 V | 486.3 | 3.64 | 14.48 | 0.436 | 213.8 | 315.1 |
| ff_hot at 1.62 V | 385.6 | 2.17 | 12.57 | 0.179 | 165.5 | 229.0 |
| ff_rc_high | 429.7 | 1.39 | 15.65 | 0.231 | 191.1 | 262.2 |
| ss_rc_low | 414.5 | 17.51 | 5.44 | 0.382 | 192.4 | 269.8 |

| Case (column) | read_failures | small_selected | min_tap2_swing_mv | min_tap1_swing_mv |
|---|---|---|---|---|
| ss_cold | 9 | 1 | 40.4 | 49.6 |
| ss_cold at 1.98 V | 0 | 1 | 155.3 | 150.5 |
| ff_hot at 1.62 V | 0 | 1 | 123.3 | 67.6 |
| ff_rc_high | 0 | 1 | 199.0 | 74.0 |
| ss_rc_low | 9 | 1 | 40.4 | 49.6 |
| tt_low | 1 | 1 | 3.2 | 91.6 |
| tt_high | 0 | 1 | 169.9 | 94.9 |
| calibrated at tt_low, read at tt_high | 0 | 1 (carried) | 169.9 | 94.9 |
| calibrated at tt_high, read at tt_low | 1 | 1 (carried) | 3.2 | 91.6 |

With the drawn colread the column stops reading correctly at the low supply and cold end: 9 read failures at ss_cold and 1 at tt with 1.62 V and 0 C, with the smallest swing at sae down to a few millivolts. The taps bench at the same corner still gives 192 mV, so the window itself holds. The column bench runs an 8 ns clock and reads after writes and after reads of the opposite value, and the drawn amplifier nodes (19 to 30 fF) are restored through two 0.42 um hvt devices in series, which takes about 3 ns at fs_cold and longer at ss_cold. A node that is still low when the pass gates open shares its charge onto the bitline. The same case fails read_after_calibration at ss_cold in CI, and it stays on the pending list with the drawn colread until the layout is compacted and the node restore is sized for the drawn nodes. The large amplifier's offset without mismatch also grows to 17.5 mV at ss_cold (6.3 mV on the schematic).

ss_rc_low repeats ss_cold figure for figure again, so the res and cap setting of the corner did not move the extracted colread in these runs either. The cause was not traced.

## Third run, compact drawn colread

`make crossings` ran again on the working tree that became the commit after 75fd62d, with the nine-row drawn colread extracted in the column slice, the 19.6 um column pitch and the drivers sized for it (doc/notes/timing.md), one run at a time beside two whole-macro runs. It took about 10 minutes. Every row of every case was met:

| Case | read_snm (mV) | large / small offset, no mismatch (mV) | tap_ratio | tap2 swing (mV) | swing at close (mV) | column read_failures |
|---|---|---|---|---|---|---|
| ss_cold, 1.62 V | 414.5 | -9.6 / -17.7 | 0.282 | 181.9 | 279.4 | 0 |
| ss_cold at 1.98 V | 486.3 | -17.5 / -20.8 | 0.361 | 205.1 | 324.9 | 0 |
| ff_hot at 1.62 V | 385.6 | -14.3 / -17.7 | 0.067 | 167.5 | 267.4 | 0 |
| ff_rc_high | 429.7 | -21.8 / -20.6 | 0.128 | 197.5 | 325.7 | 0 |
| ss_rc_low | 414.5 | -9.6 / -17.7 | 0.282 | 181.9 | 279.4 | 0 |
| tt_low (column), tt_high (column) | | | | | | 0, 0 |
| calibration at tt_low, reads at tt_high, and the reverse | | | | | | 0, 0 |

Without mismatch the drawn amplifiers show 10 to 22 mV of systematic offset at these corners, against 3 mV on the first layout at tt. Every read still sees more than 140 mV, so no row moves, but the asymmetry of the compact layout's amplifier wiring has not been traced. ss_rc_low still repeats ss_cold exactly.
