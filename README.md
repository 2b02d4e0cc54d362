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

The macro rows below are on the schematic (hand-written transistor netlists with estimated wire loads and junction areas, the kit's models in ngspice). The column read path (colread) is drawn (layout/colread.tcl) and signed off on its own in signoff/colread.toml, where large_sa_offset is judged on its extraction. The macro configuration keeps the colread schematic, because the first drawn colread, extracted inside the array, still misses several rows (doc/notes/colread.md), and that move is on the pending list. Every figure comes from one clean-clone run of `.ci/run` on commit 5f0895d (8 cores, verdicts SIGNOFF PASS for colread and SIGNOFF OPEN for cupsenseram) unless a row names another run.

| Row | Limit | Value | Corner | Status |
|---|---|---|---|---|
| read_energy | at most 6 pJ a word | 5.00 pJ | tt | met on the schematic |
| access_time | at most 12 ns | 2.98 ns (1.36 to 2.98) | worst ss_cold, all five | met |
| supply_current, 10 MHz write and read | at most 40 uA | 32.7 uA | tt | met |
| standby_leakage | at most 100 nA | 27.0 nA | tt | met |
| large_sa_offset, sigma of 30 samples | at most 12 mV | 5.88 mV on the schematic, 6.21 mV extracted (signoff/colread.toml) | tt | met |
| read_after_calibration, 30 samples | 0 | 0 in all 150 column runs | all five | met on the schematic; the drawn colread fails it inside the array (pending) |
| read_snm | at least 100 mV | 355 mV (355 to 440) | worst sf_hot | met |
| function_typical | 0 errors | 0 | tt | met |
| function_corners | 0 errors | 0 | all five | met |
| model_read_energy | at most 15% | not built | | pending |
| calibration_logic, reset_unknowns | 0 | not built | | pending |
| flow rows of the controller | 0 violations, slack at least 0 | not built | | pending |
| small_sa_selected (stretch) | at least 0.7 | 1.0 | tt, 30 samples | met |
| standby_leakage_hot (stretch) | at most 1.5 uA | 2.20 uA | ff_hot | missed |
| tap_ratio (project) | at most 0.45 | 0.342 (0.214 to 0.342) | worst ss_cold | met |
| tap2_swing (project) | at least 120 mV | 176 mV (176 to 232) | worst fs_cold | met |
| close_swing (project) | at most 400 mV | 333 mV (279 at fs_cold) | fs_cold, ss_cold | met |
| sae_width (project) | at least 1.0 ns | 2.51 ns (3.25 at ss_cold) | fs_cold, ss_cold | met |
| column_tap2_swing (project), 30 samples | at least 120 mV | 203 mV (203 to 254) | tt | met |
| select_bus_order (project) | 0 | 0 | all five | met |

Read energy at the other corners in the same run was 3.93 pJ (ss_cold), 6.60 pJ (ff_hot, at 1.98 V), 3.98 pJ (fs_cold) and 4.01 pJ (sf_hot). The planted faults (large amplifier outputs swapped, tap1 and tap2 swapped, and in the layout a common-centroid gate on the wrong input) were all caught in the same run.

With the drawn colread extracted inside the macro and the column slice, a clean-clone run of commit e9c6f1b gave read_energy 11.69 pJ, supply_current 53.66 uA, function errors at ss_cold (7) and ff_hot (14) and read failures in every column sample at ss_cold and sf_hot, with large_sa_offset at 6.21 mV. Its nets are tens of micrometres long in a single column of devices 172 um tall and 8.21 um wide, and they carry about 320 fF of wiring. A compact layout and a node restore sized for it come next.

## Set-up

```
make          # generated netlists and the co-simulation builds
make test     # unit tests of the measurement scripts, signoff run on every configuration, then signoff/pending
make generate # only after changing a generator: types the committed netlists, harness and stimulus out again
```

Required tools: `signoff` (the project's sign-off command, `signoff help`), ngspice 45 with XSPICE and the Icarus d_cosim bridge (ivlng), Icarus Verilog 13, Magic, Netgen and KLayout for the drawn colread, tclsh 8.6 with tcllib, make, and the sky130A kit under $PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints after each run.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; sram_array and cupsenseram_core are typed out by scripts/gen_array.tcl and scripts/gen_core.tcl |
| layout/ | the Magic Tcl script that draws colread from the kit's device generators, and the script for its picture |
| rtl/ | cupsenseram_cal, the calibration controller |
| tb/ | the whole-macro bench module for d_cosim and its generated preset table |
| benches/ | ngspice decks, the column slice and the generated stimulus and harness |
| scripts/ | generators and the Tcl post scripts (wave.tcl, snm.tcl, column_post.tcl, macro_post.tcl) |
| tests/ | tests of the post scripts and of the offset search, with their inputs in tests/cases/ |
| signoff/ | the configurations (cupsenseram, colread), the locked limits (byte-equal copies) and the pending list |
| sweeps/ | the configuration of the runs outside CI (make column-both-states, make crossings) |
| doc/ | datasheet, design review, design notes with every design failure met |

## CPU time

CI is bounded by memory as much as by CPU. A whole-macro run holds 3.5 GB and a column run 0.83 GB, so `make test` starts at most as many runs at once as the available memory holds whole-macro runs of 3.6 GB, capped at one a core and at 20 GB (scripts/jobs.tcl): five runs on an 8-core, 24 GB machine.

The clean-clone run of `.ci/run` on commit 5f0895d took 39.2 minutes on 8 cores and 178 CPU-minutes of user time (`/usr/bin/time -v`), and its largest process held 3.55 GB. The table sums each bench's runs from their start and end times in that run, so a run that shared the machine with four others counts its slower time.

| Bench | Runs | CPU minutes | Peak memory a run |
|---|---|---|---|
| column (30 samples at five corners) | 150 | 96.7 | 0.83 GB |
| macro (five corners) | 5 | 44.6 | 3.5 GB |
| sa_offset in colread.toml (30 samples at tt, extracted) | 30 | 10.0 | 0.1 GB |
| sa_offset in cupsenseram.toml (30 samples at tt) | 30 | 8.7 | 0.1 GB |
| macro_standby (tt, ff_hot) | 2 | 7.0 | 3.5 GB |
| fault large_outputs_swapped | 30 | 4.9 | 0.1 GB |
| macro_rw | 1 | 4.6 | 3.5 GB |
| taps (five corners) | 5 | 2.1 | 0.83 GB |
| fault taps_swapped | 5 | 2.1 | 0.83 GB |
| cell_snm | 5 | 0.1 | 0.1 GB |
| total | | 180.7 | |

On 2 cores this projects to about 90 minutes, against the 120-minute limit; the longest single run is a whole-macro run of about 9 minutes. Peak memory by bench is from single development runs measured with `/usr/bin/time -v` (doc/notes/integration.md). The clean-clone run of commit e9c6f1b, with the drawn colread extracted inside the macro, took 206 CPU-minutes, and the machine's used memory peaked at 20.7 GB there, sampled every 5 s, with `make crossings` running beside it.

The sweeps outside CI are `make column-both-states` (60 column runs of about 80 s, three at once) and `make crossings` (doc/notes/crossings.md).
