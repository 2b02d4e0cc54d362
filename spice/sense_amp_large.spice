* sense_amp_large
.subckt sense_amp_large bl blb pg_b sae sel_l pch_b out outb vdd vss

* PASS GATES
* 0.84 um passes a 300 mV swing onto the latch node well within the sensing window
XPGL bl pg_b out vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPGR blb pg_b outb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* INPUT PAIR
* Two fingers of 1.0/0.5 a side, drawn ABBA, give W x L = 1 um2 for an offset sigma near 8 mV.
XNL1 out outb tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL2 out outb tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR1 outb out tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR2 outb out tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LATCH PULL-UPS
* long enough to match well, they conduct only after the nodes have split
XPL out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL
* 2 um sinks the pair current with little drop at ss_cold; the select below it is as wide
XNT tail sae ts vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS ts sel_l vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NODE PRECHARGE
* The tail is off before pch_b falls, so one device a node needs no series switch.
XPPL out pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPPR outb pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sense_amp_large
