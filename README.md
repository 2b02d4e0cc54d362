# cupsenseram

cupsenseram is a 256-bit SRAM hard macro (16 words of 16 bits) on SKY130, the data memory of a body-area sensor node. Its main figure is read energy, at most 6 pJ a word. Every column has a small and a large latch sense amplifier, and after reset a calibration controller keeps the small one only where it reads a checkerboard and its inverse correctly on a shortened sensing window (multi-sized sense-amplifier redundancy, after Sharma, Catthoor and Dehaene, SRAM Design for Wireless Sensor Networks, sections 6.2.5 and 7.2). doc/datasheet.md describes its operation, ports and pin timing.

```
            a[3:0]                     clk en we cal
              |                              |
        +-----v------+               +-------v------+
        | row_decoder|<----wlen------| timing_ctrl  |--- pch_b, pge, sae, wde, cal_l ---+
        | + replica  |----wl_rep---->| taps 1, 2, w |                                   |
        +-----+------+               +--------------+                                   |
              | wl[15:0]                                                                |
        +-----v-------------------------------------------+                            |
        | sram_array: 16 x 16 sram_cell                    |                            |
        +-----+-------------------------------------------+                            |
              | bl[i] blb[i]                                                            |
        +-----v--------+   +--------------------------------------------+             |
        | write_driver |   | colread: precharge, sense_amp_small,       |<------------+
        | d flop       |   | sense_amp_large, sa_select, out_latch      |<-- sel[i]
        +--------------+   +--------------------------------------------+--> q[i]

   cupsenseram_cal (SystemVerilog): after reset writes 0xAAAA and 0x5555 to word 15,
   reads each at tap1 with the small amplifiers, latches sel[15:0], clears cal, raises ready.
```

## Results

Every figure below comes from one clean-clone run of `.ci/run` on commit 76f3e00 (8 cores, 24 GB, empty HOME) unless a row names another source. That run ended SIGNOFF PASS for colread and SIGNOFF FAIL for cupsenseram. Apart from the two rows on pending, it failed only tap_ratio and tap2_swing at sf_hot, where the taps deck printed no swings, and with them the fault taps_swapped, which needs tap_ratio to pass without the fault. Bypass in the taps deck had put its power-up state wrong at the hot corners (doc/notes/integration.md, Design failures). The taps deck runs without bypass again from commit c19ab1d, and its rows below come from `signoff sim signoff/cupsenseram.toml taps` at the five corners on that commit. No clean-clone run of c19ab1d has been made.

The column read path (colread) is drawn (layout/colread.tcl) and signed off on its own in signoff/colread.toml. In signoff/cupsenseram.toml colread is a leaf cell with its layout, so the sa_offset, column, model and macro benches simulate its capacitance-only extraction in every column. Extracted in the table means that; every other block (array, decoder, timing, write drivers) is on the schematic, hand-written transistor netlists with estimated wire loads and junction areas, simulated in ngspice with the kit's models.

| Row | Limit | Value | Corner | Status |
|---|---|---|---|---|
| read_energy | at most 6 pJ a word | 11.11 pJ | tt | missed, extracted colread (pending: three attempts and the analysis in doc/notes/read_energy.md) |
| access_time | at most 12 ns | 4.61 ns (2.02 to 4.61) | worst ss_cold, all five | met, extracted colread |
| supply_current, 10 MHz write and read | at most 40 uA | 52.84 uA | tt | missed, extracted colread (pending, same cause as read_energy) |
| standby_leakage | at most 100 nA | 33.2 nA | tt | met, extracted colread |
| large_sa_offset, sigma of 30 samples | at most 12 mV | 7.06 mV | tt | met, extracted (then in both configurations; now locked and run in signoff/colread.toml alone, with its fault large_outputs_swapped) |
| read_after_calibration, 30 samples | 0 | 0 in all 150 column runs | all five | met, extracted colread |
| read_snm | at least 100 mV | 355 mV (355 to 440) | worst sf_hot | met, schematic cell |
| function_typical | 0 errors | 0 | tt | met, extracted colread |
| function_corners | 0 errors | 0 | all five | met, extracted colread |
| model_read_energy | at most 15% | 7.58% (6.58 to 7.58) | worst ss_cold, all five | met, model against a two-read run of the core with the extracted colread (doc/notes/model.md) |
| calibration_logic | 0 | 0 mismatches in 196,824 calibrations | Icarus, no corner | met, RTL and model (doc/notes/cal_logic.md) |
| reset_unknowns | 0 | 0 | Icarus, no corner | met, RTL |
| flow_route_violations, flow_antenna_violations | 0 | 0 and 0 | the flow's slow and fast Liberty | met, stock OpenROAD flow (doc/notes/cal_flow.md) |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 0.00 ns (a borrowing latch) and 0.126 ns | slow and fast Liberty, 5% derate | met, stock OpenROAD flow |
| small_sa_selected (stretch) | at least 0.7 | 1.0 | tt, 30 samples | met, extracted colread |
| standby_leakage_hot (stretch) | at most 1.5 uA | 3.13 uA | ff_hot | missed, extracted colread |
| tap_ratio (project) | at most 0.45 | 0.286 (0.127 to 0.286) | worst ss_cold | met, extracted colread, `signoff sim` on c19ab1d (failed at sf_hot in the run of 76f3e00) |
| tap2_swing (project) | at least 120 mV | 146 mV (146 to 198) | worst fs_cold | met, extracted colread, `signoff sim` on c19ab1d (failed at sf_hot in the run of 76f3e00) |
| close_swing (project) | at most 400 mV | 280 mV at ss_cold, 240 mV at fs_cold (326 mV at ff_hot, not judged) | fs_cold, ss_cold | met, extracted colread, `signoff sim` on c19ab1d and the run of 76f3e00 |
| sae_width (project) | at least 1.0 ns | 2.88 ns at fs_cold, 3.71 ns at ss_cold | fs_cold, ss_cold | met, extracted colread, `signoff sim` on c19ab1d and the run of 76f3e00 |
| column_tap2_swing (project), 30 samples | at least 120 mV | 190 mV (190 to 224) | tt | met, extracted colread |
| select_bus_order (project) | 0 | 0 | all five | met, extracted colread |
| model_tap_ratio (project) | at most 0.45 | 0.345 | tt | met, model |

Read energy at the other corners in the same run was 8.85 pJ (ss_cold), 14.12 pJ (ff_hot, at 1.98 V), 8.87 pJ (fs_cold) and 8.96 pJ (sf_hot). The smallest bitline swing at sae in the column runs was 179 mV at ss_cold, 196 mV at ff_hot, 139 mV at fs_cold and 187 mV at sf_hot (30 samples each). In the same run the planted faults large_outputs_swapped (no decision in any of the 30 offset samples), taps_swapped_model (model tap ratio 3.2 against 0.45), cal_high_at_ready (calibration_logic fails) and, in the layout, centroid_gate (LVS of signoff/colread.toml) were caught. taps_swapped could not be judged there, because tap_ratio failed without it at sf_hot; the clean-clone run of 3244923, with the same taps deck as c19ab1d, caught it (tap_ratio 5.2 to 10.2), and so did the fault runs of `signoff run signoff/cupsenseram.toml --only faults` on c19ab1d (tap_ratio 5.23 to 10.23 at the five corners, 5.76 at sf_hot), a run that was stopped before its verdict because its clean pass reruns the whole specification.

A lean colread drawn at a 5.8 um pitch, with the pass gates cut off before the tails turn on, is built in the history of main but not yet in the tree, because it does not yet pass every row that CI once met (doc/notes/integration.md, The lean colread, not yet in the tree).

Before the drawn colread was put inside the array, the macro rows were taken with its schematic: in the clean-clone run of commit 5f0895d read_energy was 5.00 pJ and supply_current 32.7 uA, both met. The drawn colread's switched wiring and the column pitch it sets account for the rise (doc/notes/read_energy.md, What remains). The input hold margins, outside CI, are in doc/notes/timing.md (Hold at the pins).

## Set-up

```
make          # generated netlists and the co-simulation builds
make test     # unit tests of the measurement scripts, signoff run on every configuration, then signoff/pending
make generate # only after changing a generator: types the committed netlists, harness and stimulus out again
```

Required tools: `signoff` (the project's sign-off command, `signoff help`), ngspice 45 with XSPICE and the Icarus d_cosim bridge (ivlng), Icarus Verilog 13, Magic, Netgen and KLayout for the drawn colread, OpenROAD-flow-scripts under $FLOW_HOME with its Yosys and OpenROAD for the controller, tclsh 8.6 with tcllib, make, and the sky130A kit under $PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints after each run.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; sram_array and cupsenseram_core are typed out by scripts/gen_array.tcl and scripts/gen_core.tcl |
| layout/ | the Magic Tcl script that draws colread from the kit's device generators, and the script for its picture |
| rtl/ | cupsenseram_cal, the calibration controller, and cupsenseram_model, the real-number model of the core |
| flow/ | the controller's configuration and constraints for the stock OpenROAD flow (scripts/cal_flow.tcl runs it) |
| tb/ | the whole-macro bench module for d_cosim and its generated preset table, the controller's Icarus bench and the model's read sequence |
| benches/ | ngspice decks, the column slice and the generated stimulus and harness |
| scripts/ | generators, the Tcl post scripts (wave.tcl, snm.tcl, column_post.tcl, macro_post.tcl), the command benches (model_bench.tcl, cal_logic.tcl, cal_flow.tcl) and the datasheet plots (plot_figures.tcl) |
| tests/ | tests of the post scripts and of the offset search, with their inputs in tests/cases/ |
| signoff/ | the configurations (cupsenseram, colread), the locked limits (byte-equal copies) and the pending list |
| sweeps/ | the configuration of the runs outside CI (make column-both-states, make crossings, make hold-margins) |
| doc/ | datasheet, design review, design notes with every design failure met |

## CPU time

CI is bounded by memory as much as by CPU. A whole-macro run holds 3.5 GB and a column run 0.83 GB, so `make test` starts at most as many runs at once as the available memory holds whole-macro runs of 3.6 GB, capped at one a core, at 20 GB and at four runs (scripts/jobs.tcl): four runs on an 8-core, 24 GB machine. The cap of four is there because a run costs more CPU the more runs share this machine (doc/notes/integration.md, CI time on this machine).

The clean-clone run of `.ci/run` on commit 76f3e00 took 107 minutes on 8 cores and 402 CPU-minutes of user time (`/usr/bin/time -v`), against the aim of 30 minutes and the budget of 200 CPU-minutes, which it misses. Its largest process held 3.64 GB, and the machine's used memory, sampled every 5 s, peaked at 14.7 GB. The table sums each bench's runs from their start and end times in that run (the time of run.sp or command.log.cmd to that of run.log or command.log), so a run that shared the machine with three others counts its slower time; the sum is 420 minutes. Peak memory a run is the largest resident size of the bench's simulator processes in the same run, sampled every 5 s (the colread configuration ran before the sampler started; its runs are those of sa_offset below).

| Bench | Runs | CPU minutes | Peak memory a run |
|---|---|---|---|
| column (30 samples at five corners, extracted colread) | 150 | 210.2 | 0.83 GB |
| macro (five corners, extracted colread) | 5 | 77.9 | 3.47 GB |
| model (five corners, block slice and a two-read core) | 5 | 21.1 | 3.31 GB |
| macro_standby (tt, ff_hot) | 2 | 17.5 | 3.47 GB |
| fault large_outputs_swapped (sa_offset, 30 samples) | 30 | 17.4 | 0.09 GB |
| fault taps_swapped (taps, five corners) | 5 | 16.2 | 0.83 GB |
| sa_offset in cupsenseram.toml (30 samples at tt, extracted) | 30 | 15.7 | 0.09 GB |
| sa_offset in colread.toml (30 samples at tt, extracted) | 30 | 13.7 | 0.09 GB |
| taps (five corners) | 5 | 10.2 | 0.83 GB |
| macro_rw | 1 | 7.7 | 3.47 GB |
| cal_flow (stock OpenROAD flow, one thread) | 1 | 4.4 | 0.60 GB (alone, commit 28c7ada) |
| fault taps_swapped_model (model at tt) | 1 | 4.1 | 3.31 GB |
| fault cal_high_at_ready (cal_logic) | 1 | 1.9 | not sampled |
| cal_logic (Icarus) | 1 | 1.5 | not sampled |
| cell_snm | 5 | 0.1 | not sampled |
| total | | 419.7 | |

The run of 3244923 took 442 CPU-minutes without the model, cal_flow, cal_logic and their two faults (33 minutes here). Bypass in the column and whole-macro decks, the 20 ps step of the offset search and the cap of four runs took the like benches from 444 to 387 minutes. The column bench barely moved (227.6 to 210.2 minutes), because its ss_cold runs took 75 to 88 s each with four runs at once, against about 63 s for the tt copy in the paired trial. On 2 cores the run projects to about 200 minutes, against the 120-minute limit. The column bench alone, 150 runs of 1,028 MOSFETs each, is about 110 CPU-minutes even when a run has the machine to itself, and 600 of those devices are the timing block and the decoder, so the budget needs a smaller slice or a cheaper device evaluation, and it stays open.

The sweeps outside CI are `make column-both-states` (60 column runs, three at once), `make crossings` (doc/notes/crossings.md) and `make hold-margins` (five slice runs, doc/notes/timing.md).
