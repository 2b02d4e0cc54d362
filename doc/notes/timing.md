# Row decoder and timing control

## Design

The row decoder latches a0 to a3 in four master-slave flops, predecodes them in two 2-to-4 NAND2 groups and opens one of 16 wordlines through a NAND3 (predecode A, predecode B, wlen) and an inverter sized for about 25 fF. A seventeenth driver of the same sizes, with its predecode inputs tied high, drives wl_rep whenever wlen is high.

timing_ctrl latches en, we and cal on the rising clock edge. The en flop is the access flop act, and the end of the delay chain (done) clears its master and slave together. A reset while clk is still high therefore holds, and a flop that powers up set runs one access and clears itself. pch_b rises two stages after act and falls after act_dd, so it falls behind sae. wlen waits for act_dd so that the predecoders have settled before any wordline opens.

sae comes from an AOI222 gate and a three-stage driver skewed for the rising edge. Its terms are tap1 with cal_l, tap2 with a read, and sae itself with act, which holds sae after wlen has closed the replica row. wlen and pge fall two stages after the AOI fires, taken from the second driver stage. For a write, a latched write stop at the end of the long-channel chain closes wlen and wde. done is a chain of eight 0.35 um inverters behind sae or the write stop.

## Taps

We could not reach a tap1 ratio under 0.45 with both taps on the replica chain. The AOI and the sae driver take about 170 ps at tt from their input to sae, which is already more than the whole tap1 window at about 1.5 mV/ps. With tap1 at the far end of wl_rep the tap1 swing was 216 mV at tt. tap2 is therefore the far end of wl_rep itself and tap1 is wlen delayed by two inverters, which fires ahead of the wordline by about the decoder delay. The 0.6 um PMOS of the second inverter sets the tap1 swing and is sensitive (0.42 um gave 125 mV, 1.0 um gave 53 mV at tt).

Results of `signoff sim build/dev_timing.toml taps --corner CORNER` on the schematic, without mismatch, with the real colread and write_driver and a column of 16 sram_cell instances:

| Corner | tap1_swing_mv | tap2_swing_mv | tap_ratio | clk to wl (ns) | clk to sae (ns) | clk to pch_b fall (ns) |
|---|---|---|---|---|---|---|
| tt | 70.2 | 192.1 | 0.366 | 0.966 | 1.149 | 2.607 |
| ss_cold | 72.0 | 188.2 | 0.383 | 1.572 | 1.855 | 4.138 |
| ff_hot | 52.0 | 195.9 | 0.266 | 0.753 | 0.891 | 1.991 |
| fs_cold | 61.2 | 167.7 | 0.365 | 1.182 | 1.409 | 3.172 |
| sf_hot | 56.6 | 186.6 | 0.303 | 1.208 | 1.438 | 3.305 |

The delays are those of the tap2 read, from the clock at 50% to the signal at 50%.

## Failures met

- Static current of 208 uA at the operating point. The 31 load cells on wl5 and wl_rep had no .ic and settled at mid-rail. Every cell in the bench now has an .ic.
- cal_l came out inverted (three inverters after the flop). The first read in the bench then fired the large amplifier. The cal_l driver now starts from the flop output.
- The first done delay used 1 um channels and took 4 ns at tt. It now uses 0.35 um channels.
- wlen rose before pch_b while it waited on act_d only. It now waits on act_dd.
- Parameter names ln and lp in a subcircuit are read as the ngspice function ln and fail. They are lenn and lenp.

## Not yet done

- The address and control flops have not been run with data changing 0.15 ns after the clock edge.
- The write tap has not been timed against a real write at fs_cold.
