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
+ v(xcore.xcol0.l_out) v(xcore.xcol0.l_outb) v(xcore.xcol1.l_out) v(xcore.xcol1.l_outb)
+ v(xcore.xcol2.l_out) v(xcore.xcol2.l_outb) v(xcore.xcol3.l_out) v(xcore.xcol3.l_outb)
+ v(xcore.xcol4.l_out) v(xcore.xcol4.l_outb) v(xcore.xcol5.l_out) v(xcore.xcol5.l_outb)
+ v(xcore.xcol6.l_out) v(xcore.xcol6.l_outb) v(xcore.xcol7.l_out) v(xcore.xcol7.l_outb)
+ v(xcore.xcol8.l_out) v(xcore.xcol8.l_outb) v(xcore.xcol9.l_out) v(xcore.xcol9.l_outb)
+ v(xcore.xcol10.l_out) v(xcore.xcol10.l_outb) v(xcore.xcol11.l_out) v(xcore.xcol11.l_outb)
+ v(xcore.xcol12.l_out) v(xcore.xcol12.l_outb) v(xcore.xcol13.l_out) v(xcore.xcol13.l_outb)
+ v(xcore.xcol14.l_out) v(xcore.xcol14.l_outb) v(xcore.xcol15.l_out) v(xcore.xcol15.l_outb)
tran 0.5n 435n
.endc

* PROBES
* The lower of the large amplifier's two nodes in every column, for the
* select bus check: it falls to ground only where that amplifier fires.
.control
let isupply = -i(vcore)
let lmin0 = (v(xcore.xcol0.l_out)+v(xcore.xcol0.l_outb)-abs(v(xcore.xcol0.l_out)-v(xcore.xcol0.l_outb)))/2
let lmin1 = (v(xcore.xcol1.l_out)+v(xcore.xcol1.l_outb)-abs(v(xcore.xcol1.l_out)-v(xcore.xcol1.l_outb)))/2
let lmin2 = (v(xcore.xcol2.l_out)+v(xcore.xcol2.l_outb)-abs(v(xcore.xcol2.l_out)-v(xcore.xcol2.l_outb)))/2
let lmin3 = (v(xcore.xcol3.l_out)+v(xcore.xcol3.l_outb)-abs(v(xcore.xcol3.l_out)-v(xcore.xcol3.l_outb)))/2
let lmin4 = (v(xcore.xcol4.l_out)+v(xcore.xcol4.l_outb)-abs(v(xcore.xcol4.l_out)-v(xcore.xcol4.l_outb)))/2
let lmin5 = (v(xcore.xcol5.l_out)+v(xcore.xcol5.l_outb)-abs(v(xcore.xcol5.l_out)-v(xcore.xcol5.l_outb)))/2
let lmin6 = (v(xcore.xcol6.l_out)+v(xcore.xcol6.l_outb)-abs(v(xcore.xcol6.l_out)-v(xcore.xcol6.l_outb)))/2
let lmin7 = (v(xcore.xcol7.l_out)+v(xcore.xcol7.l_outb)-abs(v(xcore.xcol7.l_out)-v(xcore.xcol7.l_outb)))/2
let lmin8 = (v(xcore.xcol8.l_out)+v(xcore.xcol8.l_outb)-abs(v(xcore.xcol8.l_out)-v(xcore.xcol8.l_outb)))/2
let lmin9 = (v(xcore.xcol9.l_out)+v(xcore.xcol9.l_outb)-abs(v(xcore.xcol9.l_out)-v(xcore.xcol9.l_outb)))/2
let lmin10 = (v(xcore.xcol10.l_out)+v(xcore.xcol10.l_outb)-abs(v(xcore.xcol10.l_out)-v(xcore.xcol10.l_outb)))/2
let lmin11 = (v(xcore.xcol11.l_out)+v(xcore.xcol11.l_outb)-abs(v(xcore.xcol11.l_out)-v(xcore.xcol11.l_outb)))/2
let lmin12 = (v(xcore.xcol12.l_out)+v(xcore.xcol12.l_outb)-abs(v(xcore.xcol12.l_out)-v(xcore.xcol12.l_outb)))/2
let lmin13 = (v(xcore.xcol13.l_out)+v(xcore.xcol13.l_outb)-abs(v(xcore.xcol13.l_out)-v(xcore.xcol13.l_outb)))/2
let lmin14 = (v(xcore.xcol14.l_out)+v(xcore.xcol14.l_outb)-abs(v(xcore.xcol14.l_out)-v(xcore.xcol14.l_outb)))/2
let lmin15 = (v(xcore.xcol15.l_out)+v(xcore.xcol15.l_outb)-abs(v(xcore.xcol15.l_out)-v(xcore.xcol15.l_outb)))/2
set wr_singlescale
set wr_vecnames
wrdata macro_wave.txt clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 isupply lmin0 lmin1 lmin2 lmin3 lmin4 lmin5 lmin6 lmin7 lmin8 lmin9 lmin10 lmin11 lmin12 lmin13 lmin14 lmin15
.endc
.end
