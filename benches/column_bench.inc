* column bench, shared by the column decks

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* Bypass skips a device whose terminal voltages moved by less than the
* convergence tolerance, which cuts the load time by a third here and moves
* the swings at sae by less than the run's own timing error (doc/notes/integration.md).
.option klu bypass=1

* INPUTS
* 2 kOhm source resistance, 100 ps edges
rclk clks clk 2k
ren ens en 2k
rwe wes we 2k
rcal cals cal 2k
rd ds d 2k
rsel sels sel 2k
ra0 a0s a0 2k
ra1 a1s a1 2k
ra2 a2s a2 2k
ra3 a3s a3 2k

* COLUMN SLICE
xs clk en we cal a0 a1 a2 a3 d sel q bl blb vdd vss column_slice

* INITIAL STATE
* Words hold word mod 2 (word 15 is written by the calibration), the
* replica and full-row cells hold 0, and the two amplifiers start apart.
* Only the low node of each latch is set.
.ic v(xs.xc0.q)=0 v(xs.xc1.qb)=0 v(xs.xc2.q)=0 v(xs.xc3.qb)=0
.ic v(xs.xc4.q)=0 v(xs.xc5.qb)=0 v(xs.xc6.q)=0 v(xs.xc7.qb)=0
.ic v(xs.xc8.q)=0 v(xs.xc9.qb)=0 v(xs.xc10.q)=0 v(xs.xc11.qb)=0
.ic v(xs.xc12.q)=0 v(xs.xc13.qb)=0 v(xs.xc14.q)=0 v(xs.xc15.qb)=0
.ic v(xs.xw5c0.q)=0 v(xs.xw5c1.q)=0 v(xs.xw5c2.q)=0 v(xs.xw5c3.q)=0 v(xs.xw5c4.q)=0
.ic v(xs.xw5c5.q)=0 v(xs.xw5c6.q)=0 v(xs.xw5c7.q)=0 v(xs.xw5c8.q)=0 v(xs.xw5c9.q)=0
.ic v(xs.xw5c10.q)=0 v(xs.xw5c11.q)=0 v(xs.xw5c12.q)=0 v(xs.xw5c13.q)=0 v(xs.xw5c14.q)=0
.ic v(xs.xrepc0.q)=0 v(xs.xrepc1.q)=0 v(xs.xrepc2.q)=0 v(xs.xrepc3.q)=0 v(xs.xrepc4.q)=0
.ic v(xs.xrepc5.q)=0 v(xs.xrepc6.q)=0 v(xs.xrepc7.q)=0 v(xs.xrepc8.q)=0 v(xs.xrepc9.q)=0
.ic v(xs.xrepc10.q)=0 v(xs.xrepc11.q)=0 v(xs.xrepc12.q)=0 v(xs.xrepc13.q)=0 v(xs.xrepc14.q)=0
.ic v(xs.xrepc15.q)=0
.ic v(xs.xcol.s_outb)=0 v(xs.xcol.l_out)=0

.include ../spice/colread.spice
.include column_slice.inc
