# Bitcell, array and write driver

Every figure in this note is from the schematic: the hand-written netlists with estimated wire loads, simulated in ngspice with the kit's models; no block is drawn or extracted. A figure that names no run comes from a development run during the design of the block, on the deck its section describes, at tt unless a corner is given. A deck under build/ was a development copy and is not kept, and such figures were not run again in CI; the figures that CI reproduces are in the README's results table, with the run that made them.

## Bitcell

The cell is a plain 6T of nfet_01v8 and pfet_01v8. We lengthened the access device rather than narrowing it, because 0.42 um is already the narrowest width we use. Read current falls only slowly with access length in this kit (0.18 and 0.22 um give the same 119 uA at tt), so L = 0.40 was needed to bring it under 100 uA. The longer gate also lowers the access device's Vt mismatch by about 1.6 times against 0.15 um. The pull-up went from 0.18 to 0.25 um because the off current of the 0.18 um PMOS dominates the cell's leakage at ff_hot.

| Device | W/L (um) | Reason |
|---|---|---|
| pull-down XNL, XNR | 0.64/0.15 | cell ratio 1.5 in W against the access device |
| access XAL, XAR | 0.42/0.40 | read current near 90 uA at tt, lower mismatch, wordline still near 25 fF |
| pull-up XPL, XPR | 0.42/0.25 | cell leakage at ff_hot 46 pA instead of 320 pA at 0.18 um |

Junctions are modelled as one contacted diffusion 0.29 um long on each side of the gate (ad = W x 0.29, pd = 2 (W + 0.29)) in every block we own.

## Cell results

The read current is taken with the cell holding q = 0, bl held at vdd and the wordline on. The leakage is the whole cell's current from vdd and both precharged bitlines with the wordline off. Every figure below comes from `signoff sim build/dev_cell.toml cell_snm --corner CORNER` on the schematic without mismatch.

| Corner | read_snm_mv | read_current_ua | cell_leakage_pa |
|---|---|---|---|
| tt | 439.7 | 88.5 | 12.2 |
| ss_cold | 414.5 | 60.0 | 9.1 |
| ff_hot | 429.7 | 116.9 | 46.4 |
| fs_cold | 433.3 | 63.6 | 9.0 |
| sf_hot | 355.1 | 69.5 | 26.9 |

For 256 cells this is 3.1 nA of standby leakage at tt and 11.9 nA at ff_hot. The write trip, taken as the bl level at which a cell holding q = 1 flips in a DC sweep with the wordline on, is 0.48 V at fs_cold.

## Read butterfly

benches/cell_snm.sp holds both bitlines and the wordline at vdd and sweeps each half of the loop in turn by forcing q (then qb) through a 1 mOhm resistor. Between the two sweeps the resistors are swapped to 1 TOhm, so the same instance gives both curves and a mismatch sample stays one cell. The curves are written to butterfly_q.data and butterfly_qb.data in the run folder.

scripts/snm.tcl reads them in the plane x = q, y = qb. Both curves fall monotonically, so every line x - y = c crosses each once, and the side of the largest square with its diagonal on that line is the x distance between the crossings. The sign of that distance tells the lobe. The script prints snm_lobe1_mv (the lobe at q low), snm_lobe2_mv and read_snm_mv, the smaller of the two. It prints no figure and exits 1 when a file is missing, a line is not two numbers, a curve is not monotonic, or either lobe is under 1 mV.

tests/test_snm.tcl runs the script on the folders in tests/cases/snm_*:

| Case | Expected |
|---|---|
| snm_small_second | ideal steps, lobes 500 and 300 mV, read_snm_mv 300 |
| snm_small_first | ideal steps, lobes 300 and 500 mV, read_snm_mv 300 |
| snm_gain_five | inverters of gain -5 on 1.8 V, both lobes 720 mV |
| snm_missing, snm_garbled, snm_one_lobe, snm_not_monotonic | non-zero exit, no read_snm_mv |

A brute-force square search on one tt curve of an earlier sizing gave 360.8 mV, against 361.1 mV from the script.

## Array

scripts/gen_array.tcl types out spice/sram_array.spice with one capacitor a cell on each bitline and on the wordline. Instances are xr{row}c{col}.

| Load | Assumption | A cell | A line |
|---|---|---|---|
| bitline wire | 40 um at 0.9 fF/um | 2.25 fF | 36 fF |
| wordline wire | 16 pitches of 2.5 um at 0.16 fF/um | 0.40 fF | 6.4 fF |

The 0.9 fF/um is high for a single met1 track. It stands for the coupling to the complement bitline, the crossing wordlines and the rails, and holds the column near the 45 fF that the read window was planned on. An extracted array will probably come in lower and read faster. By AC analysis at 1 MHz and tt, a bitline of the array is 40.3 fF (36 fF wire and 4.3 fF of cell junctions). A wordline is 24.5 fF with the wordline low and 33.4 fF with it high, because the access channels form.

## Write driver

A static master-slave flop (clocked keepers, transmission gates) captures d on the rising clk edge. A NOR2 of the inverted wde and the stored value drives each 1.50/0.15 NMOS bitline pull-down, so bl falls for d = 0 and blb for d = 1 while wde is high. Every PMOS is hvt.

The write was simulated on the full array with a 1.0/0.15 PMOS precharge on each bitline (off during the write), clk, d, wde and pch_b through 2 kOhm with 100 ps edges, and the wordline through 1 kOhm. The write time is measured from the wordline at vdd/2 to the crossing of q and qb. wde rises 200 ps before the wordline, and d changes 0.15 ns after each clk edge to check hold. The deck is build/cell/write.sp, run by `signoff sim build/dev_cell.toml cell_write --corner CORNER`.

| Corner | write 1 (ps) | write 0 (ps) | wde to bitline at 0.2 V (ps) |
|---|---|---|---|
| tt | 113 | 113 | 275 |
| ss_cold | 219 | 219 | 388 |
| ff_hot | 87 | 87 | 220 |
| fs_cold | 172 | 171 | 331 |
| sf_hot | 148 | 148 | 322 |

Both writes were captured at every corner, and a cell of the same column in another row kept its value. A sweep of the d edge against clk (build/cell/hold.sp and setup.sp) gives a hold time between 20 and 40 ps at fs_cold and under 20 ps at the other corners, and a setup time under 20 ps at fs_cold, ss_cold and ff_hot. The idle driver leaks 42 pA from vdd and 5 pA from the bitlines at tt, and 168 pA and 83 pA at ff_hot.

## Design failures

- The second DC sweep of the butterfly aborted with a syntax error. The sweep step had been kept as a vector, which is lost once the first sweep makes a new plot current. We now hold the limits in shell variables.
- The first leakage deck printed a whole vector per figure because avg() is a running average in ngspice. We use mean().
- An early bitline capacitance read 230 fF because another row's wordline had been left on in the AC deck, so the cell node hung on the bitline. With every other wordline low it reads 40.3 fF.
