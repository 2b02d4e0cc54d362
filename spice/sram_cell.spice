* sram_cell
.subckt sram_cell bl blb wl vdd vss
* pull-ups, long L for leakage
XPL q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.06 as=0.06 pd=0.7 ps=0.7
XPR qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.06 as=0.06 pd=0.7 ps=0.7
* pull-downs, cell ratio 1.5 against the access devices
XNL q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.09 as=0.09 pd=0.9 ps=0.9
XNR qb q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.09 as=0.09 pd=0.9 ps=0.9
* access
XAL bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.7 ps=0.7
XAR blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.7 ps=0.7
.ends sram_cell
