# Whole-macro integration

Every figure in this note is from the schematic: the hand-written netlists with estimated wire loads, simulated in ngspice with the kit's models; no block is drawn or extracted. A figure that names no run comes from a development run during the design of the block, on the deck its section describes, at tt unless a corner is given. A deck under build/ was a development copy and is not kept, and such figures were not run again in CI; the figures that CI reproduces are in the README's results table, with the run that made them.

## Co-simulation

The calibration controller (rtl/cupsenseram_cal.sv) runs inside the whole-macro decks through ngspice's d_cosim with Icarus. The bench module tb/macro_top.sv makes the clock, the reset and the user traffic, and instantiates the controller. Its outputs pass through dac bridges with 100 ps edges and then through kit buffers (sky130_fd_sc_hd__buf_2, buf_4 for clk) into the core, so the core sees real edges from a real driver. Each q pin is loaded by a buf_2 input and read back through an adc bridge.

The user inputs are valid only from 1.0 ns before to 0.2 ns after their capturing edge and carry the complement outside that window. clk, en, we, a and d take the same bridge and buffer path, so the window at the core pins is the one the bench sets, less the extra delay of the heavier clock net.

## Clock and run length

A whole-macro run holds about 3.5 GB and spends most of its time points on the clock edges, so the benches keep the number of edges small. The controller calibrates at a 10 ns period in every deck. The function bench (macro) stays at 10 ns for its 33 user accesses. macro_rw switches to 100 ns (10 MHz) at the first rising edge that sees ready, and its supply current is averaged over its eight user cycles only. macro_standby makes one write and one read at 10 ns, then stops the clock low. Its leakage is the mean over the second half of the 1,760 ns after the stop, as before the change.

Read energy is still taken over each read's own cycle, now 10 ns long. The decks keep only the vectors that scripts/macro_post.tcl reads (clk, q, the supply current, and sae_l of every column in the function bench) and no event nodes (`esave none`).

Development runs at tt, each `/usr/bin/time -v signoff sim signoff/cupsenseram.toml BENCH --corner tt` on the schematic, before (commit 8559423) and after the change:

| Bench | CPU before | CPU after | Figure before | Figure after |
|---|---|---|---|---|
| macro | 541 s | 486 s | read_energy_pj 6.046, access_ns 1.849 | read_energy_pj 6.034, access_ns 1.862 |
| macro_rw | 289 s | 250 s | supply_ua 33.05 | supply_ua 33.25 |
| macro_standby | 227 s | 230 s | leakage_na 24.15 | leakage_na 24.27 |

The function bench at ss_cold after the change read every word right (errors 0, fire_errors 0) with access_ns 2.992 in 430 s (`signoff sim signoff/cupsenseram.toml macro --corner ss_cold`); the CI run of commit 35242b7 had 3.00 ns there at the 20 ns period. Every run peaked at 3.47 GB. The read energy moved by 0.012 pJ, more than the leakage of the 10 ns that left each read's window (about 0.0004 pJ), so a small part of the restore after a read now falls into the next cycle. Calibration at 10 ns saved macro_standby almost nothing, because its Gear integration needs about 120 time points a 10 ns cycle of calibration (the function bench about 75 with the trapezoidal rule), and the clock edges of calibration hold most of its points at either period.

## Design failures

- The first co-simulation hung in ngspice with no message. d_cosim does not handle an output port wider than 32 bits, and the bench module had one 40-bit port. We split it into ports of 9, 16 and 16 bits. Note that port vectors map most significant bit first onto the node list.
- The first whole-macro run at tt did not finish within 30 minutes. XSPICE lowers trtol to 1 as soon as a code model is present, and the deck's 20 ps time step also bounded the step size. We set xtrtol=7, KLU and a 0.5 ns bound on the step. KLU alone took 150 ns from 4 min to 2.4 min of CPU in a trial at tt, and with xtrtol=7 the same trial took 573 time points instead of 1,378.
- An `.ic` whose value is the parameter `{vdd}` is expanded into a long number that ngspice then refuses. The harness sets only the low node of each cell and amplifier latch.
- A plain `ngspice -b` run of the whole netlist took over 8 minutes to parse, growing with the square of the device count, while the same netlist under signoff parsed in seconds. The kit's continuous models carry every W and L bin in each instance, and only ngspice's `ngbehavior=hs` mode drops the unused bins early. Any run outside signoff needs `set ngbehavior=hs` in its .spiceinit.
- The first standby run at tt read 139 nA against the 100 nA limit, while a one-column slice predicted about 33 nA. The supply current rang point to point at about 53 uA on the long idle steps of the trapezoidal rule, and the late average kept a residue of that ringing. The standby deck now uses Gear integration and reads 24.2 nA at tt (CI run of commit 35242b7). At ff_hot it reads 1.81 uA, over the 1.5 uA stretch row, which gates nothing.
- With bypass in the taps deck, the clean-clone run of commit 76f3e00 printed no swings at sf_hot and a sae width of -18.3 ns at ff_hot. At both hot corners the deck's operating point fails dynamic gmin stepping and falls back to source stepping, and with bypass that path settled in another power-up state: at sf_hot all 15 unselected wordlines were flagged as stray and precharge fell at 5.7 ns instead of 25.8 ns. The tt copy that we had compared does not take that path. The taps deck runs without bypass again, and `signoff sim signoff/cupsenseram.toml taps` at the five corners gave the figures of the run of 3244923 again (tap_ratio 0.286 worst at ss_cold, tap2 swing 146.4 mV worst at fs_cold, sae width 1.83 to 3.71 ns). The column and whole-macro decks kept their figures at every corner in the same run.
- A 10 ns bound on the step in macro_rw cut its run from 250 s to 224 s at tt, but the supply current fell from 33.25 to 31.72 uA and the read energy from 5.76 to 5.59 pJ, so the coarse steps lost charge in the 100 ns cycles. macro_rw keeps its 5 ns bound. macro_standby, which uses Gear, takes a 20 ns bound in its long idle with the leakage unchanged (24.28 and 24.27 nA).

## CI time on this machine

The clean-clone run of commit 3244923 took 442 CPU-minutes (README, CPU time), against the 200 that CI is allowed, and its column runs took about 91 s each with five runs at once. One column run at tt without mismatch, with `rusage all` after its transient (build-only copies of benches/column.sp, `signoff sim ... --corner tt --samples 0`, development runs on 3244923's netlists), gave:

| Copy | Runs at once | User time (s) | Transient (s) | Parse and expansion (s) | Smallest tap2 swing (mV) |
|---|---|---|---|---|---|
| as in CI | 2 | 66 | 54 | 14 | 209.8 |
| as in CI | 4 | 69 | 55 | 17 | 209.8 |
| as in CI, on 196f611's netlists, beside its CI run and two macro runs | 8 | 152 | 113 | 39 | 200.0 |
| `uic` on the first transient | 4 | 69 | 58 | 14 | not read |
| Gear integration | 4 | 99 | 86 | 17 | not read |
| reltol 2e-3 | 4 | 57 | 44 | 17 | 41.0 |
| the 15 extra wl5 cells and 16 replica cells as 17.25 fF and 18.4 fF | 2 | 55 | 44 | 13 | 205.3 |

The run of 196f611 had 200.0 mV for the same copy (the design before the clk line change). The same deck thus costs more than twice as much with eight runs on the machine as with two, so the CPU-minutes of a CI run depend on how many runs share the machine. Skipping the operating point saves nothing, Gear costs 43%, and a looser reltol cuts the time by 17% but ruins the swing, so none of these is used. Capacitors for the cells that only load wl5 and wl_rep save 16% and move the swing by 2%; that is a change of the bench's model, not made here. On two cores the column bench alone would take about 150 runs of 66 s, 83 minutes, so the 2-core limit of 120 minutes needs the whole-macro benches and the column bench cut further, and that is open.

### Bypass, the offset step and runs at once

Where the CPU goes was read with `rusage all` in copies of the CI run folders of commit 3244923 (/work/cc5), run by hand with the same .spiceinit. A column run at tt with mismatch spent 36 s of its 54 s loading the devices (12,211 iterations over 2,304 time points, 1,028 MOSFETs), 11 s parsing and expanding the netlist, and 6 s factoring and solving. A whole-macro run at tt spent 75 s of user time on parsing alone (about 4,400 MOSFETs), and most of the rest loading. The load time is thus the cost of a BSIM4 evaluation a device an iteration. Mismatch off changed neither the time nor the memory. abstol 1e-10 changed neither the iterations nor the time.

ngspice's bypass (`.option bypass=1`) skips a device whose terminal voltages moved by less than the convergence tolerance. Each pair below ran at the same time on the same folder copy, so that both saw the same load on the machine:

| Deck (copy of the 3244923 run) | Without bypass | With bypass | Figures without, with |
|---|---|---|---|
| column tt sample 1, four runs at once | 74.7 s (two runs) | 63.0 s (two runs) | min_tap2_swing_mv 206.1, 206.0; read_failures 0, 0 |
| macro tt, with other runs | 1,035 s | 736 s | access_ns 2.762, 2.774; read_energy_pj 11.11, 11.11; errors 0, 0 |
| macro_rw tt, with other runs | 692 s | 433 s | supply_ua 52.45, 52.84; read_energy_pj 11.22, 11.17 |
| macro_standby tt, with other runs | 609 s | 371 s | leakage_na 33.22, 35.23 |
| taps tt, with other runs | 60.9 s | 54.6 s | tap1 39.0, 39.3 mV; tap2 182.0, 182.3 mV; sae within 1 ps |

A reference run of the column copy at reltol 1e-4 put the sae edges 50 ps earlier than the default reltol did, and moved single tap2 swings by up to 76 mV, because the bitline slews at about 2 mV/ps when sae fires. The swings with bypass stay within that spread of the deck's own, so the column, macro and macro_rw decks use bypass. The standby deck does not, because bypass moved its leakage by 6%, which is the figure that it exists for. The taps deck does not either, after a failure described below.

The offset search (benches/sa_offset.sp) spent its time on a 10 ps step bound over 28 transients of 17 ns. Samples 1 to 3 at tt gave these large and small amplifier offsets (mV):

| Step bound | Sample 1 | Sample 2 | Sample 3 |
|---|---|---|---|
| 10 ps | -1.64, 10.82 | -4.91, -45.97 | -16.09, -16.58 |
| 10 ps, reltol 1e-4 | | -4.96, -45.97 | |
| 20 ps | -1.54, 10.77 | -4.91, -46.02 | -15.94, -16.58 |
| 20 ps with bypass | -1.54, 10.72 | -5.00, -46.12 | -15.99, -16.72 |
| 50 ps | -2.22, 10.82 | -2.51, -46.02 | -16.72, -16.43 |

At 50 ps one offset moved by 2.4 mV, so the search uses 20 ps with bypass, which stays within 0.15 mV of the 10 ps runs.

The same deck costs more CPU the more runs share the machine. The column copy with bypass took 44 to 55 s alone (two runs at different times), 63.7 s with three at once, 63.0 s with four and 72.5 s with five. scripts/jobs.tcl therefore starts at most four runs at once.

In the clean-clone run of commit 76f3e00, with these changes and the model, controller and flow benches added, CI took 402 CPU-minutes (README, CPU time); the benches of the run of 3244923 took 387 of them, against 444. Its column runs took 84 s each on average with four at once, and those at ss_cold 75 to 88 s. Even so the column bench holds about 150 runs of 35 to 45 s of loading and 10 s of parsing, about 110 CPU-minutes alone, and the five whole-macro runs about 50. The 200 CPU-minute budget would need a column slice with fewer devices or fewer column runs, and the runs are set by the 30 samples at five corners of read_after_calibration. Replacing the 31 cells that only load wl5 and wl_rep by capacitors that draw the same charge (20.8 fF and 25.7 fF, from a wordline pulse on 15 and 16 cells at tt, within 0.5% at ss and ff) saved no time that the machine's spread could show in one run and moved single swings by up to 20 mV, so the cells stay.

## Stability and start-up

The macro contains no feedback amplifier and no self-biased block, so there is no stability or start-up row. The one block that must come up by itself is timing_ctrl: an access flop that powers up set runs one access and clears itself through the end of its chain, so the macro is idle without a clock edge.

## The lean colread, not yet in the tree

A lean colread (55 devices and 8 dummies, placed by a short script at 5.8 um, each amplifier within 1.5 mV of offset without mismatch at five corners, extracted), the timing that cuts the pass gates off before the tail turns on, the array and lines at the 5.8 um pitch, the taps and column benches that sample at the cut-off, and the offset rows without mismatch were built on top of commit ff3d489, in the commits up to 3b1d41a (branch lean-colread in the working checkout; they are also in the history of main before the commit that returns the tree to ff3d489). The tree was returned to ff3d489, with only the locked limits and the move of large_sa_offset and its fault into signoff/colread.toml, because that design did not yet pass every row that CI once met:

- The macro bench at ff_hot kept the large amplifier in seven columns that calibration should have kept small (sel_errors = 7, clean-clone `.ci/run` of e2a6e5e, stopped after its macro, macro_rw, macro_standby and most column runs). The odd or even columns of the checkerboard fail together, so the cause is systematic, not mismatch. It was not traced.
- The column bench at tt had one sample (14 of 30) whose calibration rule and kept amplifier disagreed (selection_errors = 1): q of a calibration read had not settled when the deck took it, but had by the post script's sampling point.
- Its read energy is 6.57 pJ at tt (errors 0, 2.63 ns) and its 10 MHz supply current 44.9 uA, both still above the specification's limits; attempts 15 to 21 and the split are in doc/notes/read_energy.md of that commit.

Its figures in that run: colread.toml SIGNOFF PASS (DRC, LVS, the large amplifier's sigma at tt, both offsets without mismatch within 3 mV at five corners, and both layout faults caught); the whole macro without errors at tt, ss_cold, fs_cold and sf_hot (read energy 6.57, 5.31, 5.22 and 5.29 pJ, access 2.63, 4.25, 3.20 and 3.46 ns); the column bench without read failures at ss_cold and ff_hot over 30 samples, keeping the small amplifier in 29 and 9 of them.
