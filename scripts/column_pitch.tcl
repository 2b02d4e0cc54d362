# The array's column pitch is the drawn colread's width and a gutter for the
# well and metal spacing between neighbouring columns, because the macro has
# no column multiplexer and each column's read path sits under its own
# bitlines. layout/colread.tcl stops when the drawn colread is wider.
set column_pitch_um 19.6

# A wordline carries 0.16 fF of wire a micrometre. gen_array.tcl types
# the data rows with it and gen_core.tcl the replica row, which copies them.
set wordline_ff_per_um 0.16
