* sense_amp_small
.subckt sense_amp_small bl blb pg_b sae sel_s pch_b out outb vdd vss

* PASS GATES
* minimum, the node capacitance sets the small amplifier's energy
XPGL bl pg_b out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPGR blb pg_b outb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT PAIR
* Two fingers of 0.5/0.4 a side, drawn ABBA. At L = 0.15 the kit's Vt sigma is near 60 mV a device.
XNL1 out outb tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNL2 out outb tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNR1 outb out tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNR2 outb out tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 ad=0.15 as=0.15 pd=1.58 ps=1.58

* LATCH PULL-UPS
* minimum, they conduct only after the nodes have split
XPL out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPR outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TAIL
* sae on the device next to the pair, the static select below it
XNT tail sae ts vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNS ts sel_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* NODE PRECHARGE
* The tail is off before pch_b falls, so one device a node needs no series switch.
XPPL out pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPPR outb pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sense_amp_small
