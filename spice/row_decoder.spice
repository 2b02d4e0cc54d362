* row_decoder

* GATES
* Defaults are minimum NMOS with a PMOS twice as wide, hvt to keep standby
* leakage down.
.subckt rowdec_inv a y vdd vss wn=0.42 wp=0.84
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends rowdec_inv

.subckt rowdec_nand2 a b y vdd vss wn=0.84 wp=0.84
XNA y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends rowdec_nand2

* Input c sits next to the output because wlen arrives last. Its PMOS is
* standard-Vt and wider, so that the wordline closes soon after wlen falls.
.subckt rowdec_nand3 a b c y vdd vss wn=1.26 wp=0.84 wpc=1.26
XNC y c mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNA mid2 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 ad={0.29*wpc} as={0.29*wpc} pd={2*wpc+0.58} ps={2*wpc+0.58}
.ends rowdec_nand3

* ADDRESS FLOP
* Positive-edge master-slave with transmission gates. Three inverters delay the
* data into the master so that d may change 0.15 ns after the clock edge.
.subckt rowdec_flop clk d q qb vdd vss
xck1 clk ckb vdd vss rowdec_inv
xck2 ckb ck vdd vss rowdec_inv
xd1 d d1 vdd vss rowdec_inv
xd2 d1 d2 vdd vss rowdec_inv
xd3 d2 d3 vdd vss rowdec_inv

* master, open while clk is low, minimum devices because the flop drives only its own inverter
XTMN d3 ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTMP d3 ck m vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm m mb vdd vss rowdec_inv
XKMP1 kmp mb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKMP2 m ckb kmp vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKMN2 m ck kmn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKMN1 kmn mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave, open while clk is high
XTSN mb ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTSP mb ckb s vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs s sb vdd vss rowdec_inv
XKSP1 ksp sb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKSP2 s ck ksp vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKSN2 s ckb ksn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKSN1 ksn sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* outputs at 1.5 times minimum, each drives two predecoder gates
xq sb q vdd vss rowdec_inv wn=0.64 wp=1.28
xqb q qb vdd vss rowdec_inv wn=0.64 wp=1.28
.ends rowdec_flop

* WORDLINE DRIVER
* NAND3 stack at three times minimum to match its parallel PMOS, inverter
* sized to raise about 66 fF (16 access-gate pairs and 16 column pitches of
* wire) in about 50 ps at tt. A slower edge leaves the bitlines with almost
* no swing at tap1. The 4 um NMOS closes the wordline quickly, because the
* bitlines discharge until it does. The NAND3 keeps its size, so that wlend
* and the predecoders see the load they were timed for.
.subckt rowdec_driver pa pb wlen wl vdd vss
xn pa pb wlen wlb vdd vss rowdec_nand3 wn=1.26 wp=0.84
xd wlb wl vdd vss rowdec_inv wn=4.0 wp=6.5
.ends rowdec_driver

.subckt row_decoder clk a0 a1 a2 a3 wlen wlend wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl_rep vdd vss

* ADDRESS FLOPS
xf0 clk a0 r0 r0b vdd vss rowdec_flop
xf1 clk a1 r1 r1b vdd vss rowdec_flop
xf2 clk a2 r2 r2b vdd vss rowdec_flop
xf3 clk a3 r3 r3b vdd vss rowdec_flop

* PREDECODE A0 A1
* Each line drives four NAND3 inputs, so its inverter is twice minimum.
xpa0 r0b r1b pab0 vdd vss rowdec_nand2
xpa1 r0 r1b pab1 vdd vss rowdec_nand2
xpa2 r0b r1 pab2 vdd vss rowdec_nand2
xpa3 r0 r1 pab3 vdd vss rowdec_nand2
xia0 pab0 pa0 vdd vss rowdec_inv wn=0.84 wp=1.68
xia1 pab1 pa1 vdd vss rowdec_inv wn=0.84 wp=1.68
xia2 pab2 pa2 vdd vss rowdec_inv wn=0.84 wp=1.68
xia3 pab3 pa3 vdd vss rowdec_inv wn=0.84 wp=1.68

* PREDECODE A2 A3
xpb0 r2b r3b pbb0 vdd vss rowdec_nand2
xpb1 r2 r3b pbb1 vdd vss rowdec_nand2
xpb2 r2b r3 pbb2 vdd vss rowdec_nand2
xpb3 r2 r3 pbb3 vdd vss rowdec_nand2
xib0 pbb0 pb0 vdd vss rowdec_inv wn=0.84 wp=1.68
xib1 pbb1 pb1 vdd vss rowdec_inv wn=0.84 wp=1.68
xib2 pbb2 pb2 vdd vss rowdec_inv wn=0.84 wp=1.68
xib3 pbb3 pb3 vdd vss rowdec_inv wn=0.84 wp=1.68

* WORDLINES
* wlend closes the data rows early in a read, wlen the replica.
xw0 pa0 pb0 wlend wl0 vdd vss rowdec_driver
xw1 pa1 pb0 wlend wl1 vdd vss rowdec_driver
xw2 pa2 pb0 wlend wl2 vdd vss rowdec_driver
xw3 pa3 pb0 wlend wl3 vdd vss rowdec_driver
xw4 pa0 pb1 wlend wl4 vdd vss rowdec_driver
xw5 pa1 pb1 wlend wl5 vdd vss rowdec_driver
xw6 pa2 pb1 wlend wl6 vdd vss rowdec_driver
xw7 pa3 pb1 wlend wl7 vdd vss rowdec_driver
xw8 pa0 pb2 wlend wl8 vdd vss rowdec_driver
xw9 pa1 pb2 wlend wl9 vdd vss rowdec_driver
xw10 pa2 pb2 wlend wl10 vdd vss rowdec_driver
xw11 pa3 pb2 wlend wl11 vdd vss rowdec_driver
xw12 pa0 pb3 wlend wl12 vdd vss rowdec_driver
xw13 pa1 pb3 wlend wl13 vdd vss rowdec_driver
xw14 pa2 pb3 wlend wl14 vdd vss rowdec_driver
xw15 pa3 pb3 wlend wl15 vdd vss rowdec_driver

* REPLICA
* Same gate and driver as a real row, selected by wlen alone.
xwr vdd vdd wlen wl_rep vdd vss rowdec_driver
.ends row_decoder
