cell_snm: read butterfly, read current and standby leakage of one sram_cell

.csparam supply = {vdd}

vsupply vdd 0 {vdd}

* READ BUTTERFLY
* Both bitlines and the wordline sit at vdd. Each half of the loop is swept
* in turn by forcing its input node through a small resistor, and the
* resistor is raised to 1 Tohm to let that node go free again.
xcell vdd vdd vdd vdd 0 sram_cell
vforce_q force_q 0 0
rforce_q force_q xcell.q 1e-3
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e12

* READ CURRENT
* cell holding q = 0 with bl held at vdd and the wordline on
xread bl_read vdd vdd vdd 0 sram_cell
vbl_read bl_read 0 {vdd}
.nodeset v(xread.q)=0 v(xread.qb)={vdd}

* STANDBY LEAKAGE
* wordline off, bitlines precharged, both supplies counted
xidle vdd_idle vdd_idle 0 vdd_idle 0 sram_cell
vidle vdd_idle 0 {vdd}
.nodeset v(xidle.q)=0 v(xidle.qb)={vdd}

.control
set num_threads=1
save v(xcell.q) v(xcell.qb) v(xread.q) v(xidle.q) v(xidle.qb) i(vbl_read) i(vidle)

op
if v(xread.q) < supply/2 & v(xidle.q) < supply/2 & v(xidle.qb) > supply/2
  let read_current = -i(vbl_read)*1e6
  let leakage = -i(vidle)*1e12
  echo "read_current_ua = $&read_current"
  echo "cell_leakage_pa = $&leakage"
end

let step = supply/900
set top = $&supply
set increment = $&step
dc vforce_q 0 $top $increment
wrdata butterfly_q.data v(xcell.qb)

alter rforce_q = 1e12
alter rforce_qb = 1e-3
dc vforce_qb 0 $top $increment
wrdata butterfly_qb.data v(xcell.q)
.endc

.end
