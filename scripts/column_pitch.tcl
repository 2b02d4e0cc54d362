# The array's column pitch is the drawn colread's width and a gutter for the
# well and metal spacing between neighbouring columns, because the macro has
# no column multiplexer and each column's read path sits under its own
# bitlines. layout/colread.tcl stops when the drawn colread is wider.
set column_pitch_um 19.6
