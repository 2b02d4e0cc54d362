cupsenseram whole macro: calibration at 100 MHz, then checkerboard write and read at 10 MHz
.model macro_ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/macro_rw.vvp"]
.include ../spice/sram_array.spice
.include ../spice/colread.spice
.include ../spice/cupsenseram_core.spice
.include macro_harness.inc

* KLU and the usual trtol keep the 3,600-device run near a minute a 100 ns;
* XSPICE would otherwise cut trtol to 1. Bypass of settled devices saves
* about 30% of the load time (doc/notes/integration.md).
.option klu xtrtol=7 bypass=1

.control
set num_threads=1
* event nodes of the bridges and the controller are not kept
esave none
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vcore)
tran 1n 1000n 0 5n
.endc
.include macro_probes.inc
.end
