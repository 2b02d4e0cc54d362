* out_latch
.subckt out_latch s_out s_outb l_out l_outb q qi vdd vss

* SR LATCH
* qi = NAND(s_outb, l_outb, qbi), qbi = NAND(s_out, l_out, qi). Each amplifier's
* node drives its own input, because a wired pair would join the unselected
* amplifier to the firing one. Precharged nodes hold q. The PMOS on each
* amplifier node is minimum hvt against a 0.84 um NMOS stack, so the inputs
* switch low and a node must fall well below half supply to set the latch.
* In each NMOS stack the amplifier nodes drive the two lower devices (the
* small amplifier's at vss) and the feedback the device at the output: with a
* node at the output that device's source and drain followed the latch state,
* and the two nodes of an amplifier saw gate loads that differed by most of a
* gate while they floated behind closed pass gates (34.6 and 47.9 mV offset
* without mismatch, schematic, tt; -0.27 and -0.76 mV in this order).
XPA1 qi s_outb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA2 qi l_outb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA3 qi qbi vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA1 qi qbi na1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA2 na1 l_outb na2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA3 na2 s_outb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB1 qbi s_out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB2 qbi l_out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB3 qbi qi vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB1 qbi qi nb1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB2 nb1 l_out nb2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB3 nb2 s_out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OUTPUT DRIVER
* q = NOT(qbi), 1.0 um is enough for 10 fF of output wire and load
XPOUT q qbi vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNOUT q qbi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends out_latch
