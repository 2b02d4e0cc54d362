* colread
.subckt colread bl blb pch_b pge sae sel cal_l q vdd vss
xpre bl blb pch_b vdd precharge
xsas bl blb pg_s_b sae_s pch_b s_out s_outb vdd vss sense_amp_small
xsal bl blb pg_l_b sae_l pch_b l_out l_outb vdd vss sense_amp_large
xsel sel cal_l pge sae pg_s_b pg_l_b sae_s sae_l sel_s vdd vss sa_select
xlat s_out s_outb l_out l_outb sel_s sae q qi vdd vss out_latch
.ends colread
