sa_offset: input-referred offset of both colread amplifiers, read at q
.include ../spice/colread.spice

* SUPPLY
vvdd vdd 0 dc {vdd}

* BITLINES
* Each side is a 15 kOhm cell-like source into 45 fF of bitline. The search alters
* vdp and vdn to set the difference around a common level 200 mV below vdd.
vcm cm 0 pwl(0 {vdd} 6.2n {vdd} 6.3n {vdd-0.2})
vdp sbl cm dc 0
vdn sblb cm dc 0
rbl sbl bl 15k
rblb sblb blb 15k
cbl bl 0 45f
cblb blb 0 45f

* CONTROLS
* pch_b stays low for 6 ns so that the node precharge (two hvt devices in series)
* restores the node that starts at 0 V. After 1 ns on the schematic, and 3 ns on
* the extracted block, the large amplifier's nodes were still 0.3 to 0.7 V apart
* at tt, and this difference, shared onto the bitlines, still offset them by
* 0.6 mV and 9 mV when sae fired.
* pge opens the pass gates for 4 ns, about six source time constants, before sae fires.
* sae stays high for 6 ns, about 20 regeneration time constants of the large amplifier
* at fs_cold, so that the last bisection step (25 uV a side) resolves before the output
* latch lets go. With a 2 ns window an input below about 1.3 mV left both amplifier
* nodes near 0.7 V, and the output latch then decided by its own race.
vpch npch 0 pwl(0 0 6n 0 6.1n {vdd} 16.4n {vdd} 16.5n 0)
vpge npge 0 pwl(0 0 6.2n 0 6.3n {vdd} 10.2n {vdd} 10.3n 0)
vsae nsae 0 pwl(0 0 10.2n 0 10.3n {vdd} 16.2n {vdd} 16.3n 0)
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

* A 20 ps step bound and bypass move the offsets by at most 0.15 mV against
* 10 ps without bypass; 50 ps moved one by 2.4 mV.
.option bypass=1

* POWER-UP STATE
* Amplifier nodes start unequal so that their own precharge must restore them.
.ic v(xcol.qi)=0 v(xcol.l_out)=0 v(xcol.s_outb)=0

.control
set num_threads=1
save q
let sa_tstep = 20p
let sa_tstop = 17n
.include sa_offset_search.inc
.endc
.end
