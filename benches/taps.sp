taps: tap1 and tap2 bitline swing on one column slice

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* INPUTS
* Two reads of word 5, the first with cal high (tap1), the second at tap2.
* Inputs change on the falling clock edge, as the controller drives them.
.param tr=100p
vclk clks 0 pulse(0 {vdd} 2n {tr} {tr} {10n-tr} 20n)
ven ens 0 {vdd}
vwe wes 0 0
vcal cals 0 pwl(0 {vdd} 12n {vdd} {12n+tr} 0)
va0 a0s 0 {vdd}
va1 a1s 0 0
va2 a2s 0 {vdd}
va3 a3s 0 0
vd ds 0 0
rclk clks clk 2k
ren ens en 2k
rwe wes we 2k
rcal cals cal 2k
ra0 a0s a0 2k
ra1 a1s a1 2k
ra2 a2s a2 2k
ra3 a3s a3 2k
rd ds d 2k

* COLUMN SLICE
xs clk en we cal a0 a1 a2 a3 d vss q bl blb vdd vss column_slice

* INITIAL STATE
.ic v(xs.xc0.q)=0 v(xs.xc0.qb)={vdd} v(xs.xc1.q)={vdd} v(xs.xc1.qb)=0
.ic v(xs.xc2.q)=0 v(xs.xc2.qb)={vdd} v(xs.xc3.q)={vdd} v(xs.xc3.qb)=0
.ic v(xs.xc4.q)=0 v(xs.xc4.qb)={vdd} v(xs.xc5.q)={vdd} v(xs.xc5.qb)=0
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
* Truncation control at 1 instead of 7 keeps the swings within 0.5 mV of a
* 5 ps step at under half the run time.
option trtol=1
save vdd clk bl blb xs.sae xs.pch_b xs.wl5 xs.wl_rep xs.wlen xs.pge xs.wl0 xs.wl1 xs.wl2 xs.wl3 xs.wl4 xs.wl6 xs.wl7 xs.wl8 xs.wl9 xs.wl10 xs.wl11 xs.wl12 xs.wl13 xs.wl14 xs.wl15
tran 50p 32n

* THRESHOLD
meas tran supply find v(vdd) at=1n
let half = supply/2

* SWINGS AT SAE
let tap1 = -1
let tap2 = -1
meas tran tsae1 when v(xs.sae)=$&half rise=1
meas tran tsae2 when v(xs.sae)=$&half rise=2
let diff = v(bl)-v(blb)
meas tran tap1 find diff at=$&tsae1
meas tran tap2 find diff at=$&tsae2

* DELAYS OF THE TAP2 READ
meas tran tclk when v(clk)=$&half rise=2
meas tran twl when v(xs.wl5)=$&half rise=2
meas tran tpch when v(xs.pch_b)=$&half fall=2

* WORDLINE CLOSE AND SAE WIDTH OF THE TAP2 READ
meas tran twlc when v(xs.wl5)=$&half fall=2
meas tran tsaef when v(xs.sae)=$&half fall=2
meas tran close find diff at=$&twlc

* STRAY WORDLINES
let stray = 0
if vecmax(v(xs.wl0)) > half/2
  let stray = stray + 1
end
if vecmax(v(xs.wl1)) > half/2
  let stray = stray + 1
end
if vecmax(v(xs.wl2)) > half/2
  let stray = stray + 1
end
if vecmax(v(xs.wl3)) > half/2
  let stray = stray + 1
end
if vecmax(v(xs.wl4)) > half/2
  let stray = stray + 1
end
if vecmax(v(xs.wl6)) > half/2
  let stray = stray + 1
end
if vecmax(v(xs.wl7)) > half/2
  let stray = stray + 1
end
if vecmax(v(xs.wl8)) > half/2
  let stray = stray + 1
end
if vecmax(v(xs.wl9)) > half/2
  let stray = stray + 1
end
if vecmax(v(xs.wl10)) > half/2
  let stray = stray + 1
end
if vecmax(v(xs.wl11)) > half/2
  let stray = stray + 1
end
if vecmax(v(xs.wl12)) > half/2
  let stray = stray + 1
end
if vecmax(v(xs.wl13)) > half/2
  let stray = stray + 1
end
if vecmax(v(xs.wl14)) > half/2
  let stray = stray + 1
end
if vecmax(v(xs.wl15)) > half/2
  let stray = stray + 1
end

* REPORT
* A stray wordline or a swing of the wrong sign means a broken path, so no figure is printed.
if stray = 0
  if tap1 > 0
    let tap1_mv = 1000*tap1
    echo "tap1_swing_mv = $&tap1_mv"
  end
  if tap2 > 0
    let tap2_mv = 1000*tap2
    echo "tap2_swing_mv = $&tap2_mv"
  end
  if close > 0
    let close_mv = 1000*close
    echo "close_swing_mv = $&close_mv"
  end
  if tap1 > 0 & tap2 > 0
    let ratio = tap1/tap2
    echo "tap_ratio = $&ratio"
  end
end
let clk_to_wl = 1e9*(twl-tclk)
let clk_to_sae = 1e9*(tsae2-tclk)
let clk_to_pch_fall = 1e9*(tpch-tclk)
echo "clk_to_wl_ns = $&clk_to_wl"
echo "clk_to_sae_ns = $&clk_to_sae"
let sae_width = 1e9*(tsaef-tsae2)
echo "clk_to_pch_fall_ns = $&clk_to_pch_fall"
echo "sae_width_ns = $&sae_width"
echo "stray_wordlines = $&stray"
.endc

.include ../spice/colread.spice
.include column_slice.inc
.end
