# Row decoder and timing control

Every figure in this note is from the schematic: the hand-written netlists with estimated wire loads, simulated in ngspice with the kit's models; no block is drawn or extracted. A figure that names no run comes from a development run during the design of the block, on the deck its section describes, at tt unless a corner is given. A deck under build/ was a development copy and is not kept, and such figures were not run again in CI; the figures that CI reproduces are in the README's results table, with the run that made them.

## Design

The row decoder latches a0 to a3 in four master-slave flops, predecodes them in two 2-to-4 NAND2 groups and opens one of 16 wordlines through a NAND3 (predecode A, predecode B, wlend) and an inverter sized for about 25 fF. A seventeenth driver of the same sizes, with its predecode inputs tied high, drives wl_rep whenever wlen is high. wlen and wlend rise together, and in a write they also fall together.

timing_ctrl latches en, we and cal on the rising clock edge. The en flop is the access flop act, and the end of the delay chain (done) clears its master and slave together. A reset while clk is still high therefore holds, and a flop that powers up set runs one access and clears itself. pch_b rises four stages after act and falls after both act_dd and sae have fallen. wlen waits for act_dd so that the predecoders have settled before any wordline opens.

A read samples in three steps (see Sampling order). The AOI222 sample gate fires on tap1 with cal_l or on tap2 in a read, and pge falls two stages later, which cuts the selected amplifier from its bitlines. The tail line sae rises a set delay after that, and pch_b cannot fall again until sae has. wlen falls two stages after the AOI output through a NAND with a standard-Vt PMOS.

In a read the data wordlines close ahead of wlen. wl_rep sets a latch (NAND2 with a 2 um NMOS, so it trips early on the rising replica line) and act_dd clears it. The latch output and wlenb meet in a NOR (3 um NMOS, 8 um standard-Vt series PMOS) that drives wlend into the 16 data rows. wlen itself keeps following saen and drives only the replica row, so tap2 and the write tap see the same replica row as before. Closing wlen directly from wl_rep would ring, because wl_rep is wlen through the replica driver.

The write-driver flops run on wclk, not clk. A latch in timing_ctrl, transparent while clk is low, holds NAND(en, we), and wclk is clk ANDed with it (NAND2 and a 1/4 um standard-Vt inverter for about 38 fF), so wclk pulses only in a write cycle. The gate delays the clock edge at the write-driver master by 85 ps at ff_hot to 156 ps at ss_cold. Each write_driver therefore passes d through three inverters instead of one, the middle one with 0.8 um channels, so that the complement of d reaches the master well after the clock has closed it (see Hold at the pins). The first version had 0.4 um channels, which gave 7 to 53 ps of margin with d changing at the clock edge in a build-only deck with timing_ctrl, one write_driver and 37 fF on wclk.

For a write, a latched write stop at the end of the long-channel chain closes wlen and wde and raises done directly. act_dd clears the stop latch, so done falls a few stages after act. A read raises done through eight stages behind sae. Both chains are long only on the device that switches on the forward edge, so each recovers within about 1.2 ns at ss_cold and the next access cannot see a stale tap.

## Sampling order

colread has no gate of its own between pge, sae and the amplifiers: each pass-gate enable is NAND(pge, select), each tail sits directly on sae above a static select device, and the amplifier nodes precharge from pch_b through one PMOS each, with no series switch. timing_ctrl therefore orders the three lines for every column at once.

- The AOI output saen falls on the tap. Its inverse samp holds it low with act, so the sample survives wlen closing the replica row.
- pge = NOT(NAND3(act_d, welb, saen)), with a standard-Vt NAND3 (2.0/2.5 um) and a 6/6 um inverter. pge falls two stages after saen, and the pass-gate enables in the columns rise one stage later. pge rises with act_d, two stages after act, because welb settles one stage after the we flop, and in a write pge then never rises, not even as a glitch.
- sae rises four stages after samp: an inverter with a 0.5 um NMOS, one with a 0.35 um PMOS, a NAND2 with act_d and a 3/14 um inverter. The two long-channel devices set the interval from the cut-off to the tail and are the trim for it. act_d in the NAND2 ends sae two stages after act_d falls.
- pch_b comes from NOR3(act, act_dd, sae), so it falls only after sae is low, at every corner and whatever the load on either line.

We take the cut-off instant as the selected amplifier's enable rising through 0.8 of vdd and the tail on from sae rising through 0.2 of vdd. The taps bench prints the interval between them (cut_to_tail_ps, the smaller of the tap1 and tap2 reads), and the project row cut_to_tail asks for at least 30 ps at fs_cold and ss_cold. It also prints the time from sae falling through 0.2 of vdd to pch_b falling through 0.8 of vdd (tail_off_to_precharge_ps).

tap1 is now taken from wlenq, two stages ahead of wlen, through an inverter and a 0.42 um PMOS with a 0.2 um channel. The swing at the cut-off instant includes the time from the tap to the cut-off (about 0.4 ns at fs_cold), so a tap on wlen gave a tap_ratio of 0.83 to 0.85. The trim is sensitive: at ss_cold a 0.15 um channel gave 0.18, 0.2 um 0.27, 0.25 um 0.42 and 0.3 um 0.64.

Results of `signoff sim build/dev.toml taps --corner CORNER` on commit e0d306a, where build/dev.toml is signoff/cupsenseram.toml without colread's layout key, so every block is the schematic (lean colread of 3d6b641, column pitch 6.0 um). Swings are at the cut-off instant, close at the data wordline falling through half supply, both in mV, and the times in ps or ns:

| Corner | tap1 | tap2 | tap_ratio | cut to tail (ps) | close | sae_width (ns) | tail off to pch_b (ps) | clk to sae (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 84.8 | 323.0 | 0.263 | 64.9 | 314 | 1.44 | 204 | 1.563 |
| ss_cold | 80.9 | 302.4 | 0.267 | 124.7 | 296 | 2.25 | 344 | 2.500 |
| ff_hot | 50.7 | 345.2 | 0.147 | 44.0 | 333 | 1.08 | 163 | 1.210 |
| fs_cold | 48.8 | 260.7 | 0.187 | 106.5 | 256 | 1.75 | 262 | 1.906 |
| sf_hot | 107.8 | 310.8 | 0.347 | 104.5 | 302 | 1.86 | 256 | 1.994 |

No stray wordline opened at any corner. The tap2 read's interval is the smaller one at every corner (tap1 read: 90, 158, 68, 131 and 140 ps in the same order).

The planted fault taps_swapped (tests/faults/taps_swapped.patch) now swaps the taps at the sample gate. With it the taps bench at tt gave tap_ratio 3.92 and a tap2 swing of 89 mV (`signoff sim` on a build-only configuration with the patched timing_ctrl), so tap_ratio still catches it.

In a write pge and sae stay below 10 mV (calibration writes of a whole-macro run at tt, build-only copy of the macro deck with the lines saved).

## Column and macro at tt

Schematic colread of 3d6b641, column pitch 6.0 um, commit e0d306a:

- `signoff sim build/dev.toml column --corner tt --samples 2`: read_failures = 0 and selection_errors = 0 in both samples, smallest tap2 swing at sae 310 and 320 mV. Calibration kept the small amplifier in one of the two samples (small_selected 0.5), which the failure below explains. The same command at fs_cold and ss_cold also read without a failure (smallest tap2 swing at sae 254 and 321 mV), again with small_selected 0.5.
- `signoff sim build/devmacro.toml macro --corner tt`, where build/devmacro.toml is build/dev.toml with the macro bench on a build-only copy of benches/macro.sp whose fire check reads the large amplifier's pass-gate enable (pg_l_b) instead of the removed sae_l: data_errors = 0 in 17 reads, fire_errors = 0, access 2.047 ns, read energy 5.312 pJ. sel_errors = 14, so function_typical fails: calibration kept the small amplifier in columns 7 and 12 alone, where the bench's own planted error turned a wrong read into a right one. The run held 3.16 GB and took 6.3 minutes.
- The same run with the out_latch change of the failure below (build-only copy of out_latch.spice, `signoff sim build/devmacroC.toml macro --corner tt`): errors = 0 (sel, data and fire), access 2.019 ns, read energy 4.995 pJ.

## Taps before the lean colread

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

With the drawn colread in the macro (6.59 pJ at tt, commit 4715805) we split the two blocks again, stage by stage (doc/notes/read_energy.md, Timing control and decoder). Two changes went in at commit 26850da, and both were taken out again later (see Failures met):

- Only the rising edge of pch_b is timed (precharge off ahead of the wordline). Its falling edge starts the restore after sae has fallen and has several nanoseconds to spare, so the NOR3 PMOS went from 4.0 to 2.0 um, the second inverter's PMOS from 2.2 to 1.1 um and the output NMOS from 3.3 to 1.65 um. This saved 23 fC in the pch_b group and 5 fC on act and act_dd. pch_b now falls 590 ps after sae at tt instead of 380 ps. The lighter NOR3 output also lets pch_b rise earlier (0.77 ns after the clock instead of 0.85 ns), and act, with less gate on it, opens the wordline about 20 ps earlier.
- The data wordline closed about 280 ps after it opened at tt, and the bitlines kept discharging until then. The close latch NAND now has a 5.5 um PMOS on its set input (2 um on the hold input) and the wlend NOR a 4.5 um NMOS, so at tt the wordline is open for 224 ps instead of 278 ps. The close group costs 23 fC more, but each column saves about 3.6 fC, and the swing at close in the taps bench fell from 437 to 382 mV at tt, from 380 to 334 mV at fs_cold and from 426 to 363 mV at ss_cold, which brings close_swing inside 400 mV at ss_cold. The larger NOR delays the rise of wlend by about 17 ps at ss_cold, so clk to wordline there is 1.80 ns against 1.84 ns before. This second change was taken out again at commit 1fc5e81 (see Failures met).

`signoff sim signoff/cupsenseram.toml taps --corner tt,fs_cold,ss_cold` (extracted colread) gave:

| Figure | Corner | Commit 4715805 | Commit 26850da |
|---|---|---|---|
| tap2_swing_mv | tt | 452.9 | 394.3 |
| | fs_cold | 386.2 | 335.7 |
| | ss_cold | 446.7 | 380.2 |
| close_swing_mv | tt | 437.1 | 382.2 |
| | fs_cold | 379.7 | 333.9 |
| | ss_cold | 425.5 | 362.6 |
| sae_width_ns | fs_cold | 1.749 | 1.722 |
| | ss_cold | 2.236 | 2.220 |
| tail_off_to_precharge_ps | tt | 232 | 359 |
| stray_wordlines | every corner | 0 | 0 |

On both commits the tap1 read gives a negative bitline difference at the cut-off, so tap_ratio and tap1_swing_mv are not printed, and cut_to_tail is negative (-220 and -202 ps at tt), because the drawn colread's pass gates cut off after the tail turns on. These rows wait for the colread change and were not judged here.

While it stood, the wider standard-Vt PMOS in the close latch was off in standby. The latch carries 7.5 um of standard-Vt PMOS against 4 um before, which a single-device operating point (build-only deck) puts at about 84 nA more at ff_hot (24 nA/um at 1.98 V and 70 C). macro_standby was not run on this commit.

The wordline load is now 33.8 fF, about half of what the row inverter was sized for, so we tried halving the row inverter (1.0/1.65 um) and the NAND3 (0.84 um, which also lightens wlend). The wordline pulse is too short for that: in the taps bench the wordline of the tap1 read peaked at 0.85 V and the tap2 read at 1.55 V, so the bench could not time the wordline, and we kept the old sizes (see Failures met).

We left the flops and the address path of the decoder alone. The address flops switch because the address changes, and the other decoder stages drive real wordline load, so none of them offered a cheap saving.

## Loads at the 6.0 um pitch

The column pitch is 6.0 um (scripts/column_pitch.tcl). That file holds every wire estimate, and gen_array.tcl, gen_core.tcl and gen_slice.tcl (which now types benches/column_slice.inc) take their loads from it. A global line is 16 pitches and 20 um into the timing block of met2 at 0.2 fF/um (23.2 fF). Each column adds its gates at 1.3 fF/um and, on colread's four lines, 3 fF for colread's own drawn wiring, which the schematic lacks. That 3 fF must go to zero once the benches simulate the extracted colread, which carries its own tracks.

| Line | Gate a column | Load in the core | Driver |
|---|---|---|---|
| wordline | 2 access gates, 1.15 fF | 33.8 fF (15.4 fF wire) | NAND3 1.26/0.84 um, inverter 2.0/3.3 um |
| pch_b | 3.10 um (precharge 0.5, 0.5, 0.42 and 4 node precharge of 0.42) | 136 fF | NOR3 0.84/4.0, then 0.42/0.84, 1.1/2.2 and 3.3/6.6 um |
| pge | 1.68 um (4 NAND inputs of 0.42) | 106 fF | NAND3 2.0/2.5, inverter 6/6 um |
| sae | 2.84 um (tails of 0.84 and 2.0) | 130 fF | see Sampling order, last stage 3/14 um |
| cal_l | 1.26 um (select NOR) | 97 fF | 0.5/1.0 and 1.6/3.2 um |
| wclk | 1.26 um | 49 fF | NAND2 2.2/1.1, inverter 1.4/5.5 um |
| wde | 1.26 um | 49 fF | NAND3 1.26/0.84, inverter 1.5/3.0 um |

The wclk and wde drivers were scaled with their loads (0.55 and 0.33 of the 19.6 um sizes), so that their edges, the write tap and the hold at the pins stay where they were. The hold bench of `make hold-margins`, run through a build-only copy of sweeps/sweeps.toml on build/dev.toml (schematic colread, commit e0d306a), wrote and read back at every corner, and its smallest margins were 147.3 ps (tt), 120.0 ps (ss_cold), 158.3 ps (ff_hot), 145.2 ps (fs_cold) and 127.7 ps (sf_hot), each on we in the read, against 141.4, 109.3, 153.3, 137.9 and 118.9 ps in the table of Hold at the pins.

## Loads of the first drawn colread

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

- With the lean colread, the first order put pge one stage behind saen through an hvt NAND3 and sae three stages behind saen. At fs_cold the pass-gate enable rose through 0.8 of vdd 176 ps after sae was at 0.2 of vdd, so the tail would fire into the bitlines, and sae fell after pch_b had started to fall (by 30 ps at fs_cold and 65 ps at tt), because pch_b fell a fixed number of stages after act whatever sae did. The NAND3 is now standard-Vt, the sae chain has two long-channel stages, and pch_b waits on sae through its NOR3.
- With the sae chain's second long stage at 0.5 um the interval was 165 to 193 ps at fs_cold and ss_cold, with that stage at 0.15 um -33 to -66 ps; 0.3 um gave 75 to 85 ps but 27.5 ps at ff_hot, so it is now 0.35 um (44 ps at ff_hot).

- The small amplifier cannot move the output latch away from its held state with the tap1 signal. In the whole-macro run at tt every calibration read returned the old q, and in a copy of the taps deck with q started at 0 the tap1 read left q at 0 with 85 mV and with 131 mV on the bitlines at the cut-off, while the amplifier nodes carried 54 mV of the right sign when the tail turned on. A slower sae edge (last PMOS 4 or 1.5 um instead of 14 um) did not help. The cause is in out_latch: each amplifier node sits on the NMOS next to the output of its NAND3. In the NAND whose output is low the whole stack conducts and that node sees the full channel of its 0.84 um NMOS, while in the other NAND the feedback device is off, the stack floats near vdd less a threshold and its node sees almost none. About 1 fF of the small amplifier's 5 fF node then depends on the stored bit, and the node that holds the old value falls more slowly as both nodes drop together. With each stack reordered (amplifier node at the bottom, the other amplifier's node in the middle, the feedback device next to the output) every node sees a full channel whatever is stored, and the toggling tap1 read and the whole-macro run at tt above both pass. The column bench with that change kept the small amplifier in 3 of 4 samples at tt (`signoff sim build/varC.toml column --corner tt --samples 4`, read_failures = 0). The change belongs to colread and was made only in build-only copies, so the committed schematic still has the fault.

- A row driver halved for the 33.8 fF wordline (inverter 1.0/1.65 um, NAND3 0.84 um) left the wordline pulse too short, because the replica row slows with the data rows and the close latch still trips on it: in the taps bench at tt the tap1 read's wordline peaked at 0.85 V and the tap2 read's at 1.55 V (1.43 and 1.79 V before), so the bench found no second rising wordline edge to time. The row driver keeps its sizes.

- An hvt hold PMOS of 0.84 um in the close latch NAND (commit 03bb07e), meant to take back the standby leakage of the wider latch, passed the taps bench at tt, fs_cold and ss_cold within 2 mV of commit 26850da, but the macro bench at tt gave sel_errors = 7 and read_energy_pj = 6.83 (`signoff sim signoff/cupsenseram.toml macro --corner tt`). The calibration reads sample at tap1, where the taps bench already gives a negative bitline difference with the drawn colread, so the selects are likely to sit close to their decision with this colread. The cause was not traced and the change was reverted (commit 8ed0603).

- With the faster close of commit 26850da merged beside the later sampling order (pge at the tap, the pass-gate enables widened in colread, two more stages ahead of the tail line), the taps bench at five corners gave a tap2 swing at the cut-off of only 121.9 mV at fs_cold against the 120 mV of tap2_swing, which the 30 mismatch samples of the column bench would not keep. The close latch NAND and the wlend NOR went back to 2.0 um PMOS and 3 um NMOS. The same commit gives the cal latch its own instance name (xcal): it had been merged as xcl beside the close latch's xcl, and the figures taken on commits 9f7383a to 3111cdc ran with that clash.
- The lighter pch_b pull-down chain of commit 26850da, beside the cal latch, gave sel_errors = 7 in the macro bench at tt (the odd columns of the checkerboard left the small amplifier, `signoff sim signoff/cupsenseram.toml macro --corner tt` on commit 1fc5e81, 6.78 pJ). Either change alone passed (the cal latch with the earlier pch_b chain 6.53 pJ, the call flop with the lighter chain 6.45 pJ, errors 0 in both, build-only copies of 1fc5e81). The cause was not traced; the pch_b chain is back at its earlier sizes (NOR3 PMOS 4.0 um, 1.1/2.2 and 3.3/6.6 um), and the calibration selects of the macro are taken to have little margin with the drawn colread.
- With cal_l taken from a latch open whenever clk was low, the macro bench at ss_cold lost the small amplifier in 14 columns (sel_errors = 14, `signoff sim signoff/cupsenseram.toml macro --corner ss_cold` on commit cd08771), and q stayed 0000 through both calibration reads. At ss_cold a read runs past the falling clock edge (pch_b falls 5.4 ns after the edge at a 10 ns period), and the controller lowers cal on that edge, so cal_l moved the select while the calibration read was still sensing. The latch now opens only while clk is low and act is low (a NOR2 and an inverter ahead of it). On commit e2a6e5e the macro bench gave errors = 0 at tt (6.566 pJ, 2.63 ns), ss_cold (4.25 ns) and fs_cold (3.20 ns); ff_hot and sf_hot were last run on cd08771 (errors 0).

## Not yet done

- The address and control flops have been run in the macro bench with every input valid only from 1.0 ns before to 0.2 ns after the edge, at the five corners of the CI run, and their margins at that hold are measured by `make hold-margins`. A hold shorter than 0.2 ns at the source has not been run.
- A write followed by a write at an 8 ns period has not been run.
- The timing of the lean colread has been run on its schematic only, with 3 fF a line a column for its drawn wiring. The taps rows at the cut-off instant, cut_to_tail and tail_off_to_precharge must be run again on the extracted colread, with that estimate set to 0.
- Column and whole-macro runs have been made at tt alone.
- The pch_b and close-latch changes of commit 26850da were run in the taps bench at tt, fs_cold and ss_cold and in the macro bench at tt and ss_cold only. The column bench, the hold margins, macro_rw and macro_standby were not run on them.
