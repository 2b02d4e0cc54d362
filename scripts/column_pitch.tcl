# The array's column pitch is the drawn colread's width and a gutter for the
# well and metal spacing between neighbouring columns, because the macro has
# no column multiplexer and each column's read path sits under its own
# bitlines. layout/colread.tcl stops when the drawn colread is wider. Every
# wire estimate below follows from this one value.
set column_pitch_um 5.8

# A wordline carries 0.16 fF of wire a micrometre. gen_array.tcl types
# the data rows with it and gen_core.tcl the replica row, which copies them.
set wordline_ff_per_um 0.16

# GLOBAL LINES
# pch_b, pge, sae, cal_l, wclk and wde cross the 16 columns on met2 and run
# 20 um into the timing block. clk runs from its pin beside the timing block
# 20 um into it and 30 um along the decoder only, because the write drivers
# run on wclk.
set met2_ff_per_um 0.2
set timing_entry_um 20
set decoder_clock_um 30

# Gate width that one column hangs on each line, counted from the schematics
# (um): pch_b 3 precharge gates (0.5, 0.5, 0.42) and 4 node precharge gates
# of 0.42, pge 4 NAND inputs (0.42, 0.42, 1.0 and 1.5), sae the two tails (0.84 and 2.0),
# cal_l the select NOR (0.84 and 0.42), wclk and wde one inverter each in
# the write driver (0.42 and 0.84).
set gate_ff_per_um 1.3
array set column_gate_um {pch_b 3.10 pge 3.34 sae 2.84 cal_l 1.26 wclk 1.26 wde 1.26}

# colread's own drawn wiring on each of its lines a column (fF), from the
# capacitance-only extraction of the drawn colread. The core's columns are
# extracted instances that carry it themselves; the column slice adds it
# for the 15 columns that it stands in for.
array set colread_track_ff {pch_b 3.3 pge 2.4 sae 1.9 cal_l 1.5}
