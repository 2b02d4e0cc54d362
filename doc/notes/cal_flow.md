# Controller through the stock flow

The calibration controller (rtl/cupsenseram_cal.sv, top cupsenseram_cal) goes through the stock OpenROAD-flow-scripts flow for sky130hd, from the SystemVerilog to a routed and filled layout. The command bench cal_flow in signoff/cupsenseram.toml runs `tclsh scripts/cal_flow.tcl`, which calls the flow's own Makefile with the design's committed files, flow/cupsenseram_cal/config.mk and flow/cupsenseram_cal/constraint.sdc. The flow works in $SIGNOFF_DIR/flow (or in a folder named on the command line) and writes nothing into $FLOW_HOME. It runs on one thread (NUM_CORES=1), so it can share the machine with the ngspice runs.

## Flow settings

- Yosys reads the RTL with its built-in read_slang (SYNTH_HDL_FRONTEND = slang).
- The clock gate (always_latch and AND) is mapped by the flow to a dlxtn latch and a nand2, and the clock tree is built through it.
- The flow times and repairs two corners, CORNERS = slow fast, with SLOW_LIB_FILES = sky130_fd_sc_hd__ss_100C_1v60 and FAST_LIB_FILES = sky130_fd_sc_hd__ff_n40C_1v95 from the PDK's libs.ref. Each lies outside the macro's 1.62 to 1.98 V and 0 to 70 C at its own end.
- The constraints carry a 5% derate, early and late, on cells and nets, and the flow repairs hold with HOLD_SLACK_MARGIN = 0.1 ns.
- CORE_UTILIZATION is 30% and PLACE_DENSITY 0.60.

The port budgets are given against the clk port, because the core takes its clock from the same bench net and not from the controller's tree. The traps for port budgets that follow the tree (a second reading of the SDC after clock tree synthesis) therefore do not apply here.

| Ports | Constraint | Reason |
|---|---|---|
| clk | 10 ns period, 0.2 ns setup and 0.05 ns hold uncertainty | the macro's benches calibrate at 10 ns |
| user_en, user_we, user_a, user_d, rst_n | input delay 0.2 to 2.0 ns after the rising edge | the user logic launches on the rising edge and, as in the benches, holds 0.2 ns |
| q | input delay 1.0 to 6.0 ns | the macro bench gives 2.02 to 4.59 ns of access time over the corners, and q is taken one period after the read |
| en, we, cal, a, d, sel, ready | output delay -0.2 to 1.0 ns | the core's 1.0 ns setup and 0.2 ns hold at its pins |
| every input, every output | driven by buf_2 (clk by buf_4), loaded with 10 fF | the whole-macro bench's drivers; 10 fF is an estimate of a core pin |

## What the script reads

After the flow, the script takes its figures from four of the flow's files and prints them as `name = value`:

| Figure | Source |
|---|---|
| route_violations | the last `Number of violations` line (DRT-0199) in the detailed-route log |
| antenna_violations | the last `Found N net violations` line (ANT-0002) in the same log, after the flow's antenna repair |
| setup_slack_ns, hold_slack_ns | finish__timing__setup__ws and finish__timing__hold__ws in the final report's metrics, the worst over both corners |
| die_area_um2 | finish__design__die__area |
| cells | finish__design__instance__count, every standard cell except fill cells |

The script exits non-zero when the flow fails, when a file, line or metric is missing or unparsed, when the flow logged an error, when the final report did not read both the slow and the fast Liberty, and when the final SDC lacks the 5% derates. tests/test_cal_flow.tcl checks the parsing on typed excerpts of these files in tests/cases/cal_flow.

## Results

`signoff sim signoff/cupsenseram.toml cal_flow` on commit 28c7ada gave the figures below. The four flow rows of the specification are met.

| Figure | Value | Limit |
|---|---|---|
| route_violations | 0 | at most 0 |
| antenna_violations | 0 | at most 0 |
| setup_slack_ns | 0.00 ns | at least 0 |
| hold_slack_ns | 0.126 ns | at least 0 |
| die_area_um2 | 7883.66 um2 (88.79 by 88.79 um) | |
| cells | 474 | |

The run took 3 min 33 s, with 203.8 s of user and 11.1 s of system CPU (3.6 CPU-minutes, `/usr/bin/time -v`), and its largest process held 0.60 GB. Global routing (61 s, 51 s of it pin access) and detailed routing (87 s) take most of the time. Detailed routing started at 41 violations and ended at 0 after three optimization passes.

The 474 cells are 60 sequential cells (42 dfrtn, 16 dfrtp, one dfstp and the dlxtn latch), 100 multi-input gates, 26 inverters, 63 clock inverters, 19 clock buffers, 107 buffers placed by timing repair (port buffers and 18 hold buffers among them) and 99 tap cells. The 589 fill cells are not counted. The standard cells cover 57% of the 7253 um2 core.

The worst hold slack, 0.126 ns, is the removal check of rst_n at the sample flops at the slow corner.

## Setup slack of zero

The worst setup slack is exactly zero because the clock-gate latch borrows time. ready is launched on the falling edge, and the latch is open while clk is low, so its input always arrives after it has opened. The timer reports a borrowing latch input with zero slack and charges the borrowed time to the path after the latch. That path, the latch output to the clock gate, is checked against the next rising edge.

We read the final database, SDC and SPEF of that run in a separate interactive OpenROAD run with both corners (not kept, and no figure of it is judged). It gave these worst setup slacks:

- 0.00 ns at the latch input, 1.21 ns borrowed at the slow corner
- 1.94 ns at the clock-gating check after the latch
- 0.17 ns on the output we, the worst path that does not end at the latch, at the slow corner
- 2.21 ns for the recovery of rst_n

A negative slack anywhere, including after the latch, would still show as the worst figure. The 0.17 ns path starts at ready, which is launched on the falling edge about 1.4 ns late through the gated tree at the slow corner and switches the port multiplexer's select lines. It is a half-period path that ready takes once, when it rises.

## Not done

- The flow's layout has not been run through the PDK's DRC or LVS. The flow's `make lvs` fails as installed, and the specification asks the controller for routing violations, antenna violations and slack only. The flow placed one tie cell (conb_1), which `signoff help closing` names as a cause of npc.2 errors in DRC on sky130hd.
- The slack comes from the flow's own extraction and timer, not from a sign-off timing check, because signoff/cupsenseram.toml is of kind models and judges only the printed figures.
- The user-port budgets (0.2 to 2.0 ns) are assumptions about the sensor node's logic, which is not part of this project.
