* sense_amp_large
.subckt sense_amp_large bl blb pg_b sae pch_b out outb vdd vss

* PASS GATES
* 0.84 um passes a 300 mV swing onto the latch node well within the sensing window
XPGL bl pg_b out vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPGR blb pg_b outb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* INPUT PAIR
* Two fingers of 1.0/0.5 a side give W x L = 1 um2 for an offset sigma near 8 mV.
XNL1 out outb tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL2 out outb tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR1 outb out tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR2 outb out tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH PULL-UPS
* long enough to match well, they conduct only after the nodes have split
XPL1 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPL2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPR1 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPR2 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58

* TAIL
* two fingers of 1.0 um sink the pair current with little drop at ss_cold
XNT1 tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNT2 tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NODE PRECHARGE
* Both nodes are restored every cycle, selected or not, because they power up unequal.
* Each node precharges through its own sae switch, because pch_b falls while
* the tail still holds the low node and would otherwise draw a crowbar current.
* A shared switch node would short the two latch nodes, and both nodes reach
* the rail anyway, so no equalize is used. The restore starts only when sae falls,
* about 2.7 ns before the next pge at ss_cold in an 8 ns cycle, so the series pair
* is 0.84 um of standard-Vt PMOS. They conduct in standby and leak nothing there.
XPSL npl sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPPL out pch_b npl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPSR npr sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPPR outb pch_b npr vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends sense_amp_large
