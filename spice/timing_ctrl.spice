* timing_ctrl

* GATES
* Defaults are minimum NMOS with an hvt PMOS twice as wide.
.subckt timing_inv a y vdd vss wn=0.42 wp=0.84 lenn=0.15 lenp=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l={lenp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends timing_inv

* Standard-Vt PMOS for the sensing window, where speed sets the swing.
.subckt timing_invs a y vdd vss wn=0.42 wp=0.84
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends timing_invs

.subckt timing_nand2 a b y vdd vss wn=0.84 wp=0.84
XNA y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends timing_nand2

.subckt timing_nand3 a b c y vdd vss wn=1.26 wp=0.84
XNA y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNC mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB y b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPC y c vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends timing_nand3

* Standard-Vt PMOS where the rising output is timed.
.subckt timing_nand2s a b y vdd vss wn=0.84 wp=0.84
XNA y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends timing_nand2s

* Standard-Vt PMOS where the rising output is timed.
.subckt timing_nor2s a b y vdd vss wn=0.42 wp=1.68
XNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends timing_nor2s

.subckt timing_nor2 a b y vdd vss wn=0.42 wp=1.68
XNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XPA mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XPB y b mid vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends timing_nor2

* SAE SELECT
* y = NOT(a1.b1 + a2.b2 + a3.b3). The a inputs are the taps and the hold
* term, each on the NMOS next to the output, so sae rises two gates after a tap.
.subckt timing_aoi222 a1 b1 a2 b2 a3 b3 y vdd vss wn=1.5 wp=1.5
XN1A y a1 n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XN1B n1 b1 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XN2A y a2 n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XN2B n2 b2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XN3A y a3 n3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XN3B n3 b3 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP1A p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XP1B p1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XP2A p2 a2 p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XP2B p2 b2 p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XP3A y a3 p2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XP3B y b3 p2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends timing_aoi222

* FLOP
* Positive-edge master-slave like the address flops. rst clears master and
* slave together, so a reset while clk is still high is not undone by the
* open slave.
.subckt timing_flop clk d rst q vdd vss
xck1 clk ckb vdd vss timing_inv
xck2 ckb ck vdd vss timing_inv
xd1 d d1 vdd vss timing_inv
xd2 d1 d2 vdd vss timing_inv
xd3 d2 d3 vdd vss timing_inv
xrb rst rstb vdd vss timing_inv

* master, open while clk is low
XTMN d3 ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTMP d3 ck m vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm m rst mb vdd vss timing_nor2 wn=0.42 wp=0.84
XKMP1 kmp mb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKMP2 m ckb kmp vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKMN2 m ck kmn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKMN1 kmn mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave, open while clk is high
XTSN mb ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTSP mb ckb s vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs s rstb sb vdd vss timing_nand2 wn=0.42 wp=0.42
XKSP1 ksp sb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKSP2 s ck ksp vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKSN2 s ckb ksn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKSN1 ksn sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xq sb q vdd vss timing_inv wn=0.64 wp=1.28
.ends timing_flop

* WRITE CLOCK LATCH
* Transparent while clk is low. d enters through the pass gates directly,
* because its source is a gate output, and q = NOT(d).
.subckt timing_latch clk d q vdd vss
xck1 clk ckb vdd vss timing_inv
xck2 ckb ck vdd vss timing_inv
XTN d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTP d ck m vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm m q vdd vss timing_inv
XKP1 kp q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKP2 m ckb kp vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN2 m ck kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN1 kn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends timing_latch

.subckt timing_ctrl clk en we cal wl_rep wlen wlend pch_b pge sae wde cal_l wclk vdd vss

* INPUT FLOPS
* The en flop is the access flop act. done resets it at the end of the
* chain, and clears it after power-up without a clock edge.
xfa clk en done act vdd vss timing_flop
xfw clk we vss wel vdd vss timing_flop
xfc clk cal vss call vdd vss timing_flop
xwb wel welb vdd vss timing_inv
xcb call calb vdd vss timing_inv

* WRITE CLOCK
* en and we are caught while clk is low and gate clk, so the 16 write-driver
* flops clock only in a write cycle. Every write_driver delays d by two
* stages to match the gate, which keeps the hold at the pins.
xgn en we gwb vdd vss timing_nand2
xgl clk gwb gw vdd vss timing_latch
xgc clk gw wclkb vdd vss timing_nand2 wn=4.0 wp=2.0
xgd wclkb wclk vdd vss timing_invs wn=2.5 wp=10.0

* READ TAP SELECT
xs1 call welb sel1b vdd vss timing_nand2
xs2 calb welb sel2b vdd vss timing_nand2
xs1i sel1b sel1 vdd vss timing_inv
xs2i sel2b sel2 vdd vss timing_inv

* CAL_L DRIVER
* Tapered to drive cal_l across 16 columns (about 175 fF).
xcd1 call cald vdd vss timing_inv wn=0.84 wp=1.68
xcd2 cald cal_l vdd vss timing_inv wn=3.0 wp=6.0

* ACCESS DELAYS
* wlen waits for act_d so that the predecoders settle before any wordline opens.
xad1 act ad1 vdd vss timing_inv
xad2 ad1 act_d vdd vss timing_inv
xad3 act_d ad3 vdd vss timing_inv
xad4 ad3 act_dd vdd vss timing_inv

* PCH_B
* pch_b rises with act and falls behind sae, when act_dd has fallen. The
* 5/10 um output stage drives about 210 fF of global line and precharge
* gates, and the stages ahead of it keep a taper near three.
xpn act act_dd pchn vdd vss timing_nor2 wn=0.84 wp=3.0
xpd1 pchn pch1 vdd vss timing_inv wn=0.5 wp=1.0
xpd2 pch1 pchi vdd vss timing_inv wn=1.6 wp=3.2
xpd3 pchi pch_b vdd vss timing_inv wn=5.0 wp=10.0

* TAP1
* Taken from wlen, ahead of the replica row, because the select gate and the
* sae driver alone take longer than the whole tap1 window.
xt1 wlen t1 vdd vss timing_invs
* The 0.5 um PMOS of the second stage trims the tap1 swing.
xt2 t1 tap1 vdd vss timing_inv wn=0.42 wp=0.5

* REPLICA CHAIN
* Long-channel stages set the write tap late enough for a write at fs_cold.
* The NOR holds the long stages in their idle state during reads, which never
* use the write tap, and a write starts from that same state. Each stage is
* long only on the device that switches on the forward edge, so the chain
* recovers in about 1.2 ns at ss_cold and a following write cannot see a
* stale wtap.
xr1 wl_rep c1 vdd vss timing_inv
xr2 c1 welb c2 vdd vss timing_nor2
xr3 c2 c3 vdd vss timing_inv lenn=0.5
xr4 c3 c4 vdd vss timing_inv lenp=0.5
xr5 c4 c5 vdd vss timing_inv lenn=0.5
xr6 c5 c6 vdd vss timing_inv lenp=0.5
xr7 c6 c7 vdd vss timing_inv lenn=0.5
xr8 c7 c8 vdd vss timing_inv lenp=0.5
xr9 c8 c9 vdd vss timing_inv lenn=0.5
xr10 c9 c10 vdd vss timing_inv lenp=0.5
xr11 c10 c11 vdd vss timing_inv lenn=0.5
xr12 c11 c12 vdd vss timing_inv lenp=0.5
xr13 c12 c13 vdd vss timing_inv lenn=0.5
xr14 c13 wtap vdd vss timing_inv lenp=0.5

* SAE
* tap2 is the far end of wl_rep itself. The third term holds sae after wlen
* has closed the replica row. The driver stages are skewed for the rising
* edge only (fall is not timed), ending in 48 um of PMOS for about 440 fF of
* global line: 16 columns of gates and drawn colread tracks at 19.6 um pitch.
xsa tap1 sel1 wl_rep sel2 sae act saen vdd vss timing_aoi222 wn=2.0 wp=0.84
xsd1 saen sae1 vdd vss timing_invs wn=1.0 wp=6.0
xsd2 sae1 sae2 vdd vss timing_invs wn=12.0 wp=2.0
xsd3 sae2 sae vdd vss timing_invs wn=4.0 wp=48.0
xsh sae saeh vdd vss timing_inv

* WRITE STOP
* act_dd clears the stop latch, so done releases a few stages after act has
* fallen while wtap is still high.
xwt1 wtap wel act_dd wstopg vdd vss timing_nand3 wn=0.84 wp=0.84
xwt2 wstop act_dd wholdb vdd vss timing_nand2
xwt3 wstopg wholdb wstop vdd vss timing_nand2
xwt4 wstop wstopn vdd vss timing_inv

* WLEN
* wlen falls two stages after the AOI output, level with sae, because every
* column draws bitline charge until the wordline closes. The NAND has a
* standard-Vt PMOS for that edge.
xwe act act_dd wstopn wlenp vdd vss timing_nand3
xwei wlenp wlenq vdd vss timing_inv wn=0.84 wp=1.68
xwes wlenq saen wlenb vdd vss timing_nand2s wn=2.0 wp=2.0
* replica row and tap1 only
xwld wlenb wlen vdd vss timing_inv wn=0.5 wp=0.8

* DATA WORDLINE CLOSE
* In a read, wl_rep sets a latch that closes the 16 data wordlines, and
* act_dd clears it. wlen itself still follows saen, because closing wlen
* from wl_rep would ring through the replica row.
xcs wl_rep welb closesb vdd vss timing_nand2 wn=2.0 wp=0.42
xcl closesb closehb close vdd vss timing_nand2s wn=1.0 wp=2.0
xch close act_dd closehb vdd vss timing_nand2
* 3 um NMOS for a fast fall into 16 decoder inputs
xwdl close wlenb wlend vdd vss timing_nor2s wn=3.0 wp=8.0

* PGE
* sized for about 220 fF of line, drawn colread tracks and minimum pass-gate
* enables, so that pge still falls ahead of the tails
xpg act welb sae2 pgeb vdd vss timing_nand3 wn=4.0 wp=2.8
xpgd pgeb pge vdd vss timing_inv wn=8.0 wp=12.0

* WDE
xwd act wel wstopn wdeb vdd vss timing_nand3 wn=3.0 wp=2.0
xwdd wdeb wde vdd vss timing_inv wn=4.5 wp=9.0

* DONE DELAY
* Eight stages, long only on the device that switches as sae rises, hold done
* off long enough for the large amplifier to resolve and release it within a
* few hundred ps of sae falling. A write bypasses the chain through wstopn,
* because no amplifier fires and the write tap already ends late.
xdl1 saeh e1 vdd vss timing_inv lenp=0.4
xdl2 e1 e2 vdd vss timing_inv lenn=0.4
xdl3 e2 e3 vdd vss timing_inv lenp=0.4
xdl4 e3 e4 vdd vss timing_inv lenn=0.4
xdl5 e4 e5 vdd vss timing_inv lenp=0.4
xdl6 e5 e6 vdd vss timing_inv lenn=0.4
xdl7 e6 e7 vdd vss timing_inv lenp=0.4
xdl8 e7 e8 vdd vss timing_inv lenn=0.4
xdn e8 wstopn done vdd vss timing_nand2
.ends timing_ctrl
