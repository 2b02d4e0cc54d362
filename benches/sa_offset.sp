sa_offset: input-referred offset of both colread amplifiers, read at q
.include ../spice/colread.spice

* SUPPLY
vvdd vdd 0 dc {vdd}

* BITLINES
* Each side is a 15 kOhm cell-like source into 45 fF of bitline. The search alters
* vdp and vdn to set the difference around a common level 200 mV below vdd.
vcm cm 0 pwl(0 {vdd} 3.2n {vdd} 3.3n {vdd-0.2})
vdp sbl cm dc 0
vdn sblb cm dc 0
rbl sbl bl 15k
rblb sblb blb 15k
cbl bl 0 45f
cblb blb 0 45f

* CONTROLS
* pch_b stays low for 3 ns, because the node precharge (two hvt devices in series)
* restores a node from 0 V in about 2 ns at ss_cold. After a 1 ns precharge the
* large amplifier's nodes were still about 0.7 V apart at tt, and this difference,
* shared onto the bitlines, still offset them by 0.6 mV when sae fired.
* pge opens the pass gates for 4 ns, about six source time constants, before sae fires.
* sae stays high for 6 ns, about 20 regeneration time constants of the large amplifier
* at fs_cold, so that the last bisection step (25 uV a side) resolves before the output
* latch lets go. With a 2 ns window an input below about 1.3 mV left both amplifier
* nodes near 0.7 V, and the output latch then decided by its own race.
vpch npch 0 pwl(0 0 3n 0 3.1n {vdd} 13.4n {vdd} 13.5n 0)
vpge npge 0 pwl(0 0 3.2n 0 3.3n {vdd} 7.2n {vdd} 7.3n 0)
vsae nsae 0 pwl(0 0 7.2n 0 7.3n {vdd} 13.2n {vdd} 13.3n 0)
vsel nsel 0 dc 0
vcal ncal 0 dc 0
rpch npch pch_b 2k
rpge npge pge 2k
rsae nsae sae 2k
rsel nsel sel 2k
rcal ncal cal_l 2k

* COLUMN
xcol bl blb pch_b pge sae sel cal_l q vdd 0 colread
cq q 0 10f

* POWER-UP STATE
* Amplifier nodes start unequal so that their own precharge must restore them.
.ic v(xcol.xlat.qi)=0 v(xcol.l_out)=0 v(xcol.s_outb)=0

.control
set num_threads=1
save q
let sa_tstep = 10p
let sa_tstop = 14n
.include sa_offset_search.inc
.endc
.end
