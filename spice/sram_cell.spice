* sram_cell
.subckt sram_cell bl blb wl vdd vss
* Junctions are taken as one contacted diffusion 0.29 um long on each side
* of the gate, so ad = W x 0.29 and pd = 2 (W + 0.29).

* PULL-UP
* L of 0.25 cuts the off current of the pull-up by seven times at ff_hot against 0.18
XPL q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PULL-DOWN
* cell ratio 1.5 in W against the access device, 4 in W/L
XNL q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XNR qb q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

* ACCESS
* L of 0.40 holds the read current near 90 uA at tt and lowers its Vt
* mismatch, and the gates still keep the wordline near 25 fF
XAL bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.40 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAR blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.40 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sram_cell
