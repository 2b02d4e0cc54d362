* sa_select
.subckt sa_select sel cal_l pge sae pg_s_b pg_l_b sae_s sae_l sel_s vdd vss

* SMALL CHOSEN
* sel_s_b = NOR(sel, cal_l), minimum static gates because sel and cal_l change only between accesses
XPO1 no sel vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPO2 sel_s_b cal_l no vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNO1 sel_s_b sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNO2 sel_s_b cal_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPS sel_s sel_s_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNS sel_s sel_s_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PASS GATE ENABLES
* One NAND stage each, so the pass gates close before the two-stage tail enable fires.
* Minimum devices on pge, a global line; the pass gates close on the PMOS edge.
XPGS1 pg_s_b pge vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPGS2 pg_s_b sel_s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNGS1 pg_s_b pge ngs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNGS2 ngs sel_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPGL1 pg_l_b pge vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPGL2 pg_l_b sel_s_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNGL1 pg_l_b pge ngl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNGL2 ngl sel_s_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TAIL ENABLES
* sae_l drives the large tail (2 um of gate), so its inverter is twice the small one.
* Minimum NAND devices on sae, a global line. The slower fall only delays the tail,
* and the pass gates are already closed by then.
XPES1 sae_s_b sae vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPES2 sae_s_b sel_s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNES1 sae_s_b sae nes vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNES2 nes sel_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPIS sae_s sae_s_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIS sae_s sae_s_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPEL1 sae_l_b sae vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPEL2 sae_l_b sel_s_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNEL1 sae_l_b sae nel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNEL2 nel sel_s_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPIL sae_l sae_l_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNIL sae_l sae_l_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sa_select
