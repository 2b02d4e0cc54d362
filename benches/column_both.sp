column_both: calibration by the controller rule, then every word read in both states on one column slice

* READS
* Every word is read in the state that word mod 2 gives it, written to its
* complement and read again, each read after a read of the opposite value.

.param keep_small=1
.include column_both_stimulus.inc
.include column_bench.inc

.control
set num_threads=1
save clk q bl blb sel xs.sae
tran 1n $&stop_time

* CALIBRATION RULE
* The small amplifier stays only where both tap1 reads were right. The
* checkerboard puts 0 in this column and its inverse 1.
meas tran q_checker find v(q) at=$&cal_sample_a
meas tran q_inverse find v(q) at=$&cal_sample_b
let half = @vsup[dc] / 2
if q_checker > half | q_inverse < half
  alterparam keep_small=0
  reset
  tran 1n $&stop_time
end

set wr_singlescale
set wr_vecnames
let sae = v(xs.sae)
wrdata column_wave.txt clk q bl blb sae sel
.endc
.end
