model blocks: one column slice with a supply for each block, and a lone cell

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
* Each block has its own source, so that its charge in a read can be taken
* apart. vbit feeds the bitlines of the 15 wordline load cells, which stand
* for the other columns and are not counted.
vtim vdd_t 0 {vdd}
vdec vdd_r 0 {vdd}
vcol vdd_c 0 {vdd}
varr vdd_a 0 {vdd}
vwrd vdd_w 0 {vdd}
vbit vdd_x 0 {vdd}
vio vio 0 {vdd}

* INPUTS
* Four reads at 10 ns: word 5 with cal high (tap1, small amplifier), word 6
* on the large amplifier, then word 5 twice on the small one. Inputs change
* on the falling clock edge, as the controller drives them.
.param tr=100p
vclk clks 0 pulse(0 {vdd} 2n {tr} {tr} {5n-tr} 10n)
ven ens 0 {vdd}
vwe wes 0 0
vcal cals 0 pwl(0 {vdd} 7n {vdd} {7n+tr} 0)
va0 a0s 0 pwl(0 {vdd} 7n {vdd} {7n+tr} 0 17n 0 {17n+tr} {vdd})
va1 a1s 0 pwl(0 0 7n 0 {7n+tr} {vdd} 17n {vdd} {17n+tr} 0)
va2 a2s 0 {vdd}
va3 a3s 0 0
vd ds 0 0
vsel sels 0 pwl(0 0 17n 0 {17n+tr} {vdd})
rclk clks clk 2k
ren ens en 2k
rwe wes we 2k
rcal cals cal 2k
ra0 a0s a0 2k
ra1 a1s a1 2k
ra2 a2s a2 2k
ra3 a3s a3 2k
rd ds d 2k
rsel sels sel 2k

* TIMING AND DECODE
xtc clk en we cal wl_rep wlen wlend pch_b pge sae wde cal_l wclk vdd_t 0 timing_ctrl
xrd clk a0 a1 a2 a3 wlen wlend wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl_rep vdd_r 0 row_decoder

* COLUMN
xc0 bl blb wl0 vdd_a 0 sram_cell
xc1 bl blb wl1 vdd_a 0 sram_cell
xc2 bl blb wl2 vdd_a 0 sram_cell
xc3 bl blb wl3 vdd_a 0 sram_cell
xc4 bl blb wl4 vdd_a 0 sram_cell
xc5 bl blb wl5 vdd_a 0 sram_cell
xc6 bl blb wl6 vdd_a 0 sram_cell
xc7 bl blb wl7 vdd_a 0 sram_cell
xc8 bl blb wl8 vdd_a 0 sram_cell
xc9 bl blb wl9 vdd_a 0 sram_cell
xc10 bl blb wl10 vdd_a 0 sram_cell
xc11 bl blb wl11 vdd_a 0 sram_cell
xc12 bl blb wl12 vdd_a 0 sram_cell
xc13 bl blb wl13 vdd_a 0 sram_cell
xc14 bl blb wl14 vdd_a 0 sram_cell
xc15 bl blb wl15 vdd_a 0 sram_cell
xwd wclk d wde bl blb vdd_w 0 write_driver
xcol bl blb pch_b pge sae sel cal_l q vdd_c 0 colread
xload q 0 0 vio vio qload sky130_fd_sc_hd__buf_2

* BITLINE WIRE
* 2.25 fF a cell on each bitline, as in sram_array.
cbl bl 0 36f
cblb blb 0 36f

* WORDLINE LOADS
* Row 5 and the replica carry 16 real cells, the other rows one cell and a
* capacitor for the other 15, as in the column slice of the column bench.
xw5c0 vdd_x vdd_x wl5 vdd_a 0 sram_cell
xrepc0 repbl0 repblb0 wl_rep vdd_a 0 sram_cell
xw5c1 vdd_x vdd_x wl5 vdd_a 0 sram_cell
xrepc1 repbl1 repblb1 wl_rep vdd_a 0 sram_cell
xw5c2 vdd_x vdd_x wl5 vdd_a 0 sram_cell
xrepc2 repbl2 repblb2 wl_rep vdd_a 0 sram_cell
xw5c3 vdd_x vdd_x wl5 vdd_a 0 sram_cell
xrepc3 repbl3 repblb3 wl_rep vdd_a 0 sram_cell
xw5c4 vdd_x vdd_x wl5 vdd_a 0 sram_cell
xrepc4 repbl4 repblb4 wl_rep vdd_a 0 sram_cell
xw5c5 vdd_x vdd_x wl5 vdd_a 0 sram_cell
xrepc5 repbl5 repblb5 wl_rep vdd_a 0 sram_cell
xw5c6 vdd_x vdd_x wl5 vdd_a 0 sram_cell
xrepc6 repbl6 repblb6 wl_rep vdd_a 0 sram_cell
xw5c7 vdd_x vdd_x wl5 vdd_a 0 sram_cell
xrepc7 repbl7 repblb7 wl_rep vdd_a 0 sram_cell
xw5c8 vdd_x vdd_x wl5 vdd_a 0 sram_cell
xrepc8 repbl8 repblb8 wl_rep vdd_a 0 sram_cell
xw5c9 vdd_x vdd_x wl5 vdd_a 0 sram_cell
xrepc9 repbl9 repblb9 wl_rep vdd_a 0 sram_cell
xw5c10 vdd_x vdd_x wl5 vdd_a 0 sram_cell
xrepc10 repbl10 repblb10 wl_rep vdd_a 0 sram_cell
xw5c11 vdd_x vdd_x wl5 vdd_a 0 sram_cell
xrepc11 repbl11 repblb11 wl_rep vdd_a 0 sram_cell
xw5c12 vdd_x vdd_x wl5 vdd_a 0 sram_cell
xrepc12 repbl12 repblb12 wl_rep vdd_a 0 sram_cell
xw5c13 vdd_x vdd_x wl5 vdd_a 0 sram_cell
xrepc13 repbl13 repblb13 wl_rep vdd_a 0 sram_cell
xw5c14 vdd_x vdd_x wl5 vdd_a 0 sram_cell
xrepc14 repbl14 repblb14 wl_rep vdd_a 0 sram_cell
xrepc15 repbl15 repblb15 wl_rep vdd_a 0 sram_cell
cwl5 wl5 0 50.2f
cwlrep wl_rep 0 50.2f
cwl0 wl0 0 64.3f
cwl1 wl1 0 64.3f
cwl2 wl2 0 64.3f
cwl3 wl3 0 64.3f
cwl4 wl4 0 64.3f
cwl6 wl6 0 64.3f
cwl7 wl7 0 64.3f
cwl8 wl8 0 64.3f
cwl9 wl9 0 64.3f
cwl10 wl10 0 64.3f
cwl11 wl11 0 64.3f
cwl12 wl12 0 64.3f
cwl13 wl13 0 64.3f
cwl14 wl14 0 64.3f
cwl15 wl15 0 64.3f

* GLOBAL LINES
* Loads of the other 15 columns and the line wire, as in the column slice.
* The lines that switch in every read return through vline, which gives
* their charge.
cpch pch_b line 206f
cpge pge line 217f
csae sae line 421f
vline line 0 0
cwde wde 0 160f
ccal cal_l 0 175f
cwclk wclk 0 92f
cclk clk 0 10f

* LONE CELL
* Read current into a cell holding 0, both bitlines held at vdd.
vcbl cbl 0 {vdd}
vcblb cblb 0 {vdd}
vcwl cwl 0 {vdd}
xcell cbl cblb cwl vdd_x 0 sram_cell

* INITIAL STATE
.ic v(xc0.q)=0 v(xc1.qb)=0 v(xc2.q)=0 v(xc3.qb)=0 v(xc4.q)=0 v(xc5.qb)=0 v(xc6.q)=0 v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc9.qb)=0 v(xc10.q)=0 v(xc11.qb)=0 v(xc12.q)=0 v(xc13.qb)=0 v(xc14.q)=0 v(xc15.qb)=0
.ic v(xw5c0.q)=0 v(xw5c1.q)=0 v(xw5c2.q)=0 v(xw5c3.q)=0 v(xw5c4.q)=0 v(xw5c5.q)=0 v(xw5c6.q)=0 v(xw5c7.q)=0
.ic v(xw5c8.q)=0 v(xw5c9.q)=0 v(xw5c10.q)=0 v(xw5c11.q)=0 v(xw5c12.q)=0 v(xw5c13.q)=0 v(xw5c14.q)=0
.ic v(xrepc0.q)=0 v(xrepc1.q)=0 v(xrepc2.q)=0 v(xrepc3.q)=0 v(xrepc4.q)=0 v(xrepc5.q)=0 v(xrepc6.q)=0 v(xrepc7.q)=0
.ic v(xrepc8.q)=0 v(xrepc9.q)=0 v(xrepc10.q)=0 v(xrepc11.q)=0 v(xrepc12.q)=0 v(xrepc13.q)=0 v(xrepc14.q)=0 v(xrepc15.q)=0
.ic v(xtc.xfa.s)=0 v(xtc.xfw.s)=0 v(xtc.xfc.s)=0
.ic v(xrd.xf0.s)=0 v(xrd.xf1.s)=0 v(xrd.xf2.s)=0 v(xrd.xf3.s)=0
.ic v(xcell.q)=0 v(xcol.s_outb)=0 v(xcol.l_out)=0

.control
set num_threads=1
* Truncation control at 1, as in the taps bench, keeps the tap1 window
* within a few picoseconds.
option trtol=1
save vdd_t clk bl blb sae wl5 q xcol.s_out xcol.s_outb xcol.l_out xcol.l_outb
+ i(vtim) i(vdec) i(vcol) i(varr) i(vwrd) i(vline) i(vcbl)
tran 50p 42n

* THRESHOLD
meas tran supply find v(vdd_t) at=1n
let half = supply/2

* EDGES
meas tran tclk1 when v(clk)=$&half rise=1
meas tran tclk2 when v(clk)=$&half rise=2
meas tran tclk3 when v(clk)=$&half rise=3
meas tran tclk4 when v(clk)=$&half rise=4
meas tran twl1 when v(wl5)=$&half rise=1
meas tran twl3 when v(wl5)=$&half rise=2
meas tran twlc3 when v(wl5)=$&half fall=2
meas tran tsae1 when v(sae)=$&half rise=1
meas tran tsae2 when v(sae)=$&half rise=2
meas tran tsae3 when v(sae)=$&half rise=3

* SWING
let diff = abs(v(bl)-v(blb))
meas tran swing3 find diff at=$&tsae3
meas tran close3 find diff at=$&twlc3

* DECISIONS
* The falling output of each amplifier, then q, in the large read (2) and
* the first small read at tap2 (3).
let lmin = (v(xcol.l_out)+v(xcol.l_outb)-abs(v(xcol.l_out)-v(xcol.l_outb)))/2
let smin = (v(xcol.s_out)+v(xcol.s_outb)-abs(v(xcol.s_out)-v(xcol.s_outb)))/2
meas tran tlarge when lmin=$&half fall=1 td=$&tsae2
meas tran tsmall when smin=$&half fall=1 td=$&tsae3
meas tran tq2 when v(q)=$&half cross=1 td=$&tlarge
meas tran tq3 when v(q)=$&half cross=1 td=$&tsmall

* CELL CURRENT
meas tran icell find i(vcbl) at=1n

* CHARGE OF EACH READ
* Supply charge from each read's edge to the next, as the macro bench takes it.
let iline = abs(i(vline))
meas tran qtim3 integ i(vtim) from=$&tclk3 to=$&tclk4
meas tran qdec3 integ i(vdec) from=$&tclk3 to=$&tclk4
meas tran qarr3 integ i(varr) from=$&tclk3 to=$&tclk4
meas tran qwrd3 integ i(vwrd) from=$&tclk3 to=$&tclk4
meas tran qcol2 integ i(vcol) from=$&tclk2 to=$&tclk3
meas tran qcol3 integ i(vcol) from=$&tclk3 to=$&tclk4
let tend = $&tclk4 + 10n
meas tran qcol4 integ i(vcol) from=$&tclk4 to=$&tend
meas tran qline3 integ iline from=$&tclk3 to=$&tclk4

* REPORT
* Times in ns, current in uA, charge in fC; source currents flow into the
* positive node, so a supply's charge is negated.
let t_clk_wl = 1e9*(twl3-tclk3)
let t_wl_tap1 = 1e9*(tsae1-twl1)
let t_wl_tap2 = 1e9*(tsae3-twl3)
let t_sae_close = 1e9*(twlc3-tsae3)
let t_small = 1e9*(tsmall-tsae3)
let t_large = 1e9*(tlarge-tsae2)
let t_q_small = 1e9*(tq3-tsmall)
let t_q_large = 1e9*(tq2-tlarge)
let t_access = 1e9*(tq3-tclk3)
let i_cell = -1e6*icell
let swing_mv = 1000*swing3
let close_mv = 1000*close3
let q_tim3 = -1e15*qtim3
let q_dec3 = -1e15*qdec3
let q_arr3 = -1e15*qarr3
let q_wrd3 = -1e15*qwrd3
let q_col2 = -1e15*qcol2
let q_col3 = -1e15*qcol3
let q_col4 = -1e15*qcol4
let q_line3 = 0.5e15*qline3
echo "block t_clk_wl_ns $&t_clk_wl"
echo "block t_wl_tap1_ns $&t_wl_tap1"
echo "block t_wl_tap2_ns $&t_wl_tap2"
echo "block t_sae_close_ns $&t_sae_close"
echo "block t_small_resolve_ns $&t_small"
echo "block t_large_resolve_ns $&t_large"
echo "block t_q_small_ns $&t_q_small"
echo "block t_q_large_ns $&t_q_large"
echo "block t_access_ns $&t_access"
echo "block i_cell_ua $&i_cell"
echo "block swing_tap2_mv $&swing_mv"
echo "block swing_close_mv $&close_mv"
echo "block q_timing_fc $&q_tim3"
echo "block q_decoder_fc $&q_dec3"
echo "block q_array_fc $&q_arr3"
echo "block q_write_driver_fc $&q_wrd3"
echo "block q_column_large_fc $&q_col2"
echo "block q_column_small_fc $&q_col3"
echo "block q_column_held_fc $&q_col4"
echo "block q_lines_fc $&q_line3"
.endc
.end
