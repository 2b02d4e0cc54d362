sa_offset: input-referred offset of both colread amplifiers, read at q
.include ../spice/colread.spice

* SUPPLY
vvdd vdd 0 dc {vdd}

* BITLINES
* Each side is a 15 kOhm cell-like source into 45 fF of bitline. The search alters
* vdp and vdn to set the difference around a common level 200 mV below vdd.
vcm cm 0 pwl(0 {vdd} 2.1n {vdd} 2.2n {vdd-0.2})
vdp sbl cm dc 0
vdn sblb cm dc 0
rbl sbl bl 15k
rblb sblb blb 15k
cbl bl 0 45f
cblb blb 0 45f

* CONTROLS
* The order is the one timing_ctrl gives a read. pch_b rises, pge opens the
* selected amplifier's pass gates for 4 ns (about six source time constants)
* and falls, and sae rises 200 ps after pge falls. The large amplifier's
* pass-gate enable reaches 0.8 of vdd up to 165 ps after pge falls (ss_cold),
* so 150 ps turned its tail on first there; 200 ps leaves 37 ps or more at
* every corner. sae falls before pch_b does, because the node precharge has
* no series switch. sae stays high for 6 ns, about 20 regeneration time
* constants of the large amplifier at ss_cold, so that the last bisection
* steps, tens of microvolts from the threshold, resolve: with 3 ns the
* extracted large amplifier left q at 0.28 of vdd 0.2 mV from its threshold
* at ss_cold. q is read 0.8 ns after the precharge, once the output latch
* has settled.
vpch npch 0 pwl(0 0 2n 0 2.1n {vdd} 12.6n {vdd} 12.7n 0)
vpge npge 0 pwl(0 0 2.1n 0 2.2n {vdd} 6.1n {vdd} 6.2n 0)
vsae nsae 0 pwl(0 0 6.3n 0 6.4n {vdd} 12.35n {vdd} 12.45n 0)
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
* One node of each amplifier starts at 0 V, so that the node precharge must
* restore it. The output latch starts with q low: its inputs load the
* amplifier's nodes by its state, so the offset found is the one after a
* read of 0.
.ic v(xcol.s_out)=0 v(xcol.l_out)=0 v(xcol.qi)=0

.control
set num_threads=1
save q
let sa_tstep = 20p
let sa_tstop = 13.5n
.include sa_offset_search.inc
.endc
.end
