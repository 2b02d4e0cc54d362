cupsenseram whole macro: standby with the clock stopped after a write and a read
.model macro_ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/macro_standby.vvp"]
.include ../spice/sram_array.spice
.include ../spice/colread.spice
.include ../spice/cupsenseram_core.spice
.include macro_harness.inc

* KLU and the usual trtol keep the 3,600-device run near a minute a 100 ns;
* XSPICE would otherwise cut trtol to 1. Gear integration because the
* trapezoidal rule rings at tens of uA point to point on the long idle
* steps, which swamps a leakage of tens of nA.
.option klu xtrtol=7 method=gear

.control
set num_threads=1
* event nodes of the bridges and the controller are not kept
esave none
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vcore)
* 1,760 ns of idle after the stop, the same as at the old 20 ns clock
tran 1n 1880n 0 20n
.endc
.include macro_probes.inc
.end
