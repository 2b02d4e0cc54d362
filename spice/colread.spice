* colread
.subckt colread bl blb pch_b pge sae sel cal_l q vdd vss
xpre bl blb pch_b vdd precharge
xsel sel cal_l pge pg_s_b pg_l_b sel_s sel_s_b vdd vss sa_select
xsas bl blb pg_s_b sae sel_s pch_b s_out s_outb vdd vss sense_amp_small
xsal bl blb pg_l_b sae sel_s_b pch_b l_out l_outb vdd vss sense_amp_large
xlat s_out s_outb l_out l_outb q qi vdd vss out_latch
.ends colread
