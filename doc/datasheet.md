# cupsenseram datasheet

cupsenseram is a 256-bit SRAM hard macro, 16 words of 16 bits, on SKY130. It is the data memory of a body-area sensor node and is built for read energy. Every column carries a small and a large cross-coupled voltage-latch sense amplifier, each behind its own PMOS pass gates. After reset a calibration controller reads a checkerboard and its inverse from word 15 with the small amplifiers on a shortened sensing window (tap1), and keeps the small amplifier only in the columns where both reads were right. Normal reads sense on the later tap2, which gives a kept small amplifier a guard band, and the other columns use the large amplifier (Sharma, Catthoor and Dehaene, SRAM Design for Wireless Sensor Networks, sections 6.2.5 and 7.2).

## Operation

- A read or write starts on the rising clk edge when en is high and is self-timed from there. The edge latches en, we, a and d.
- The decoded wordline and a replica wordline open together. The replica's far end fires sae (tap2), and sae closes the wordline, so a read swings a bitline by about 200 mV only (the column bench's smallest swing at sae is 202 mV at tt over 30 samples, on the schematic, in the CI run of commit 35242b7).
- The selected amplifier's pass gates open during the read and close at sae while its tail fires. The output latch takes the decision only while sae is high, so q holds through writes and idle cycles.
- Both amplifiers' latch nodes and both bitlines are precharged at the end of every access, selected or not.
- A write pulls bl (d = 0) or blb (d = 1) to ground while the wordline is open, and a later tap closes it. The write drivers' flops are clocked only in a write cycle (wclk), and d reaches them through a delay that matches the clock gate, so the hold time at the pins is unchanged.
- In a read, a latch set by the replica wordline closes the 16 data wordlines (wlend) while the replica row stays open until the end of the access.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | rising edge starts an access when en is high |
| en | input | access enable |
| we | input | 1 writes d to word a, 0 reads word a |
| cal | input | calibration read: tap1 and the small amplifier in every column (controller only) |
| a[3:0] | input | word address |
| d[15:0] | input | write data |
| sel[15:0] | input | 1 keeps the small amplifier of that column, 0 uses the large one |
| q[15:0] | output | read data, held until the next read |
| vdd, vss | supply | 1.62 to 1.98 V |

The controller cupsenseram_cal adds rst_n (active low) and ready, and owns en, we, cal, a, d and sel until ready rises. Its outputs change on the falling clk edge. It clears cal one cycle before ready and gates its own clock after ready. After calibration word 15 holds 0x5555.

| Controller state after reset | Core access |
|---|---|
| 1 | write 0xAAAA to word 15 |
| 2 | read word 15 at tap1 |
| 3 | write 0x5555 to word 15 |
| 4 | read word 15 at tap1 |
| 5 | idle, cal low |
| 6 | sel latched, ready high |

## Timing at the pins

| Parameter | Value | Condition |
|---|---|---|
| input setup to clk rising | 1.0 ns | en, we, a, d; the whole-macro benches hold every input valid only from this point |
| input hold after clk rising | 0.2 ns | the benches drive the complement from this point on; at that hold every input flop has at least 109 ps of margin on the schematic (make hold-margins, doc/notes/timing.md) |
| clock period in the benches | 10 ns (100 MHz), and 100 ns (10 MHz) for the supply current after calibration at 10 ns | reads are self-timed and do not depend on the period |
| sel change | only while no access is active | sel is not latched; the controller moves it 1.5 cycles after its last access |

## Physical

The column read path is drawn (layout/colread.tcl, doc/colread_layout.png). One colread is 18.85 um wide and 50.4 um tall (949 um2), and with a gutter for the spacing to its neighbours it sets the array's column pitch at 19.6 um, because every column has its own read path and no column multiplexer. The 16 columns are therefore about 314 um wide, and the wordlines and global lines are estimated at that length. The bitcell array and the other peripheral blocks are not drawn. The clk pin sits beside the timing block, because clk reaches only the decoder's and timing_ctrl's flops.

## Calibration

The controller calibrates once after every reset, in six cycles of clk, and the user port is ignored until ready rises. A second reset restarts it from the first state. It keeps the small amplifier of a column only where that amplifier read both the checkerboard and its inverse right on tap1, and tap2 then gives the kept amplifier more swing than it was proved on. The controller's Icarus bench checks sel against the known answer for every one of the 65,536 failing-column masks, each failing the checkerboard read, the inverse read or both, and a second reset at every state of a calibration (doc/notes/cal_logic.md).

## Controller layout

The controller (cupsenseram_cal) goes through the PDK's stock OpenROAD flow for sky130hd at its slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate (doc/notes/cal_flow.md).

| Figure | Value |
|---|---|
| die area | 7,884 um2 (88.8 um square) |
| standard cells | 474, fill cells not counted, 60 of them sequential |
| route and antenna violations | 0 and 0 |
| worst setup and hold slack | 0.00 ns (a borrowing latch) and 0.126 ns |

These come from the clean-clone CI run of commit 76f3e00.

## Figures

Each figure names its source. Schematic means the hand-written transistor netlists with estimated wire loads and junction areas, simulated in ngspice with the kit's models. Extracted means that the drawn column read path (colread, layout/colread.tcl) is simulated from its capacitance-only extraction inside the array, with every other block on the schematic. Model means the real-number SystemVerilog model (rtl/cupsenseram_model.sv) with parameters from block benches at the same corner.

| Figure | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| read energy a 16-bit word | at most 6 pJ | 11.11 pJ (missed) | tt | extracted colread | CI of 76f3e00 |
| read energy at the other corners | | 8.85, 14.12, 8.87, 8.96 pJ | ss_cold, ff_hot, fs_cold, sf_hot | extracted colread | CI of 76f3e00 |
| access time, clk to valid q | at most 12 ns | 2.77, 4.61, 2.02, 3.47, 3.50 ns | tt, ss_cold, ff_hot, fs_cold, sf_hot | extracted colread | CI of 76f3e00 |
| supply current, 10 MHz write and read | at most 40 uA | 52.84 uA (missed) | tt | extracted colread | CI of 76f3e00 |
| standby leakage | at most 100 nA | 33.2 nA | tt | extracted colread | CI of 76f3e00 |
| standby leakage (stretch) | at most 1.5 uA | 3.13 uA (missed) | ff_hot | extracted colread | CI of 76f3e00 |
| large amplifier offset, sigma of 30 samples | at most 12 mV | 7.06 mV | tt | extracted | CI of 76f3e00 |
| read failures after calibration, 30 samples | 0 | 0 | all five | extracted colread | CI of 76f3e00 |
| small amplifier kept (stretch) | at least 70% | 100% | tt, 30 samples | extracted colread | CI of 76f3e00 |
| cell read SNM | at least 100 mV | 355 mV worst | sf_hot | schematic | CI of 76f3e00 |
| whole-macro write and read-back errors | 0 | 0 | all five | extracted colread | CI of 76f3e00 |
| tap1 over tap2 swing | at most 0.45 (project) | 0.286 worst | ss_cold | extracted colread | `signoff sim ... taps` on c19ab1d |
| tap2 swing, no mismatch | at least 120 mV (project) | 146 mV worst | fs_cold | extracted colread | `signoff sim ... taps` on c19ab1d |
| smallest tap2 swing over 30 samples | at least 120 mV (project) | 190 mV | tt | extracted colread | CI of 76f3e00 |
| calibration mismatches, every mask three ways | 0 | 0 in 196,824 calibrations | none (Icarus) | model and RTL | CI of 76f3e00 |
| controller outputs unknown after reset | 0 | 0 | none (Icarus) | RTL | CI of 76f3e00 |
| controller route and antenna violations | 0 | 0 and 0 | slow and fast Liberty | flow | CI of 76f3e00 |
| controller setup and hold slack | at least 0 | 0.00 and 0.126 ns | slow and fast Liberty, 5% derate | flow | CI of 76f3e00 |
| model read energy against the transistors | at most 15% | 6.6 to 7.6% (model 11.51 pJ, transistors 10.74 pJ at tt) | all five | model and extracted colread | CI of 76f3e00 |
| model access time | | 2.63 ns at tt, 4.32 ns at ss_cold (core 2.75 and 4.49 ns) | tt, ss_cold | model | CI of 76f3e00 |

CI of 76f3e00 is the clean-clone run of `.ci/run` recorded in the README. Its taps deck lost its swings at sf_hot, so the two taps rows come from the deck of c19ab1d, which runs without bypass (doc/notes/integration.md). The plots below are from the clean-clone run of 3244923, whose figures differ from these by less than 0.5%.

## Curves

The plots are typed by `make plots` (scripts/plot_figures.tcl) from the run named under each.

![Read energy and access time against corner](energy_access.png)

![Bitline swing at tap1 and tap2 against corner](tap_swings.png)

![Offsets of both amplifiers over the 30 samples at tt](sa_offsets.png)

![The drawn colread](colread_layout.png)
