Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the requirements and the plan. Their findings were worked by hand from the kit's models and Liberty, and the plan was fixed for each before any block was sized. A second reading of the plan added two more cases (S1 and S2). We also list the cases that the first transistor runs found in the fixed plan (D1 to D5). The first landing was then read as a design review with its waveforms and a clean-clone CI run (L1 to L4), and the revision that followed was read by a reviewer who had no part in it (A1 to A4).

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
     - taps rows tap_ratio and tap2_swing; column rows read_after_calibration and column_tap2_swing; fault taps_swapped (tap1 and tap2 exchanged) must fail tap_ratio, and does; fault taps_swapped_model must fail the model's tap ratio row model_tap_ratio (model bench at tt, doc/notes/model.md); both states of every word in doc/notes/column.md
   * - R6
     - Without mismatch no run read data through a large amplifier, so a large amplifier with swapped outputs would pass every row.
     - major
     - sa_offset reads both amplifiers at q; the column bench reads two words with the large amplifier forced; the macro bench makes four columns fail calibration so that they run on the large amplifier.
     - sa_offset, column, macro at five corners; fault large_outputs_swapped (the large amplifier's outputs exchanged) must fail large_sa_offset, and does
   * - R7
     - A controller that used only one of the two calibration reads, or left cal high at ready, passed every row.
     - major
     - The controller clears cal one cycle before ready and gates its clock after ready. The macro bench fails two columns on each read.
     - macro (sel against the known answer, read errors at tap2); cal_logic (every failing-column mask three ways against the known answer, cal, port mux and sel after ready, a second reset mid-calibration, and the reset test, doc/notes/cal_logic.md); fault cal_high_at_ready must fail calibration_logic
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
   * - L1
     - A clean-clone CI run on 8 cores and 24 GB lost the ss_cold whole-macro run to the kernel's out-of-memory killer, because signoff started eight 3.5 GB runs at once. The run took about 330 CPU-minutes, about 165 minutes on 2 cores.
     - blocker
     - scripts/jobs.tcl sets `signoff run -j` from MemAvailable at 3.6 GB a run, capped by the core count, by a 20 GB peak and at four runs, because a run's CPU time rises with the runs beside it. The whole-macro benches run at a 10 ns clock with fewer saved vectors, macro_rw calibrates at the fast clock, and the taps bench steps at 50 ps. The column, macro and macro_rw decks bypass settled devices and the offset search steps at 20 ps (doc/notes/integration.md). The CPU budget of 200 minutes is still missed, because the column bench alone needs about 110 CPU-minutes for its 150 runs.
     - clean-clone CI run with its CPU and peak-memory table in the README
   * - L2
     - read_energy was 6.05 pJ against the 6 pJ limit. The falling clock edge cost 0.43 pJ in every cycle, the wordline closed 190 to 260 ps after sae, and the global lines carried precharge and gating devices sized for a write.
     - major
     - Write-only clock for the write-driver flops, data wordlines closed by a latch set by wl_rep, and read-sized precharge, pge and sae loads with lighter drivers. On the schematic the figure fell to 5.00 pJ. The drawn colread inside the array adds far more than the 0.3 to 0.6 pJ budgeted: about 4.4 pJ of switched wiring in the compact layout and 1.8 pJ from the 19.6 um column pitch it sets. The macro simulates the drawn colread, and read_energy and supply_current stay on the pending list with their attempts and analysis (doc/notes/read_energy.md).
     - read_energy at tt; project rows close_swing and sae_width at fs_cold and ss_cold
   * - L3
     - R5 said that the column bench reads every word in both polarities, but it reads each word once, in the state that word mod 2 gives it.
     - minor
     - R5 and the bench now say what is read. `make column-both-states` reads every word in both states, 30 samples at tt and fs_cold, outside CI.
     - doc/notes/column.md, with its run
   * - L4
     - Without mismatch the large amplifier showed 1.7 mV of offset at ss_cold and 0.2 mV elsewhere, with no known cause.
     - minor
     - The cause was the offset bench. Its 1 ns precharge left the amplifier nodes unequal, and its 1.9 ns sae window was too short for a decision near zero input. The bench now precharges for 6 ns and holds sae for 6 ns. The drawn colread has common-centroid input pairs and mirrored out and outb tracks, and still shows a few millivolts of systematic offset from its wiring (doc/notes/colread.md).
     - sa_offset at five corners; large_sa_offset on the extracted colread in signoff/colread.toml
   * - A1
     - Closing wlen straight from wl_rep makes a loop that rings near 0.6 ns and hangs the first write.
     - blocker
     - A latch set by wl_rep during a read and cleared by act_dd drives a separate enable (wlend) for the 16 data rows. wl_rep stays on wlen, and saen carries no extra load.
     - macro at five corners; taps rows at five corners
   * - A2
     - Reading every word in both states and a 10 ns macro period do not close the CPU budget.
     - blocker
     - Both states are a make target outside CI. Each bench was measured alone and in the clean-clone run. The model bench runs its own two-read transistor core at each corner, and the model's tap swap fault aims at model_tap_ratio, judged at tt alone. The budget is still missed (L1).
     - README table of CPU minutes and peak memory by bench; model bench at five corners
   * - A3
     - A write-only clock gate adds 85 to 190 ps in front of the write-driver flops, against the 0.2 ns hold at the pins.
     - major
     - en and we are latched while clk is low and ANDed with clk (wclk). d reaches each write-driver master through three inverters, the middle one 0.8 um long. With the drawn colread the write at ss_cold first took the complement of d, because the core still carried a clk line across the columns from before the gate; clk now runs only to the decoder and timing flops (doc/notes/timing.md, Failures met).
     - macro at five corners with every input valid only from 1.0 ns before to 0.2 ns after its edge; make hold-margins outside CI
   * - A4
     - The planned energy cut counted savings with no source, and the extracted colread adds energy of its own.
     - major
     - The target on the schematic was 4.8 pJ, and the split was measured again after each change (doc/notes/read_energy.md).
     - read_energy at tt with the extracted colread in every column; the switched-wiring sum of each trial layout (doc/notes/colread.md)
