Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the requirements and the plan. Their findings were worked by hand from the kit's models and Liberty, and the plan was fixed for each before any block was sized. A second reading of the plan added two more cases (S1 and S2). We also list the cases that the first transistor runs found in the fixed plan (D1 to D3).

A test or run named below is the one that covers the finding in this project. Where the part that carries it is not built yet, the finding stays open and its part is on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - A cell sinks about 100 uA into about 45 fF, so a sensing window of 1.5 ns swings both taps to the rail and read energy rises by about 2 pJ.
     - blocker
     - The chain starts from a replica wordline and tap2 fires about 200 ps after it. The access device is 0.42/0.40, which holds the cell current near 90 uA at tt.
     - taps bench at five corners with the rows tap_ratio and tap2_swing; macro read_energy at tt
   * - R2
     - In this kit fs is slow NMOS with fast PMOS, so a write driver sized at the plan's corner would be sized at the easiest write.
     - major
     - Write driver and taps sized at fs_cold (1.62 V, 0 C). The write tap is the end of the long-channel chain.
     - cell_snm at sf_hot; column and macro at fs_cold
   * - R3
     - An unselected amplifier kept its power-up state, and at the first user read its node charge moved the bitline by about 190 mV.
     - blocker
     - Both amplifiers' latch nodes are precharged from pch_b in every cycle, selected or not.
     - column and macro start with the amplifier nodes apart (.ic), and the first read after ready returns the complement of the last calibration read
   * - R4
     - During a write the selected pass gates stayed on and the output latch followed the written bitline, so q changed on writes and a read after a write of the same data passed with a dead amplifier.
     - major
     - Pass gates open only for the selected amplifier during a read, before sae. The output latch takes a decision only while sae is high.
     - macro writes the complement of the next read's data to another word before every read; every column read follows a read of the opposite value
   * - R5
     - Calibration reads only word 15, so a weak cell elsewhere could lose the guard band, and a column bench that read back only word 15 could not fail.
     - major
     - tap1 swing at most 45% of the tap2 swing at every corner. The column bench reads all 16 words once each, in the state that word mod 2 gives it, so 0 and 1 are both read in every sample and each read follows a read of the opposite value; it prints the smallest tap2 swing. Half of the cell halves are not read in a sample, so every word is read in both states by a make target outside CI (make column-both-states, 30 samples at tt and fs_cold).
     - taps rows tap_ratio and tap2_swing; column rows read_after_calibration and column_tap2_swing; fault taps_swapped (tap1 and tap2 exchanged) must fail tap_ratio, and does; its move of the model's access time and energy waits for the model (pending); both states of every word in doc/notes/column.md
   * - R6
     - Without mismatch no run read data through a large amplifier, so a large amplifier with swapped outputs would pass every row.
     - major
     - sa_offset reads both amplifiers at q; the column bench reads two words with the large amplifier forced; the macro bench makes four columns fail calibration so that they run on the large amplifier.
     - sa_offset, column, macro at five corners; fault large_outputs_swapped (the large amplifier's outputs exchanged) must fail large_sa_offset, and does
   * - R7
     - A controller that used only one of the two calibration reads, or left cal high at ready, passed every row.
     - major
     - The controller clears cal one cycle before ready and gates its clock after ready. The macro bench fails two columns on each read.
     - macro (sel against the known answer, read errors at tap2); the cal_logic bench and its planted fault are pending
   * - R8
     - A bisection whose decision never changes walks to one end of its bracket and reports 0 mV of sigma.
     - minor
     - The search checks the sign at plus and minus 100 mV first and refuses a result within one step of the bracket end.
     - tests/test_sa_offset.tcl (known 20 mV offsets of both signs, a stuck decision, swapped outputs, a missing q)
   * - R9
     - The CPU time of the plan exceeds the 120-minute limit on a 2-core machine.
     - major
     - KLU, the usual transient tolerance for the co-simulated runs, and coarse maximum steps. The macro benches measure 3,600 devices and take longer than planned (see the README's CPU table).
     - README table of CPU minutes by bench from the recorded CI run
   * - R10
     - Off-current at ff_hot is about 300 times the typical figure, so the periphery could miss the 1.5 uA stretch row.
     - minor
     - hvt PMOS in the periphery where speed allows and a pull-up of 0.42/0.25 in the cell.
     - macro_standby at tt and ff_hot
   * - S1
     - A select bus reversed between controller and core moves the large amplifiers into the mirrored columns, and no bench sees it without mismatch.
     - major
     - The macro bench fails columns 2, 3, 7 and 12, a set that is not symmetric under bus reversal, and counts every column whose large amplifier fires against its select bit.
     - row select_bus_order (macro.fire_errors) and the macro error count, five corners
   * - S2
     - After ready the user drives en, we, a and d from rising-edge logic, so a core that relies on half a period of hold would store the next cycle's data.
     - major
     - Setup 1.0 ns and hold 0.2 ns at the macro pins. The input flops in the decoder, timing block and write drivers capture on the rising edge with a hold near zero.
     - macro drives every user input valid only from 1.0 ns before to 0.2 ns after its edge and with the complement outside, five corners
   * - D1
     - With both taps on the chain behind the replica wordline, the select gate and the sae driver alone take about 170 ps at tt, so tap1 already swings 216 mV and the ratio cannot fall under 0.45.
     - major
     - tap2 is the far end of the replica wordline and tap1 is wlen delayed by two inverters, so tap1 fires ahead of the wordline by about the decoder delay.
     - taps rows at five corners; tap1 no longer tracks the wordline across corners, which the corner runs watch
   * - D2
     - ngspice's d_cosim hangs when an output port of the Verilog module is wider than 32 bits.
     - major
     - The bench module drives the core through three ports of 9, 16 and 16 bits.
     - macro, macro_rw and macro_standby run to completion
   * - D3
     - XSPICE cuts trtol to 1 as soon as a code model is in the circuit, which made the whole-macro run time out after 30 minutes at tt.
     - major
     - The whole-macro decks set xtrtol=7 and use KLU.
     - macro benches in CI, README CPU table
   * - D4
     - At ss_cold and fs_cold the write cycle held done high for about 12 ns, so an access 8 ns after a write was lost, and the wordline closed about 260 ps after sae, letting the bitline swing grow to about 730 mV.
     - major
     - The write stop clears as soon as act falls and a write raises done directly. wlen now falls two stages after the sae select, which holds the swing near 430 mV at fs_cold.
     - column bench at every corner (a write of word 15 is followed by a read 8 ns later); taps rows at five corners
   * - D5
     - sel is not latched, so a sel change while sae is still high (up to 5.4 ns after the edge at ss_cold) lets the other amplifier's tail fire on precharged nodes and flip q.
     - minor
     - sel is static after calibration, and the controller changes it 1.5 cycles after its last access. The datasheet requires sel to change only while no access is active, and the column bench moves sel only after an idle cycle.
     - column bench (forced large-amplifier reads after an idle cycle); macro bench at five corners

