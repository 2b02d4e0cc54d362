* macro probes
.control
let isupply = -i(vcore)
set wr_singlescale
set wr_vecnames
wrdata macro_wave.txt clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 isupply
.endc
