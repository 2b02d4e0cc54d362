// Bench side of the whole-macro runs: clock, reset, user traffic and the calibration controller.
`timescale 1ns/1ps

module macro_top #(
  parameter real PERIOD_NS = 20.0,     // user traffic after ready
  parameter real CAL_PERIOD_NS = PERIOD_NS,  // reset and calibration
  parameter real SETUP_NS  = 1.0,     // user inputs valid this long before the capturing edge
  parameter real HOLD_NS   = 0.2,     // and this long after it
  parameter int  MODE      = 0        // 0 function, 1 write and read at the bench period, 2 standby
) (
  input  logic [15:0] q,
  output logic [8:0]  control,       // {ready, a, cal, we, en, clk}
  output logic [15:0] data,
  output logic [15:0] select
);

  logic        clk;
  logic        rst_n;
  logic        user_en;
  logic        user_we;
  logic [3:0]  user_a;
  logic [15:0] user_d;
  logic        en;
  logic        we;
  logic        cal;
  logic [3:0]  a;
  logic [15:0] d;
  logic [15:0] sel;
  logic        ready;
  logic [15:0] q_seen;
  logic [1:0]  cal_reads;
  logic        clock_run;
  real         half_ns = CAL_PERIOD_NS / 2.0;
  integer      log;

  // Columns made to fail calibration, two on each read; the set is not
  // symmetric under bus reversal, so a mirrored select bus shows up.
  localparam logic [15:0] FAIL_CHECKER = 16'h0084;  // columns 2 and 7
  localparam logic [15:0] FAIL_INVERSE = 16'h1008;  // columns 3 and 12

  cupsenseram_cal controller (
    .clk, .rst_n,
    .user_en, .user_we, .user_a, .user_d,
    .en, .we, .cal, .a, .d, .sel, .q(q_seen),
    .ready
  );

  // d_cosim hangs on an output port wider than 32 bits, so the pins are split
  assign control = {ready, a, cal, we, en, clk};
  assign data    = d;
  assign select  = sel;

  // CLOCK AND RESET
  initial begin
    clk       = 1'b0;
    rst_n     = 1'b0;
    clock_run = 1'b1;
    #(2.5 * CAL_PERIOD_NS) rst_n = 1'b1;
  end

  // The user period starts at the first rising edge that sees ready, the
  // same edge that the traffic below waits for.
  always begin
    #(half_ns);
    if (clock_run) clk = ~clk;
    if (clk && ready) half_ns = PERIOD_NS / 2.0;
  end

  // CALIBRATION FAULTS
  always @(posedge clk) begin
    if (!rst_n)                 cal_reads <= 2'd0;
    else if (en && !we && cal)  cal_reads <= cal_reads + 2'd1;
  end

  always_comb begin
    q_seen = q;
    if (!ready && cal_reads == 2'd1) q_seen = q ^ FAIL_CHECKER;
    if (!ready && cal_reads == 2'd2) q_seen = q ^ FAIL_INVERSE;
  end

  // USER TRAFFIC
  // Each input is valid only from SETUP_NS before its edge to HOLD_NS after it
  // and carries the complement outside that window. A read ignores d, so d
  // holds its last value through reads and the read energy carries no d toggles.
  task automatic access(input logic write, input logic [3:0] addr, input logic [15:0] data,
                        input logic [15:0] expect_q);
    #(PERIOD_NS - SETUP_NS - HOLD_NS);
    user_en = 1'b1;
    user_we = write;
    user_a  = addr;
    if (write) user_d = data;
    @(posedge clk);
    $fdisplay(log, "%s %0.4f %h %h", write ? "write" : "read", $realtime, addr, write ? data : expect_q);
    #(HOLD_NS);
    user_en = 1'b0;
    user_we = ~write;
    user_a  = ~addr;
    if (write) user_d = ~data;
  endtask

  task automatic idle();
    #(PERIOD_NS - SETUP_NS - HOLD_NS);
    user_en = 1'b0;
    @(posedge clk);
    #(HOLD_NS);
  endtask

  `include "macro_preset.svh"

  logic [15:0] memory [16];

  initial begin
    log     = $fopen("macro_schedule.txt", "w");
    user_en = 1'b0;
    user_we = 1'b0;
    user_a  = 4'd0;
    user_d  = 16'd0;
    for (int w = 0; w < 16; w++) memory[w] = preset(w);
    $fdisplay(log, "period %0.4f", PERIOD_NS);
    wait (ready);
    @(posedge clk);
    #(HOLD_NS);
    $fdisplay(log, "ready %0.4f %h %h", $realtime, sel, ~(FAIL_CHECKER | FAIL_INVERSE));

    if (MODE == 0) begin
      // first read after ready returns the opposite of the last calibration read
      access(1'b0, 4'd0, 16'h0000, memory[0]);
      for (int k = 0; k < 16; k++) begin
        int          source;
        logic [15:0] data;
        source = k ^ 8;
        data   = ~memory[source];
        access(1'b1, k[3:0], data, 16'h0000);
        memory[k] = data;
        access(1'b0, source[3:0], 16'h0000, memory[source]);
      end
    end else if (MODE == 1) begin
      for (int k = 0; k < 4; k++) begin
        access(1'b1, 4'd5, (k % 2) ? 16'h5555 : 16'hAAAA, 16'h0000);
        access(1'b0, 4'd5, 16'h0000, (k % 2) ? 16'h5555 : 16'hAAAA);
      end
    end else begin
      access(1'b1, 4'd5, 16'hAAAA, 16'h0000);
      access(1'b0, 4'd5, 16'h0000, 16'hAAAA);
    end
    idle();
    $fdisplay(log, "end %0.4f", $realtime);

    // standby: the clock stops low and the bitlines stay precharged
    if (MODE == 2) begin
      @(negedge clk) clock_run = 1'b0;
      $fdisplay(log, "stop %0.4f", $realtime);
    end
    $fclose(log);
  end

endmodule
