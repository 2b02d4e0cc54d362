sa_offset search against an ideal comparator, +0.3 mV large and -1.2 mV small
vvdd vdd 0 dc 1.8
vcm cm 0 dc 1.6
vdp bl cm dc 0
vdn blb cm dc 0
vsel sel 0 dc 0
* offset = 0.3 mV with sel low, -1.2 mV with sel high
bq q 0 v = 1.8 * u(v(bl) - v(blb) - 0.0003 + 0.0015 * u(v(sel) - 0.9))
rq q 0 1meg
.control
set num_threads=1
let sa_tstep = 10p
let sa_tstop = 100p
.include ../../benches/sa_offset_search.inc
.endc
.end
