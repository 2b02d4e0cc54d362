* sa_select
.subckt sa_select sel cal_l pge pg_s_b pg_l_b sel_s sel_s_b vdd vss

* SMALL CHOSEN
* sel_s_b = NOR(sel, cal_l); minimum static gates, sel and cal_l change only between accesses
XPO1 no sel vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPO2 sel_s_b cal_l no vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNO1 sel_s_b sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNO2 sel_s_b cal_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPS sel_s sel_s_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNS sel_s sel_s_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PASS GATE ENABLES
* pg_b = NAND(pge, select). The pass gates cut off on the rising edge, so
* the PMOS on pge is standard Vt; the stack partner on the select is static.
* Each pge PMOS is sized so that its enable passes 0.8 of vdd about 100 ps
* after pge falls at tt, before sae turns the tail on. pg_s_b carries about
* 6 fF, pg_l_b about 20 fF (most of it the coupling to bl and blb); wider
* devices would load pge, which every column switches in a read.
XPGS1 pg_s_b pge vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGS2 pg_s_b sel_s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNGS1 pg_s_b pge ngs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNGS2 ngs sel_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPGL1 pg_l_b pge vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPGL2 pg_l_b sel_s_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNGL1 pg_l_b pge ngl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNGL2 ngl sel_s_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sa_select
