# Controller bench

The cal_logic bench (tb/cal_logic_tb.sv) runs the calibration controller cupsenseram_cal against the real-number core model cupsenseram_model in Icarus. The model runs on its built-in typical parameters, and the clock period is 20 ns. A column is made to fail a calibration read through the model's small_fails_zero and small_fails_one inputs, which flip what the small amplifier senses in that column. The bench judges the controller by the known answer: sel[c] is high exactly where the small amplifier read both patterns right, so sel is the complement of the failing-column mask.

## What it runs

Every mask of the 16 columns (65,536) is calibrated three ways. Column c stores bit c of 0xAAAA in the checkerboard read and bit c of 0x5555 in the inverse read, so the bench flags the misread of the value that the column stores in the read that must fail.

| Way | small_fails_one | small_fails_zero |
|---|---|---|
| checkerboard read fails | mask & 0xAAAA | mask & 0x5555 |
| inverse read fails | mask & 0x5555 | mask & 0xAAAA |
| both reads fail | mask | mask |

Each calibration goes as follows:

- rst_n is held low for one cycle, and released a quarter period after a rising edge.
- Until ready, the user port carries a write of the opposite pattern to word 0 with user_en low, so a leak through the port mux spoils the calibration.
- ready must rise within 12 cycles, and sel must then equal the complement of the mask.
- After ready the user port writes the failing pattern (0x5555 for the inverse way, 0xAAAA otherwise) to word n mod 15, reads word 15, which must hold 0x5555, and reads the written word back. A column left on its small amplifier reads that pattern wrong.
- At each of these cycles cal must be low, en, we, a and d must equal the user port, and sel must not have moved.

A second reset then comes in the middle of a calibration. For six masks, each way, the reset comes 1 to 6 rising edges after the release, once with clk high and once with clk low, which covers every state from the first calibration read to just after ready. Across that reset the mask changes to another one, and the new calibration must give the new answer. These add 216 calibrations.

The reset test checks the 40 output bits (en, we, cal, a, d, sel and ready) for X or Z, one at a time. At power-up rst_n is held low for four cycles with the user port unknown, and the outputs are checked at every edge. In the mask runs they are checked again at the end of every reset and at every rising edge up to ready.

## Figures

scripts/cal_logic.tcl compiles the bench, the controller and the model with `iverilog -g2012 -Wall` in the run folder, runs `vvp`, and prints three figures. It exits non-zero when a source is missing, when compilation or simulation fails, when a figure is missing, garbled or printed twice, or when fewer than 196,608 calibrations were run.

| Figure | Meaning | Row |
|---|---|---|
| mismatches | failed checks: sel at ready, cal, port mux and sel after ready, user reads, a missing ready | calibration_logic, at most 0 |
| calibrations | calibrations that reached ready | none |
| reset_unknowns | output bits found X or Z | reset_unknowns, at most 0 |

tests/test_cal_logic.tcl tests the parsing on logs in tests/cases/ and runs the script on small benches that print known figures, fail to compile, stop with $fatal or print nothing.

## Results

On commit 8eea3b8, `signoff sim signoff/cupsenseram.toml cal_logic` gave the following, in 73.0 s of CPU (`/usr/bin/time`, the whole command).

| Figure | Value |
|---|---|
| mismatches | 0 |
| calibrations | 196,824 |
| reset_unknowns | 0 |

The planted fault cal_high_at_ready (tests/faults/cal_high_at_ready.patch) sets the mux's cal to 1 once ready is high. In a build-only configuration that holds only this bench and the fault, `signoff run --only faults -j 1` on the same commit caught it with 1,115,331 mismatches (calibration_logic turns to fail), in 160 s of CPU for the clean and the patched run together. The same patch applied with `git apply` to an archive of the commit gave the same count.

In development runs on copies of the controller outside the project, the bench also caught sel taken from one read alone, an OR in place of the AND of the two reads, a column shift in the checkerboard compare, en, we, a or d not switched to the user port, the calibration word moved to 14 (the read of word 15 fails), and a missing reset of state, ready, sel or d (the last three as reset_unknowns).

## Not covered

- The model's access time and read energy are not checked here, and its parameters stay at the built-in values.
- cal falling one cycle before ready and the controller's clock gate after ready leave no trace in the model's reads, so this bench does not check them. The whole-macro bench runs the controller against the transistor core.
