model core: two reads of the transistor core with the selects preset

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/sram_array.spice
.include $ROOT/spice/cupsenseram_core.spice

* SUPPLIES
vcore vdd 0 {vdd}
vio vio 0 {vdd}

* INPUTS
* Words 10 and 5 at 10 ns, with q preset to word 5, so that each read
* follows a read of other data. Inputs change on the falling clock edge, as
* the controller drives them. The selects keep the large
* amplifier in columns 2, 3, 7 and 12, as calibration leaves them in the
* macro bench.
.param tr=100p
vclk clks 0 pulse(0 {vdd} 2n {tr} {tr} {5n-tr} 10n)
vhigh high 0 {vdd}
vlow low 0 0
va0 a0s 0 pwl(0 0 7n 0 {7n+tr} {vdd})
va1 a1s 0 pwl(0 {vdd} 7n {vdd} {7n+tr} 0)
va2 a2s 0 pwl(0 0 7n 0 {7n+tr} {vdd})
va3 a3s 0 pwl(0 {vdd} 7n {vdd} {7n+tr} 0)
rclk clks clk 2k
ren high en 2k
rwe low we 2k
rcal low cal 2k
ra0 a0s a0 2k
ra1 a1s a1 2k
ra2 a2s a2 2k
ra3 a3s a3 2k
rd0 low d0 2k
rd1 low d1 2k
rd2 low d2 2k
rd3 low d3 2k
rd4 low d4 2k
rd5 low d5 2k
rd6 low d6 2k
rd7 low d7 2k
rd8 low d8 2k
rd9 low d9 2k
rd10 low d10 2k
rd11 low d11 2k
rd12 low d12 2k
rd13 low d13 2k
rd14 low d14 2k
rd15 low d15 2k
rsel0 high sel0 2k
rsel1 high sel1 2k
rsel2 low sel2 2k
rsel3 low sel3 2k
rsel4 high sel4 2k
rsel5 high sel5 2k
rsel6 high sel6 2k
rsel7 low sel7 2k
rsel8 high sel8 2k
rsel9 high sel9 2k
rsel10 high sel10 2k
rsel11 high sel11 2k
rsel12 low sel12 2k
rsel13 high sel13 2k
rsel14 high sel14 2k
rsel15 high sel15 2k

* CORE
xcore clk en we cal a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 cupsenseram_core

* OUTPUT LOADS
xload0 q0 0 0 vio vio qbuf0 sky130_fd_sc_hd__buf_2
xload1 q1 0 0 vio vio qbuf1 sky130_fd_sc_hd__buf_2
xload2 q2 0 0 vio vio qbuf2 sky130_fd_sc_hd__buf_2
xload3 q3 0 0 vio vio qbuf3 sky130_fd_sc_hd__buf_2
xload4 q4 0 0 vio vio qbuf4 sky130_fd_sc_hd__buf_2
xload5 q5 0 0 vio vio qbuf5 sky130_fd_sc_hd__buf_2
xload6 q6 0 0 vio vio qbuf6 sky130_fd_sc_hd__buf_2
xload7 q7 0 0 vio vio qbuf7 sky130_fd_sc_hd__buf_2
xload8 q8 0 0 vio vio qbuf8 sky130_fd_sc_hd__buf_2
xload9 q9 0 0 vio vio qbuf9 sky130_fd_sc_hd__buf_2
xload10 q10 0 0 vio vio qbuf10 sky130_fd_sc_hd__buf_2
xload11 q11 0 0 vio vio qbuf11 sky130_fd_sc_hd__buf_2
xload12 q12 0 0 vio vio qbuf12 sky130_fd_sc_hd__buf_2
xload13 q13 0 0 vio vio qbuf13 sky130_fd_sc_hd__buf_2
xload14 q14 0 0 vio vio qbuf14 sky130_fd_sc_hd__buf_2
xload15 q15 0 0 vio vio qbuf15 sky130_fd_sc_hd__buf_2

* KLU and the usual trtol, as in the macro bench.
.option klu

* INITIAL STATE
* The run starts from the preset (uic), because the operating point of the
* whole core needs gmin stepping and took about 230 s at tt. Every latch,
* cell, bitline and amplifier node is set on both sides, and static gates
* settle well before the first edge at 2 ns.
.include model_core_preset.inc

.control
set num_threads=1
save clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 i(vcore)
tran 0.5n 22.5n uic
let isupply = -i(vcore)
set wr_singlescale
set wr_vecnames
wrdata model_core_wave.txt clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 isupply
.endc
.end
