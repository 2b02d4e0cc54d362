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

Every figure below is on the schematic (hand-written transistor netlists with estimated wire loads and junction areas, the kit's models in ngspice); no block is drawn yet, so no figure is extracted. All come from one clean-clone run of `.ci/run` on commit 35242b7 (`signoff run signoff/cupsenseram.toml`, 8 cores, 27.7 minutes, verdict SIGNOFF OPEN).

| Row | Limit | Value | Corner | Status |
|---|---|---|---|---|
| read_energy | at most 6 pJ a word | 6.05 pJ | tt | missed, pending |
| access_time | at most 12 ns | 3.00 ns (1.38 to 3.00) | worst ss_cold, all five | met |
| supply_current, 10 MHz write and read | at most 40 uA | 33.1 uA | tt | met |
| standby_leakage | at most 100 nA | 24.2 nA | tt | met |
| large_sa_offset, sigma of 30 samples | at most 12 mV | 5.90 mV | tt | met on the schematic; the extracted figure waits for the colread layout |
| read_after_calibration, 30 samples | 0 | 0 in all 150 column runs | all five | met on the schematic; the extracted figure waits for the colread layout |
| read_snm | at least 100 mV | 355 mV (355 to 440) | worst sf_hot | met |
| function_typical | 0 errors | 0 | tt | met |
| function_corners | 0 errors | 0 | all five | met |
| model_read_energy | at most 15% | not built | | pending |
| calibration_logic, reset_unknowns | 0 | not built | | pending |
| flow rows of the controller | 0 violations, slack at least 0 | not built | | pending |
| small_sa_selected (stretch) | at least 0.7 | 1.0 | tt, 30 samples | met |
| standby_leakage_hot (stretch) | at most 1.5 uA | 1.81 uA | ff_hot | missed |
| tap_ratio (project) | at most 0.45 | 0.334 (0.224 to 0.334) | worst ss_cold | met |
| tap2_swing (project) | at least 120 mV | 191 mV (191 to 227) | worst fs_cold | met |
| column_tap2_swing (project), 30 samples | at least 120 mV | 202 mV | tt | met |
| select_bus_order (project) | 0 | 0 | all five | met |

The column bench also read every word at the other corners with 30 samples each, and its smallest bitline swing at sae was 139 mV (ss_cold), 177 mV (fs_cold), 209 mV (sf_hot) and 215 mV (ff_hot). Both planted faults (large amplifier outputs swapped, tap1 and tap2 swapped) were caught in the same run. The read energy row stays on the pending list after three recorded attempts (doc/notes/read_energy.md).

## Set-up

```
make          # generated netlists and the co-simulation builds
make test     # unit tests of the measurement scripts, signoff run on every configuration, then signoff/pending
make generate # only after changing a generator: types the committed netlists, harness and stimulus out again
```

Required tools: `signoff` (the project's sign-off command, `signoff help`), ngspice 45 with XSPICE and the Icarus d_cosim bridge (ivlng), Icarus Verilog 13, tclsh 8.6 with tcllib, make, and the sky130A kit under $PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints after each run.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; sram_array and cupsenseram_core are typed out by scripts/gen_array.tcl and scripts/gen_core.tcl |
| rtl/ | cupsenseram_cal, the calibration controller |
| tb/ | the whole-macro bench module for d_cosim and its generated preset table |
| benches/ | ngspice decks, the column slice and the generated stimulus and harness |
| scripts/ | generators and the Tcl post scripts (wave.tcl, snm.tcl, column_post.tcl, macro_post.tcl) |
| tests/ | tests of the post scripts and of the offset search, with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits (a byte-equal copy) and the pending list |
| doc/ | datasheet, design review, design notes with every design failure met |

## CPU time

CPU minutes by bench in the same CI run, summed over its ngspice runs from their start and end times (the run took 186.5 CPU-minutes of user time in all). A run on 2 cores is projected at about 100 minutes from these sums, against the 120-minute limit, because every run is single-threaded and no single run is longer than 13 minutes.

| Bench | Runs | CPU minutes | Projected minutes on 2 cores |
|---|---|---|---|
| column (30 samples at five corners) | 150 | 97.2 | 48.6 |
| macro (five corners) | 5 | 51.7 | 25.9 |
| fault taps_swapped (taps at five corners and the nominal runs) | 6 | 12.2 | 6.1 |
| taps | 5 | 9.6 | 4.8 |
| macro_standby (tt, ff_hot) | 2 | 8.8 | 4.4 |
| sa_offset (30 samples at tt and four nominal corners) | 30 | 7.1 | 3.6 |
| macro_rw | 1 | 6.9 | 3.5 |
| fault large_outputs_swapped | 31 | 5.7 | 2.9 |
| cell_snm | 5 | 0.1 | 0.1 |
| total | | 199.3 | 99.7 |

One whole-macro run at ss_cold took 10.0 CPU-minutes before the CI run was wired (`signoff sim signoff/cupsenseram.toml macro --corner ss_cold`), and a macro run is 10 to 12 CPU-minutes a corner, over the 8 minutes that the design review budgeted.
