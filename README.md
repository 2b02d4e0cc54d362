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

CI is bounded by memory as much as by CPU. A whole-macro run holds 3.47 GB and a column run 0.83 GB, so `make test` starts at most as many runs at once as the available memory holds whole-macro runs of 3.6 GB, capped at one a core and at 20 GB (scripts/jobs.tcl): five runs on an 8-core, 24 GB machine, 17.4 GB at most.

The figures below are from development runs on commit a4b0167, not from a CI run, and a clean-clone CI run will replace them. Each run was timed alone with `/usr/bin/time -v signoff sim signoff/cupsenseram.toml BENCH --corner tt` (with `--samples 0` for column and sa_offset) on a shared 8-core machine, and the CPU of a bench is that time multiplied by its number of runs in CI. Runs that share a machine run slower: the last CI run, with eight at once, took 71 s a column run against 33 to 36 s alone here.

| Bench | Runs in CI | CPU a run | CPU minutes | Peak memory a run |
|---|---|---|---|---|
| column (30 samples at five corners) | 150 | 34 s | 85.0 | 0.83 GB |
| macro (five corners) | 5 | 486 s | 40.5 | 3.47 GB |
| macro_standby (tt, ff_hot) | 2 | 230 s | 7.7 | 3.47 GB |
| macro_rw | 1 | 250 s | 4.2 | 3.47 GB |
| fault taps_swapped (taps at five corners and the nominal run) | 6 | 66 s | 6.6 | 0.83 GB |
| sa_offset (30 samples at tt and four nominal corners) | 34 | 11.4 s | 6.5 | 0.10 GB |
| fault large_outputs_swapped | 31 | 11.4 s | 5.9 | 0.10 GB |
| taps | 5 | 66 s | 5.5 | 0.83 GB |
| cell_snm | 5 | 1.7 s | 0.1 | 0.10 GB |
| total | | | 162.0 | 17.4 GB at five whole-macro runs |

On 2 cores this is about 81 minutes if the runs kept their single-run speed, against the 120-minute limit; the longest single run is a macro run, about 8 minutes (486 s at tt and 430 s at ss_cold). A column run spends about 9 s reading the netlist and the kit's models, under 1 s on its operating point and about 24 s in the transient (doc/notes/column.md), so it was not shortened.

The sweeps outside CI are `make column-both-states` (60 column runs of about 80 s, three at once) and `make crossings` (doc/notes/crossings.md).
