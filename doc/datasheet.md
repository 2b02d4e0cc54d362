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

## Figures

Each figure names its source. Schematic means the hand-written transistor netlists with estimated wire loads and junction areas, simulated in ngspice with the kit's models. Extracted means that the drawn column read path (colread, layout/colread.tcl) is simulated from its capacitance-only extraction inside the array, with every other block on the schematic. The runs are listed in the README's results table, which is the one place the figures are kept.
