// Self-checking testbench of the calibration controller around the real-number model.
`timescale 1ns/1ps

module cal_logic_tb;

  localparam real PERIOD_NS   = 20.0;
  localparam int  READY_LIMIT = 12;       // cycles from reset release to ready
  localparam logic [15:0] CHECKER = 16'hAAAA;
  localparam logic [15:0] INVERSE = 16'h5555;

  // first failing columns of the interrupted calibrations
  localparam logic [95:0] INTERRUPTED = {16'h0000, 16'hFFFF, 16'h8001, 16'h1234, 16'hA5C3, 16'h7FFE};

  // which calibration read the small amplifier of a failing column gets wrong
  localparam int FAIL_CHECKER = 0;
  localparam int FAIL_INVERSE = 1;
  localparam int FAIL_BOTH    = 2;

  logic        clk = 1'b0;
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
  logic [15:0] q;
  logic        ready;
  logic [15:0] fails_zero;
  logic [15:0] fails_one;

  int mismatches     = 0;
  int calibrations   = 0;
  int reset_unknowns = 0;

  cupsenseram_cal controller (
    .clk, .rst_n,
    .user_en, .user_we, .user_a, .user_d,
    .en, .we, .cal, .a, .d, .sel, .q,
    .ready
  );

  cupsenseram_model core (
    .clk, .en, .we, .cal, .a, .d, .sel, .q,
    .small_fails_zero(fails_zero),
    .small_fails_one(fails_one)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // CHECKS
  task automatic miss(input string what);
    mismatches++;
    if (mismatches <= 20) $display("mismatch at %0.1f ns: %s", $realtime, what);
  endtask

  task automatic count_unknowns();
    logic [39:0] outputs;
    outputs = {en, we, cal, a, d, sel, ready};
    if ($isunknown(outputs))
      for (int b = 0; b < 40; b++)
        if ($isunknown(outputs[b])) reset_unknowns++;
  endtask

  // FAILING COLUMNS
  // Column c stores bit c of 0xAAAA in the checkerboard read and bit c of
  // 0x5555 in the inverse read, so a column is made to fail one read by
  // flagging the small amplifier's misread of the value it stores there.
  task automatic set_fails(input logic [15:0] mask, input int mode);
    case (mode)
      FAIL_CHECKER: begin
        fails_one  = mask & CHECKER;
        fails_zero = mask & INVERSE;
      end
      FAIL_INVERSE: begin
        fails_one  = mask & INVERSE;
        fails_zero = mask & CHECKER;
      end
      default: begin
        fails_one  = mask;
        fails_zero = mask;
      end
    endcase
  endtask

  // RESET
  // Entered just after a rising edge. The user port carries a write of the
  // inverse of the test pattern to word 0, but with en low, until ready, so
  // any leak through the port mux spoils the calibration.
  task automatic start(input logic [15:0] mask, input int mode, input real offset_ns);
    #(offset_ns);
    rst_n = 1'b0;
    set_fails(mask, mode);
    user_en = 1'b0;
    user_we = 1'b1;
    user_a  = 4'd0;
    user_d  = mode == FAIL_INVERSE ? CHECKER : INVERSE;
    @(posedge clk);
    #(offset_ns);
    count_unknowns();
    rst_n = 1'b1;
  endtask

  // CALIBRATION AND USER TRAFFIC
  // Ends just after a rising edge. Word 15 must hold 0x5555 after
  // calibration. The user write and read use the pattern that the failing
  // columns' small amplifiers misread, so a column left on its small
  // amplifier after ready reads wrong.
  task automatic calibrate(input logic [15:0] mask, input int mode, input real offset_ns);
    logic [15:0] expected;
    logic [15:0] pattern;
    logic [3:0]  word;
    int          cycles;

    expected = ~mask;
    pattern  = mode == FAIL_INVERSE ? INVERSE : CHECKER;
    word     = 4'(calibrations % 15);
    start(mask, mode, offset_ns);

    cycles = 0;
    do begin
      @(posedge clk);
      count_unknowns();
      cycles++;
    end while (ready !== 1'b1 && cycles < READY_LIMIT);
    if (ready !== 1'b1) begin
      miss($sformatf("no ready within %0d cycles, mask %h mode %0d", READY_LIMIT, mask, mode));
      return;
    end
    calibrations++;
    if (sel !== expected) miss($sformatf("sel %h, expected %h, mode %0d", sel, expected, mode));

    @(negedge clk);
    user_en = 1'b1;
    user_we = 1'b1;
    user_a  = word;
    user_d  = pattern;
    @(posedge clk);
    check_port(expected);

    @(negedge clk);
    user_we = 1'b0;
    user_a  = 4'd15;
    user_d  = ~pattern;
    @(posedge clk);
    check_port(expected);

    @(negedge clk);
    user_a = word;
    @(posedge clk);
    check_port(expected);
    if (q !== INVERSE) miss($sformatf("word 15 after calibration read %h, sel %h", q, sel));

    @(negedge clk);
    user_en = 1'b0;
    @(posedge clk);
    check_port(expected);
    if (q !== pattern) miss($sformatf("user read of word %0d gave %h, expected %h, sel %h", word, q, pattern, sel));
  endtask

  task automatic check_port(input logic [15:0] expected);
    if (cal !== 1'b0) miss($sformatf("cal %b after ready", cal));
    if ({en, we, a, d} !== {user_en, user_we, user_a, user_d})
      miss($sformatf("port mux passes %b %b %h %h for %b %b %h %h", en, we, a, d,
                     user_en, user_we, user_a, user_d));
    if (sel !== expected) miss($sformatf("sel %h moved after ready, expected %h", sel, expected));
  endtask

  // RUN
  initial begin
    real offset;

    // power-up reset with the user port unknown
    rst_n = 1'b0;
    repeat (4) begin
      @(negedge clk);
      count_unknowns();
      @(posedge clk);
      count_unknowns();
    end

    // every failing-column mask, three ways
    for (int mode = FAIL_CHECKER; mode <= FAIL_BOTH; mode++)
      for (int mask = 0; mask < 65536; mask++)
        calibrate(16'(mask), mode, PERIOD_NS / 4.0);

    // reset in each cycle of a calibration, with the clock high and low,
    // then a fresh calibration on other failing columns
    for (int mode = FAIL_CHECKER; mode <= FAIL_BOTH; mode++)
      for (int k = 0; k < 6; k++)
        for (int phase = 1; phase <= 6; phase++)
          for (int low = 0; low < 2; low++) begin
            offset = low ? 3.0 * PERIOD_NS / 4.0 : PERIOD_NS / 4.0;
            start(INTERRUPTED[16 * k +: 16], mode, offset);
            repeat (phase) @(posedge clk);
            calibrate(~INTERRUPTED[16 * k +: 16] ^ 16'(phase), mode, offset);
          end

    $display("mismatches = %0d", mismatches);
    $display("calibrations = %0d", calibrations);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
