hold: hold margin of the input flops at the pins, one column slice

* A write of 1 to word 5 at 10 ns and a read of word 5 at 20 ns. Every input
* is valid from 1 ns before the source clock edge to 0.2 ns after it and
* carries the complement outside that window, as the whole-macro harness
* drives the pins. The sources have 100 ps edges and reach the pins through
* the same library buffers as in the harness, so the clk pin carries the
* macro's own clock load.
*
* A flop's margin is the time from its master closing (its internal clock at
* half supply) to the complement reaching the master's input (half supply),
* for the write-driver flop (d), address flop 0 (a0), the en flop and the we
* flop in the write, and the we flop in the read. min_margin_ps is the
* smallest of the five, pin_hold_ps the time from the clk pin to the d pin.

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0
.option klu

* INPUTS
vclk clks 0 pulse(0 {vdd} 10n 0.1n 0.1n 4.9n 10n)
ven ens 0 pwl(0 0 9n 0 9.1n {vdd} 10.2n {vdd} 10.3n 0 19n 0 19.1n {vdd} 20.2n {vdd} 20.3n 0)
vwe wes 0 pwl(0 0 9n 0 9.1n {vdd} 10.2n {vdd} 10.3n 0 20.2n 0 20.3n {vdd})
va0 a0s 0 pwl(0 0 9n 0 9.1n {vdd} 10.2n {vdd} 10.3n 0 19n 0 19.1n {vdd} 20.2n {vdd} 20.3n 0)
va1 a1s 0 pwl(0 {vdd} 9n {vdd} 9.1n 0 10.2n 0 10.3n {vdd} 19n {vdd} 19.1n 0 20.2n 0 20.3n {vdd})
va2 a2s 0 pwl(0 0 9n 0 9.1n {vdd} 10.2n {vdd} 10.3n 0 19n 0 19.1n {vdd} 20.2n {vdd} 20.3n 0)
va3 a3s 0 pwl(0 {vdd} 9n {vdd} 9.1n 0 10.2n 0 10.3n {vdd} 19n {vdd} 19.1n 0 20.2n 0 20.3n {vdd})
vd ds 0 pwl(0 0 9n 0 9.1n {vdd} 10.2n {vdd} 10.3n 0)
xbclk clks vss vss vdd vdd clk sky130_fd_sc_hd__buf_4
xben ens vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbwe wes vss vss vdd vdd we sky130_fd_sc_hd__buf_2
xba0 a0s vss vss vdd vdd a0 sky130_fd_sc_hd__buf_2
xba1 a1s vss vss vdd vdd a1 sky130_fd_sc_hd__buf_2
xba2 a2s vss vss vdd vdd a2 sky130_fd_sc_hd__buf_2
xba3 a3s vss vss vdd vdd a3 sky130_fd_sc_hd__buf_2
xbd ds vss vss vdd vdd d sky130_fd_sc_hd__buf_2

* COLUMN SLICE
xs clk en we vss a0 a1 a2 a3 d vss q bl blb vdd vss column_slice

* INITIAL STATE
* Word 5 holds 0 before the write, so the write has to flip it.
.ic v(xs.xc0.q)=0 v(xs.xc0.qb)={vdd} v(xs.xc1.q)={vdd} v(xs.xc1.qb)=0
.ic v(xs.xc2.q)=0 v(xs.xc2.qb)={vdd} v(xs.xc3.q)={vdd} v(xs.xc3.qb)=0
.ic v(xs.xc4.q)=0 v(xs.xc4.qb)={vdd} v(xs.xc5.q)=0 v(xs.xc5.qb)={vdd}
.ic v(xs.xc6.q)=0 v(xs.xc6.qb)={vdd} v(xs.xc7.q)={vdd} v(xs.xc7.qb)=0
.ic v(xs.xc8.q)=0 v(xs.xc8.qb)={vdd} v(xs.xc9.q)={vdd} v(xs.xc9.qb)=0
.ic v(xs.xc10.q)=0 v(xs.xc10.qb)={vdd} v(xs.xc11.q)={vdd} v(xs.xc11.qb)=0
.ic v(xs.xc12.q)=0 v(xs.xc12.qb)={vdd} v(xs.xc13.q)={vdd} v(xs.xc13.qb)=0
.ic v(xs.xc14.q)=0 v(xs.xc14.qb)={vdd} v(xs.xc15.q)={vdd} v(xs.xc15.qb)=0
.ic v(xs.xw5c0.q)=0 v(xs.xw5c0.qb)={vdd} v(xs.xw5c1.q)=0 v(xs.xw5c1.qb)={vdd} v(xs.xw5c2.q)=0 v(xs.xw5c2.qb)={vdd}
.ic v(xs.xw5c3.q)=0 v(xs.xw5c3.qb)={vdd} v(xs.xw5c4.q)=0 v(xs.xw5c4.qb)={vdd} v(xs.xw5c5.q)=0 v(xs.xw5c5.qb)={vdd}
.ic v(xs.xw5c6.q)=0 v(xs.xw5c6.qb)={vdd} v(xs.xw5c7.q)=0 v(xs.xw5c7.qb)={vdd} v(xs.xw5c8.q)=0 v(xs.xw5c8.qb)={vdd}
.ic v(xs.xw5c9.q)=0 v(xs.xw5c9.qb)={vdd} v(xs.xw5c10.q)=0 v(xs.xw5c10.qb)={vdd} v(xs.xw5c11.q)=0 v(xs.xw5c11.qb)={vdd}
.ic v(xs.xw5c12.q)=0 v(xs.xw5c12.qb)={vdd} v(xs.xw5c13.q)=0 v(xs.xw5c13.qb)={vdd} v(xs.xw5c14.q)=0 v(xs.xw5c14.qb)={vdd}
.ic v(xs.xrepc0.q)=0 v(xs.xrepc0.qb)={vdd} v(xs.xrepc1.q)=0 v(xs.xrepc1.qb)={vdd} v(xs.xrepc2.q)=0 v(xs.xrepc2.qb)={vdd} v(xs.xrepc3.q)=0 v(xs.xrepc3.qb)={vdd}
.ic v(xs.xrepc4.q)=0 v(xs.xrepc4.qb)={vdd} v(xs.xrepc5.q)=0 v(xs.xrepc5.qb)={vdd} v(xs.xrepc6.q)=0 v(xs.xrepc6.qb)={vdd} v(xs.xrepc7.q)=0 v(xs.xrepc7.qb)={vdd}
.ic v(xs.xrepc8.q)=0 v(xs.xrepc8.qb)={vdd} v(xs.xrepc9.q)=0 v(xs.xrepc9.qb)={vdd} v(xs.xrepc10.q)=0 v(xs.xrepc10.qb)={vdd} v(xs.xrepc11.q)=0 v(xs.xrepc11.qb)={vdd}
.ic v(xs.xrepc12.q)=0 v(xs.xrepc12.qb)={vdd} v(xs.xrepc13.q)=0 v(xs.xrepc13.qb)={vdd} v(xs.xrepc14.q)=0 v(xs.xrepc14.qb)={vdd} v(xs.xrepc15.q)=0 v(xs.xrepc15.qb)={vdd}
.ic v(xs.xtc.xfa.s)=0 v(xs.xtc.xfa.m)={vdd} v(xs.xtc.xfw.s)=0 v(xs.xtc.xfw.m)={vdd} v(xs.xtc.xfc.s)=0 v(xs.xtc.xfc.m)={vdd}
.ic v(xs.xrd.xf0.s)=0 v(xs.xrd.xf1.s)=0 v(xs.xrd.xf2.s)=0 v(xs.xrd.xf3.s)=0

.control
set num_threads=1
save clk d xs.xwd.clki xs.xwd.dn xs.xrd.xf0.ck xs.xrd.xf0.d3 xs.xtc.xfa.ck xs.xtc.xfa.d3 xs.xtc.xfw.ck xs.xtc.xfw.d3 xs.xc5.q q
tran 20p 30n
let h = @vsup[dc] / 2
meas tran clk_pin when v(clk)=h rise=1 td=9.5n
meas tran d_pin when v(d)=h fall=1 td=9.5n
meas tran wd_close when v(xs.xwd.clki)=h rise=1 td=9.5n
meas tran wd_data when v(xs.xwd.dn)=h rise=1 td=10n
meas tran a_close when v(xs.xrd.xf0.ck)=h rise=1 td=9.5n
meas tran a_data when v(xs.xrd.xf0.d3)=h rise=1 td=10n
meas tran en_close when v(xs.xtc.xfa.ck)=h rise=1 td=9.5n
meas tran en_data when v(xs.xtc.xfa.d3)=h rise=1 td=10n
meas tran we_close when v(xs.xtc.xfw.ck)=h rise=1 td=9.5n
meas tran we_data when v(xs.xtc.xfw.d3)=h rise=1 td=10n
meas tran rwe_close when v(xs.xtc.xfw.ck)=h rise=1 td=19.5n
meas tran rwe_data when v(xs.xtc.xfw.d3)=h fall=1 td=20n
meas tran cell_after_write find v(xs.xc5.q) at=18n
meas tran q_after_read find v(q) at=29n
let pin_hold = (d_pin - clk_pin) * 1e12
let wd = (wd_data - wd_close) * 1e12
let ad = (a_data - a_close) * 1e12
let en = (en_data - en_close) * 1e12
let we = (we_data - we_close) * 1e12
let rwe = (rwe_data - rwe_close) * 1e12
let low = wd
if ad < low
  let low = ad
end
if en < low
  let low = en
end
if we < low
  let low = we
end
if rwe < low
  let low = rwe
end
* the write must have stored 1 and the read must return it
let wrong = 0
if cell_after_write < h | q_after_read < h
  let wrong = 1
end
echo "pin_hold_ps = $&pin_hold"
echo "wd_margin_ps = $&wd"
echo "a_margin_ps = $&ad"
echo "en_margin_ps = $&en"
echo "we_margin_ps = $&we"
echo "read_we_margin_ps = $&rwe"
echo "min_margin_ps = $&low"
echo "write_read_errors = $&wrong"
.endc

.include ../spice/colread.spice
.include column_slice.inc
.end
