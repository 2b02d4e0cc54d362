# Row decoder and timing control

Every figure in this note is from the schematic: the hand-written netlists with estimated wire loads, simulated in ngspice with the kit's models; no block is drawn or extracted. A figure that names no run comes from a development run during the design of the block, on the deck its section describes, at tt unless a corner is given. A deck under build/ was a development copy and is not kept, and such figures were not run again in CI; the figures that CI reproduces are in the README's results table, with the run that made them.

## Design

The row decoder latches a0 to a3 in four master-slave flops, predecodes them in two 2-to-4 NAND2 groups and opens one of 16 wordlines through a NAND3 (predecode A, predecode B, wlend) and an inverter sized for about 25 fF. A seventeenth driver of the same sizes, with its predecode inputs tied high, drives wl_rep whenever wlen is high. wlen and wlend rise together, and in a write they also fall together.

timing_ctrl latches en, we and cal on the rising clock edge. The en flop is the access flop act, and the end of the delay chain (done) clears its master and slave together. A reset while clk is still high therefore holds, and a flop that powers up set runs one access and clears itself. pch_b rises two stages after act and falls after act_dd, so it falls behind sae. wlen waits for act_dd so that the predecoders have settled before any wordline opens.

sae comes from an AOI222 gate and a three-stage driver skewed for the rising edge. Its terms are tap1 with cal_l, tap2 with a read, and sae itself with act, which holds sae after wlen has closed the replica row. wlen falls two stages after the AOI output, level with sae, through a NAND with a standard-Vt PMOS. pge still falls two stages after the second driver stage.

In a read the data wordlines close ahead of wlen. wl_rep sets a latch (NAND2 with a 2 um NMOS, so it trips early on the rising replica line) and act_dd clears it. The latch output and wlenb meet in a NOR (3 um NMOS, 8 um standard-Vt series PMOS) that drives wlend into the 16 data rows. wlen itself keeps following saen and drives only the replica row and tap1, so tap2, the sae hold term and the write tap see the same replica row as before. Closing wlen directly from wl_rep would ring, because wl_rep is wlen through the replica driver. At tt wl_rep reaches half supply 1.07 ns after the clock, the latch 100 ps later, and the selected wordline falls through half supply about 110 ps after sae.

The write-driver flops run on wclk, not clk. A latch in timing_ctrl, transparent while clk is low, holds NAND(en, we), and wclk is clk ANDed with it (NAND2 and a 1/4 um standard-Vt inverter for about 38 fF), so wclk pulses only in a write cycle. The gate delays the clock edge at the write-driver master by 85 ps at ff_hot to 156 ps at ss_cold. Each write_driver therefore passes d through three inverters instead of one, the middle one with 0.8 um channels, so that the complement of d reaches the master well after the clock has closed it (see Hold at the pins). The first version had 0.4 um channels, which gave 7 to 53 ps of margin with d changing at the clock edge in a build-only deck with timing_ctrl, one write_driver and 37 fF on wclk.

For a write, a latched write stop at the end of the long-channel chain closes wlen and wde and raises done directly. act_dd clears the stop latch, so done falls a few stages after act. A read raises done through eight stages behind sae. Both chains are long only on the device that switches on the forward edge, so each recovers within about 1.2 ns at ss_cold and the next access cannot see a stale tap.

## Taps

We could not reach a tap1 ratio under 0.45 with both taps on the replica chain. The AOI and the sae driver take about 170 ps at tt from their input to sae, which is already more than the whole tap1 window at about 1.5 mV/ps. With tap1 at the far end of wl_rep the tap1 swing was 216 mV at tt. tap2 is therefore the far end of wl_rep itself and tap1 is wlen delayed by two inverters, which fires ahead of the wordline by about the decoder delay. The 0.6 um PMOS of the second inverter sets the tap1 swing and is sensitive (0.42 um gave 125 mV, 1.0 um gave 53 mV at tt).

The tap1 trim is now a 0.5 um PMOS, because wlen carries only the replica row and rises earlier than the data wordlines.

Results of `signoff sim signoff/cupsenseram.toml taps --corner CORNER` on the schematic (commit 5df7b15, without mismatch, one column slice with the real colread and write_driver and a column of 16 sram_cell instances). The swing at close is taken as the data wordline falls through half supply, and the sae width is the high time of sae, both in the tap2 read.

| Corner | tap1_swing_mv | tap2_swing_mv | tap_ratio | close_swing_mv | sae_width_ns | clk to wl (ns) | clk to sae (ns) | clk to pch_b fall (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 66.4 | 218.2 | 0.304 | 331 | 2.08 | 1.052 | 1.251 | 2.799 |
| ss_cold | 79.9 | 223.9 | 0.357 | 326 | 3.26 | 1.698 | 2.013 | 4.467 |
| ff_hot | 50.5 | 229.9 | 0.220 | 356 | 1.55 | 0.807 | 0.961 | 2.111 |
| fs_cold | 43.6 | 175.2 | 0.249 | 273 | 2.51 | 1.278 | 1.512 | 3.424 |
| sf_hot | 66.5 | 226.8 | 0.293 | 329 | 2.64 | 1.315 | 1.576 | 3.551 |

The delays are those of the tap2 read, from the clock at 50% to the signal at 50%. The rows close_swing (at most 400 mV) and sae_width (at least 1.0 ns) are judged at fs_cold and ss_cold. The largest swing at close is at ff_hot, 356 mV.

The taps bench runs with a 50 ps maximum step and trtol=1 (26 s of CPU at tt, against 61 s with a forced 5 ps step). At tt it gave tap1 69.9 mV, tap2 220.9 mV and ratio 0.316 against 70.2 mV, 221.1 mV and 0.317 with the 5 ps step, on the design before the close latch. A 50 ps step at the default trtol gave 96.6 mV for tap1 and was not used. On commit 5df7b15 a build-only copy of the bench with the forced 5 ps step (`signoff sim build/h1/dev.toml ta --corner tt`) gave 66.3 mV, 217.5 mV, ratio 0.305, 331 mV at close and a 2.06 ns sae width, against 66.4 mV, 218.2 mV, 0.304, 331 mV and 2.08 ns from the bench.

## Read energy

We split the supplies of timing_ctrl and row_decoder by stage group in a copy of the one-column energy deck (build/energy_timing/energy_split.sp, generated by split.tcl there) and integrated them over the read of word 2 at tt. The three global lines take most of the energy, and their own load sets a floor near 0.9 pJ (270 fF at 1.8 V), so the 1.0 pJ goal for the whole block cannot be reached with these line loads.

| Group | Read energy at tt (pJ) |
|---|---|
| pch_b output stages (105 fF line) | 0.445 |
| pge gate and driver (75 fF line) | 0.374 |
| sae output stage (90 fF line) | 0.362 |
| long replica stages (write tap only) | 0.200 |
| act flop | 0.158 |
| sae first two stages | 0.154 |
| wlen driver and gates | 0.240 |
| done delay | 0.121 |
| decoder address flops | 0.180 |
| decoder replica driver | 0.143 |
| decoder row drivers | 0.122 |
| decoder predecode | 0.064 |

Attempts, energy of the read of word 2 at tt from the split deck:

- The long replica stages toggled on every read although only the write stop uses them. The second chain stage is now a NOR with welb, which holds the long stages idle during reads, and a write starts from that same idle state. timing_ctrl fell from 2.34 to 2.13 pJ, and the write cycle rose from 2.40 to 2.45 pJ. Taps were unchanged (tap_ratio 0.358 at tt and fs_cold).
- Smaller sae driver (last stage 1.2/10 um instead of 2/16 um, middle stage 2.5/0.6 um instead of 4/1 um). It saved a further 0.07 pJ, but sae came about 20 ps later and both taps gained about 25 mV. tap_ratio rose to 0.421 at tt and 0.434 at ss_cold, too close to 0.45, so we reverted it.
- The second pch_b stage drove the output stage at a fanout of one. At 1.5/3 um it saves 0.035 pJ (2.10 pJ in all) without moving the taps.

- The wordline closed about 260 ps after sae at tt, and the bitline swing grew from about 240 mV at sae to 716 mV, which every column's precharge must restore. wlen now falls from the AOI output instead of the second sae stage, and the decoder's wlen PMOS and row inverter NMOS are larger (see Design). At fs_cold the tap2 read now ends at 425 mV, against 228 mV at sae. From `signoff sim build/energy/dev.toml energy --corner tt`, e_vcol fell from 0.172 to 0.152 pJ (0.33 pJ over 16 columns), e_vtim rose from 2.10 to 2.14 pJ and e_vdec from 0.515 to 0.517 pJ. The extra NAND on the AOI output delays sae, so clk to sae at tt rose from 1.149 to 1.232 ns and the tap2 swing from 192 to 221 mV.
- With the done chain skewed at 0.35 um, sae to done at tt fell from 0.81 to 0.72 ns, so its long devices are now 0.4 um to keep the time for the large amplifier.
- A first version of that NAND had a 1.0 um NMOS. It delayed wlen, and so every wordline, by 84 ps at tt, and it was widened to 2.0 um.

- The data wordlines now close from the wl_rep latch (see Design). In the first version the latch NAND had a 0.84 um hvt PMOS driving the 12 um NOR input, and the latch output took 250 ps to rise, so the wordlines still closed on wlen. A standard-Vt 2 um PMOS in the latch, a 2 um NMOS in the set NAND and a standard-Vt NOR brought the latch to 100 ps after wl_rep. A 2.5 um NMOS in the row inverter gained only 12 ps on the close and cost 14 ps on the opening, so the row inverter stays at 1.5 um.
- wlen first kept its 4/6 um driver for the replica row alone, so it rose earlier than wlend and tap1 fell to 45 mV at tt. A 0.5/0.42 um driver that matched the old wlen timing delayed wl_rep, and with it the close latch, and the swing at close rose to 433 mV. wlen now has a 0.5/0.8 um driver and the tap1 trim PMOS went from 0.6 to 0.5 um.
- pch_b and pge drive lighter lines (precharge pull-ups of 0.5 um and minimum pge inputs in colread), so their output stages are 2/4 um, the stages ahead of pch_b 0.5/1 and 1/2 um, and the pge NAND3 2/1.4 um. The sae driver is unchanged: it was sized for about 110 fF, which is what the lighter sae line comes to (16 columns of 5.0 um of gate at 1.3 fF/um and 12 fF of wire).

These figures come from a build-only one-column deck (build/h1/energy.sp, the taps stimulus with colread and write_driver on their own supply, integrated from 21 to 36 ns over the tap2 read) with `signoff sim build/h1/dev.toml energy --corner tt`. Its macro estimate, the slice's supply plus 15 times the column supply, fell from 6.94 pJ (commit 8559423) to 6.50 pJ. It overstates the macro figure by about 0.9 pJ, because its own column fires the large amplifier and the slice's line loads are estimates, so only its changes are used.

We left the flops and the address path of the decoder alone. The address flops switch because the address changes, and the other decoder stages drive real wordline load, so none of them offered a cheap saving.

## Loads of the drawn colread

With the drawn colread the array's column pitch is 19.6 um (scripts/column_pitch.tcl), and each column adds its own extracted tracks to the global lines. The lines and the drivers that were sized for them:

| Line | Load before | Load now | Driver now |
|---|---|---|---|
| a wordline (16 cells) | about 25 fF | about 68 fF | inverter 4.0/6.5 um, NAND3 unchanged at 1.26/0.84 um |
| sae | about 110 fF | about 440 fF | 1.0/6.0, 12/2 and 4/48 um stages |
| pch_b | about 80 fF | about 210 fF | 1.6/3.2 and 5/10 um stages |
| pge | about 50 fF | about 220 fF | NAND3 4/2.8 um, inverter 8/12 um |
| wde | about 105 fF | about 160 fF | inverter 4.5/9 um |
| wclk | about 37 fF | about 92 fF | NAND2 4/2 um, inverter 2.5/10 um |
| cal_l | about 75 fF | about 175 fF | 3/6 um |
| clk (pin to the decoder and timing flops) | about 73 fF | 10 fF | the bench's library buffer (buf_4) |

Each step was checked with `signoff sim signoff/cupsenseram.toml taps --corner CORNER --samples 0` at the five corners (development runs):

- The heavier wordlines alone, on the old drivers, rose so slowly that the bitlines had 8 mV at tap1 at fs_cold (tap_ratio 0.05).
- The wordline driver sized for 68 fF, with the old sae driver on the 4x heavier sae line, moved the taps the other way: tap1 158 mV and tap_ratio 0.68 at fs_cold, 0.79 at ss_cold, because the late sae edge adds to both windows.
- The sae driver at three times its old size gave tap_ratio 0.50 at ss_cold with the 0.5 um tap1 trim, 0.23 with 0.84 um and 0.35 with 0.64 um.
- A wlend NOR at twice its size opened the data wordlines ahead of the replica and raised the swing at close to 452 mV at ff_hot (limit 400 mV), so it stays at 3/8 um.
- The wordline drivers first had their NAND3 doubled as well (2.52/1.68 um). That loaded wlend and the predecoders 1.5 to 2 times more than they were timed for, so the data wordlines opened only about 0.2 ns ahead of wl_rep and its close latch. One whole-macro run at ss_cold then read 0000 in two reads that followed writes (errors = 16, every column at once, with sae firing), and a rerun of the same deck with more nodes saved read everything right, which points at a race. The NAND3 is back at 1.26/0.84 um, which made the wordlines later against tap1 (9.6 mV at fs_cold with the 0.64 um trim), and the tap1 trim is now 0.5 um: tap_ratio 0.28 at ss_cold, 0.20 at tt, 0.12 at fs_cold. A 0.42 um trim gave 0.41 at ss_cold, too close to 0.45. The ss_cold macro run with the restored NAND3 still gave errors = 16, in two other reads right after writes, so the decoder load was not the cause. We first suspected a race between the data wordline and its close latch, but the cause was the hold of the write-driver flops (see Failures met): the failing reads returned what the writes had stored.
- A pge inverter with a 4 um PMOS opened the pass gates too late for the calibration read at ff_hot (see doc/notes/colread.md). With 12 um the swing at tap2 falls to 134 mV at fs_cold, because the drawn amplifier nodes load the bitline for longer.

## Hold at the pins

The whole-macro harness drives every input through a library buffer and changes it to its complement 0.2 ns after the source clock edge. At the pins that is 0.2 ns less the extra delay of the clk buffer, which carries the macro's whole clock load. `make hold-margins` (benches/hold.sp, one column slice without mismatch, library buffers as in the harness) writes 1 to word 5 and reads it back, and takes the time from each input flop's master closing to the complement reaching the master's input. It runs outside CI. Development run on the design of this section, `make hold-margins`, margins in ps:

| Corner | clk pin to d pin | write driver (d) | address (a0) | en | we in the write | we in the read | smallest |
|---|---|---|---|---|---|---|---|
| tt | 171.2 | 189.1 | 161.9 | 174.4 | 173.9 | 141.4 | 141.4 |
| ss_cold | 173.2 | 178.7 | 153.2 | 169.8 | 169.4 | 109.3 | 109.3 |
| ff_hot | 165.2 | 200.0 | 168.8 | 172.8 | 172.7 | 153.3 | 153.3 |
| fs_cold | 164.8 | 154.4 | 146.9 | 153.9 | 153.6 | 137.9 | 137.9 |
| sf_hot | 167.9 | 209.8 | 168.4 | 180.2 | 179.8 | 118.9 | 118.9 |

The row input_hold_margin in sweeps/sweeps.toml asks for at least 50 ps at every corner, and hold_write_read for the write and the read to have worked. Each flop is taken on one edge only: d, a0, en and we falling after the write, we rising after the read. With the 0.4 um middle stage in the write driver its margin was 57.8 ps at ss_cold, 58.4 ps at fs_cold and 100.9 ps at tt (same target, development run).

## Failures met

- Static current of 208 uA at the operating point. The 31 load cells on wl5 and wl_rep had no .ic and settled at mid-rail. Every cell in the bench now has an .ic.
- cal_l came out inverted (three inverters after the flop). The first read in the bench then fired the large amplifier. The cal_l driver now starts from the flop output.
- The first done delay used 1 um channels and took 4 ns at tt. It now uses 0.35 um channels.
- wlen rose before pch_b while it waited on act_d only. It now waits on act_dd.
- Parameter names ln and lp in a subcircuit are read as the ngspice function ln and fail. They are lenn and lenp.

- The column bench (8 ns period) failed at ss_cold and fs_cold with no sae in the read at 10 ns. The write stop held until the symmetric long stages had recovered (about 12.3 ns at ss_cold), and done then held act in reset across the 10 ns edge. The write stop now raises done directly and act_dd clears it, and both delay chains recover fast. At fs_cold the write tap comes 2.0 ns after wl_rep (it was 2.7 ns), while the cell flips 0.12 ns after its wordline rises, and done falls 4.6 ns after the write's edge.
- At ss_cold the column bench then fails one read (read_failures = 1, word 15 at 154 ns). sae stays high until about 5.4 ns after the edge, because its driver is slow to fall, and sel changes at 158 ns while the small amplifier's result is still being taken. The large amplifier then fires on precharged nodes and q flips. sel is not latched, and in the macro it is static after calibration. The column bench now moves sel only after an idle cycle, as the controller does, and the datasheet requires sel to change only while no access is active.

- The first whole-macro run with the write clock gate and the close latch (the design before the lighter pch_b and pge drivers, tap1 trim 0.45 um) read wrong data in 8 of 17 reads at tt: `signoff sim signoff/cupsenseram.toml macro --corner tt` gave errors = 71, fire_errors = 0 and read_energy_pj = 5.552. The reads from 310 to 590 ns failed and the later reads were correct. The same design with the lighter drivers and a 0.5 um tap1 trim passed (errors = 0). A 320 ns debug copy with the lighter drivers and the 0.45 um trim read correctly at 310 ns, with clean wordlines and the right bitline pairs. The cause of the first failure was not found, so it is an open risk.

- Standby leakage at ff_hot rose from 1.81 to 2.20 uA with the write clock gate and the close latch (`signoff sim signoff/cupsenseram.toml macro_standby --corner ff_hot`), and at tt from 24.2 to 27.1 nA. The standard-Vt PMOS of the wclk inverter, the wlend NOR and the close latch NAND are off in standby. They have not yet been changed to hvt, because each sets a timed edge (the write-clock hold, the wordline opening and the close).

- With the drawn colread in the macro, the ss_cold run read 0000 for words 4 and 7 (errors = 16) and the fs_cold run 0069 for word 6 (errors = 4), in the clean-clone CI run of commit 196f611. Each failing word had been written with the right data at the pins, and every read in the bench comes right after a write of its complement to the word with a3 flipped, so we first suspected two rows open at once. A copy of the ss_cold deck with the decoder, wordline, bitline and write-driver nodes saved (`signoff sim` on a build-only copy) showed one row open in every access, and that the write of word 4 at 185 ns had stored 0 in column 8: the write-driver flop had taken the complement of d. The core still carried the clk line of the first cut, 72.7 fF as if clk crossed all 16 columns to reach the write-driver flops, which have run on wclk since the write clock gate. That load slowed the clk pin so much that the inputs changed about 0.1 ns before it reached half supply at ss_cold. clk now runs only from its pin beside the timing block to the decoder and timing flops (10 fF in the core and in the column slice), and the write driver's middle data stage is 0.8 um long. Copies of the macro deck with the 10 fF line alone (middle stage still 0.4 um, build-only, with extra nodes saved) read all 17 words at ss_cold and fs_cold (errors = 0, access 4.62 and 3.48 ns, read energy 8.82 and 8.85 pJ).

## Not yet done

- The address and control flops have been run in the macro bench with every input valid only from 1.0 ns before to 0.2 ns after the edge, at the five corners of the CI run, and their margins at that hold are measured by `make hold-margins`. A hold shorter than 0.2 ns at the source has not been run.
- A write followed by a write at an 8 ns period has not been run.
