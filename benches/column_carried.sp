column_carried: every word read once with a select decision carried from another corner

* SELECT
* keep_small is not set here and must come from the run (--at keep_small=0
* or 1), the decision that the column bench printed as small_selected where
* it calibrated. The calibration reads still run at tap1 and are reported
* against the rule, which no longer sets sel.

.include column_stimulus.inc
.include column_bench.inc

.control
set num_threads=1
save clk q bl blb sel xs.sae
tran 1n $&stop_time
set wr_singlescale
set wr_vecnames
let sae = v(xs.sae)
wrdata column_wave.txt clk q bl blb sae sel
.endc
.end
