* colread
.subckt colread bl blb pch_b pge sae sel cal_l q vdd vss
xpre bl blb pch_b vdd precharge
xsas bl blb pg_s_b sae_s pch_b s_out s_outb vdd vss sense_amp_small
xsal bl blb pg_l_b sae_l pch_b l_out l_outb vdd vss sense_amp_large
xsel sel cal_l pge sae pg_s_b pg_l_b sae_s sae_l sel_s vdd vss sa_select
xlat s_out s_outb l_out l_outb sel_s sae q vdd vss out_latch

* WIRE LOADS
* Estimated at about 0.1 fF/um of local metal over the drawn column pitch.
cpgs pg_s_b vss 0.5f
cpgl pg_l_b vss 0.5f
csaes sae_s vss 0.5f
csael sae_l vss 0.5f
csels sel_s vss 1f
csout s_out vss 0.5f
csoutb s_outb vss 0.5f
clout l_out vss 0.5f
cloutb l_outb vss 0.5f
.ends colread
