* precharge
.subckt precharge bl blb pch_b vdd
* bitline pull-ups, 1 um hvt restores a written 0 V line within 2 ns at ss_cold
XPBL bl pch_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBLB blb pch_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* equalize, minimum width is enough because it only shares the residual difference
XPEQ bl pch_b blb vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends precharge
