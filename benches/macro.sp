cupsenseram whole macro: calibration, 16 writes and 17 reads at 100 MHz
.model macro_ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/macro.vvp"]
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
+ v(xcore.xcol0.sae_l) v(xcore.xcol1.sae_l) v(xcore.xcol2.sae_l) v(xcore.xcol3.sae_l) v(xcore.xcol4.sae_l) v(xcore.xcol5.sae_l)
+ v(xcore.xcol6.sae_l) v(xcore.xcol7.sae_l) v(xcore.xcol8.sae_l) v(xcore.xcol9.sae_l) v(xcore.xcol10.sae_l) v(xcore.xcol11.sae_l)
+ v(xcore.xcol12.sae_l) v(xcore.xcol13.sae_l) v(xcore.xcol14.sae_l) v(xcore.xcol15.sae_l)
tran 0.5n 435n
.endc

* PROBES
* the large amplifier's enable of every column, for the select bus check
.control
let isupply = -i(vcore)
let sael0 = v(xcore.xcol0.sae_l)
let sael1 = v(xcore.xcol1.sae_l)
let sael2 = v(xcore.xcol2.sae_l)
let sael3 = v(xcore.xcol3.sae_l)
let sael4 = v(xcore.xcol4.sae_l)
let sael5 = v(xcore.xcol5.sae_l)
let sael6 = v(xcore.xcol6.sae_l)
let sael7 = v(xcore.xcol7.sae_l)
let sael8 = v(xcore.xcol8.sae_l)
let sael9 = v(xcore.xcol9.sae_l)
let sael10 = v(xcore.xcol10.sae_l)
let sael11 = v(xcore.xcol11.sae_l)
let sael12 = v(xcore.xcol12.sae_l)
let sael13 = v(xcore.xcol13.sae_l)
let sael14 = v(xcore.xcol14.sae_l)
let sael15 = v(xcore.xcol15.sae_l)
set wr_singlescale
set wr_vecnames
wrdata macro_wave.txt clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 isupply sael0 sael1 sael2 sael3 sael4 sael5 sael6 sael7 sael8 sael9 sael10 sael11 sael12 sael13 sael14 sael15
.endc
.end
