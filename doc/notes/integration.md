# Whole-macro integration

Every figure in this note is from the schematic: the hand-written netlists with estimated wire loads, simulated in ngspice with the kit's models; no block is drawn or extracted. A figure that names no run comes from a development run during the design of the block, on the deck its section describes, at tt unless a corner is given. A deck under build/ was a development copy and is not kept, and such figures were not run again in CI; the figures that CI reproduces are in the README's results table, with the run that made them.

## Co-simulation

The calibration controller (rtl/cupsenseram_cal.sv) runs inside the whole-macro decks through ngspice's d_cosim with Icarus. The bench module tb/macro_top.sv makes the clock, the reset and the user traffic, and instantiates the controller. Its outputs pass through dac bridges with 100 ps edges and then through kit buffers (sky130_fd_sc_hd__buf_2, buf_4 for clk) into the core, so the core sees real edges from a real driver. Each q pin is loaded by a buf_2 input and read back through an adc bridge.

The user inputs are valid only from 1.0 ns before to 0.2 ns after their capturing edge and carry the complement outside that window. clk, en, we, a and d take the same bridge and buffer path, so the window at the core pins is the one the bench sets, less the extra delay of the heavier clock net.

## Design failures

- The first co-simulation hung in ngspice with no message. d_cosim does not handle an output port wider than 32 bits, and the bench module had one 40-bit port. We split it into ports of 9, 16 and 16 bits. Note that port vectors map most significant bit first onto the node list.
- The first whole-macro run at tt did not finish within 30 minutes. XSPICE lowers trtol to 1 as soon as a code model is present, and the deck's 20 ps time step also bounded the step size. We set xtrtol=7, KLU and a 0.5 ns bound on the step. KLU alone took 150 ns from 4 min to 2.4 min of CPU in a trial at tt, and with xtrtol=7 the same trial took 573 time points instead of 1,378.
- An `.ic` whose value is the parameter `{vdd}` is expanded into a long number that ngspice then refuses. The harness sets only the low node of each cell and amplifier latch.
- A plain `ngspice -b` run of the whole netlist took over 8 minutes to parse, growing with the square of the device count, while the same netlist under signoff parsed in seconds. The kit's continuous models carry every W and L bin in each instance, and only ngspice's `ngbehavior=hs` mode drops the unused bins early. Any run outside signoff needs `set ngbehavior=hs` in its .spiceinit.
- The first standby run at tt read 139 nA against the 100 nA limit, while a one-column slice predicted about 33 nA. The supply current rang point to point at about 53 uA on the long idle steps of the trapezoidal rule, and the late average kept a residue of that ringing. The standby deck now uses Gear integration and reads 24.2 nA at tt (CI run of commit 35242b7). At ff_hot it reads 1.81 uA, over the 1.5 uA stretch row, which gates nothing.

## Stability and start-up

The macro contains no feedback amplifier and no self-biased block, so there is no stability or start-up row. The one block that must come up by itself is timing_ctrl: an access flop that powers up set runs one access and clears itself through the end of its chain, so the macro is idle without a clock edge.
