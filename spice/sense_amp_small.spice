* sense_amp_small
.subckt sense_amp_small bl blb pg_b sae pch_b out outb vdd vss

* PASS GATES
* minimum, the node capacitance sets the small amplifier's energy
XPGL bl pg_b out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPGR blb pg_b outb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT PAIR
* Two fingers of 0.5/0.4 a side. At L = 0.15 the kit's Vt sigma is near 60 mV a device.
XNL1 out outb tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNL2 out outb tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNR1 outb out tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNR2 outb out tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 ad=0.15 as=0.15 pd=1.58 ps=1.58

* LATCH PULL-UPS
* minimum, they conduct only after the nodes have split
XPL out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TAIL
* 0.84 um keeps the resolve time near that of the large amplifier
XNT tail sae vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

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
.ends sense_amp_small
