* write_driver
.subckt write_driver clk d wde bl blb vdd vss
* Junctions are taken as one contacted diffusion 0.29 um long on each side
* of the gate. Every PMOS is hvt to hold the column leakage down. Inverter
* PMOS are twice the NMOS width, which roughly balances an hvt stage.

* CLOCK PHASES
* minimum stages, so the master closes soon after clk rises
XNCK1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPCK1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNCK2 clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPCK2 clki clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* DATA INPUT
* clk comes through the write clock gate in timing_ctrl, two stages late,
* so d passes three inverters against the master's close. The middle stage
* is 0.8 um long, so that with the pins' 0.2 ns hold the complement of d
* reaches the master at least 150 ps after it closes (make hold-margins).
* At 0.4 um that margin was 58 ps at ss_cold.
XNIN1 d1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPIN1 d1 d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNIN2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPIN2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.8 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNIN dn d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPIN dn d2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* MASTER LATCH
* Transparent while clk is low. Minimum devices are enough because the
* keeper is clocked off while the gate writes, so nothing is ratioed.
XNTM dn clkb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPTM dn clki m vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNM mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPM mb m vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* clocked keeper, on while clk is high
XPKM1 km_p mb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPKM2 m clkb km_p vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNKM2 m clki km_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNKM1 km_n mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SLAVE LATCH
* transparent while clk is high, minimum devices as in the master
XNTS mb clki s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPTS mb clkb s vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNS sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPS sb s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* clocked keeper, on while clk is low
XPKS1 ks_p sb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPKS2 s clki ks_p vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNKS2 s clkb ks_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNKS1 ks_n sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* buffer keeps the NOR load off the storage node
XNSB sbb sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPSB sbb sb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* WRITE ENABLE
XNWE wdeb wde vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPWE wdeb wde vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* PULL-DOWN GATES
* gbl = wde and not d, gblb = wde and d
* series hvt pull-ups at three times the minimum width, because two of them stack
XPGL1 gbl_p wdeb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XPGL2 gbl sbb gbl_p vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XNGL1 gbl wdeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNGL2 gbl sbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPGR1 gblb_p wdeb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XPGR2 gblb sb gblb_p vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XNGR1 gblb wdeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNGR2 gblb sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BITLINE PULL-DOWNS
* 1.50 um brings a 45 fF bitline to 0.2 V within 330 ps of wde at fs_cold
* (390 ps at ss_cold) and holds it far below the cell's 0.48 V write trip
XNBL bl gbl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNBLB blb gblb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends write_driver
