sa_offset search against a comparator with its outputs swapped
vvdd vdd 0 dc 1.8
vcm cm 0 dc 1.6
vdp bl cm dc 0
vdn blb cm dc 0
vsel sel 0 dc 0
bq q 0 v = 1.8 * u(v(blb) - v(bl))
rq q 0 1meg
.control
set num_threads=1
let sa_tstep = 10p
let sa_tstop = 100p
.include ../../benches/sa_offset_search.inc
.endc
.end
