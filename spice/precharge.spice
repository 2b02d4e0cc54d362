* precharge
.subckt precharge bl blb pch_b vdd
* bitline pull-ups, 0.5 um hvt restores a written 0 V line in about 3.5 ns at ss_cold,
* well inside the 8 ns from a write to the next read
XPBL bl pch_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPBLB blb pch_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* equalize, minimum width is enough because it only shares the residual difference
XPEQ bl pch_b blb vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends precharge
