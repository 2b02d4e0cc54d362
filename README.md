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

Every figure below is on the schematic (hand-written transistor netlists with estimated wire loads and junction areas, the kit's models in ngspice); no block is drawn yet. RESULTS_TABLE

## Set-up

```
make          # generated netlists and the co-simulation builds
make test     # unit tests of the measurement scripts, signoff run on every configuration, then signoff/pending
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

CPU_TABLE
