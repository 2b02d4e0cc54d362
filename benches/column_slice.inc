* column_slice
* One column of the macro with its row and timing blocks. The other 15
* columns appear as estimated loads on the wordlines and the global lines.
.subckt column_slice clk en we cal a0 a1 a2 a3 d sel q bl blb vdd vss
* TIMING AND DECODE
xtc clk en we cal wl_rep wlen wlend pch_b pge sae wde cal_l wclk vdd vss timing_ctrl
xrd clk a0 a1 a2 a3 wlen wlend wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl_rep vdd vss row_decoder

* COLUMN
xc0 bl blb wl0 vdd vss sram_cell
xc1 bl blb wl1 vdd vss sram_cell
xc2 bl blb wl2 vdd vss sram_cell
xc3 bl blb wl3 vdd vss sram_cell
xc4 bl blb wl4 vdd vss sram_cell
xc5 bl blb wl5 vdd vss sram_cell
xc6 bl blb wl6 vdd vss sram_cell
xc7 bl blb wl7 vdd vss sram_cell
xc8 bl blb wl8 vdd vss sram_cell
xc9 bl blb wl9 vdd vss sram_cell
xc10 bl blb wl10 vdd vss sram_cell
xc11 bl blb wl11 vdd vss sram_cell
xc12 bl blb wl12 vdd vss sram_cell
xc13 bl blb wl13 vdd vss sram_cell
xc14 bl blb wl14 vdd vss sram_cell
xc15 bl blb wl15 vdd vss sram_cell
xwd wclk d wde bl blb vdd vss write_driver
xcol bl blb pch_b pge sae sel cal_l q vdd vss colread
xload q vss vss vdd vdd qload sky130_fd_sc_hd__buf_2

* BITLINE WIRE
* 2.25 fF a cell on each bitline, as in sram_array.
cbl bl vss 36f
cblb blb vss 36f

* WORDLINE LOADS
* Row 5 and the replica carry 16 real cells, the other rows one cell and a
* capacitor for the other 15. Wire is 3.14 fF a cell (the 19.6 um column
* pitch at 0.16 fF/um), access gates 1.15 fF. Replica cells keep unconnected
* bitlines so that they draw no read current, as in the core.
xw5c0 vdd vdd wl5 vdd vss sram_cell
xrepc0 repbl0 repblb0 wl_rep vdd vss sram_cell
xw5c1 vdd vdd wl5 vdd vss sram_cell
xrepc1 repbl1 repblb1 wl_rep vdd vss sram_cell
xw5c2 vdd vdd wl5 vdd vss sram_cell
xrepc2 repbl2 repblb2 wl_rep vdd vss sram_cell
xw5c3 vdd vdd wl5 vdd vss sram_cell
xrepc3 repbl3 repblb3 wl_rep vdd vss sram_cell
xw5c4 vdd vdd wl5 vdd vss sram_cell
xrepc4 repbl4 repblb4 wl_rep vdd vss sram_cell
xw5c5 vdd vdd wl5 vdd vss sram_cell
xrepc5 repbl5 repblb5 wl_rep vdd vss sram_cell
xw5c6 vdd vdd wl5 vdd vss sram_cell
xrepc6 repbl6 repblb6 wl_rep vdd vss sram_cell
xw5c7 vdd vdd wl5 vdd vss sram_cell
xrepc7 repbl7 repblb7 wl_rep vdd vss sram_cell
xw5c8 vdd vdd wl5 vdd vss sram_cell
xrepc8 repbl8 repblb8 wl_rep vdd vss sram_cell
xw5c9 vdd vdd wl5 vdd vss sram_cell
xrepc9 repbl9 repblb9 wl_rep vdd vss sram_cell
xw5c10 vdd vdd wl5 vdd vss sram_cell
xrepc10 repbl10 repblb10 wl_rep vdd vss sram_cell
xw5c11 vdd vdd wl5 vdd vss sram_cell
xrepc11 repbl11 repblb11 wl_rep vdd vss sram_cell
xw5c12 vdd vdd wl5 vdd vss sram_cell
xrepc12 repbl12 repblb12 wl_rep vdd vss sram_cell
xw5c13 vdd vdd wl5 vdd vss sram_cell
xrepc13 repbl13 repblb13 wl_rep vdd vss sram_cell
xw5c14 vdd vdd wl5 vdd vss sram_cell
xrepc14 repbl14 repblb14 wl_rep vdd vss sram_cell
xrepc15 repbl15 repblb15 wl_rep vdd vss sram_cell
cwl5 wl5 vss 50.2f
cwlrep wl_rep vss 50.2f
cwl0 wl0 vss 64.3f
cwl1 wl1 vss 64.3f
cwl2 wl2 vss 64.3f
cwl3 wl3 vss 64.3f
cwl4 wl4 vss 64.3f
cwl6 wl6 vss 64.3f
cwl7 wl7 vss 64.3f
cwl8 wl8 vss 64.3f
cwl9 wl9 vss 64.3f
cwl10 wl10 vss 64.3f
cwl11 wl11 vss 64.3f
cwl12 wl12 vss 64.3f
cwl13 wl13 vss 64.3f
cwl14 wl14 vss 64.3f
cwl15 wl15 vss 64.3f

* GLOBAL LINES
* The other 15 columns each add their gates at 1.3 fF per um of gate width
* and the drawn colread's own tracks on the line (from its extraction: pch_b
* 3.1 fF, pge 7.8 fF, sae 17.1 fF, cal_l 3.0 fF). The line itself is 334 um of
* met2 at 0.2 fF/um (16 pitches of 19.6 um and 20 um into the timing block),
* 66.7 fF. Gate width in a column: pch_b 4.8 um, pge 1.7 um, sae 5.0 um,
* wclk 1.3 um. wde and cal_l keep their earlier gate estimates, and every
* line gains the 54.7 fF of wire that the wider pitch adds.
cpch pch_b vss 206f
cpge pge vss 217f
csae sae vss 421f
cwde wde vss 160f
ccal cal_l vss 175f
cwclk wclk vss 92f
* clk runs only from its pin beside the timing block to the decoder and
* timing flops, 50 um of met2 as in the core.
cclk clk vss 10f
.ends column_slice
