// Model side of the model bench: the preset words, then the reads of the transistor core run.
`timescale 1ns/1ps

module model_reads #(
  parameter real         PERIOD_NS = 10.0,
  parameter logic [15:0] SELECT    = 16'hEF73   // large amplifier in columns 2, 3, 7 and 12
);

  logic        clk;
  logic        en;
  logic        we;
  logic        cal;
  logic [3:0]  a;
  logic [15:0] d;
  logic [15:0] q;
  logic [15:0] expected;
  logic        check;
  real         energy_sum;
  real         access_worst;
  integer      errors;

  cupsenseram_model core (
    .clk, .en, .we, .cal, .a, .d, .sel(SELECT), .q,
    .small_fails_zero(16'h0000), .small_fails_one(16'h0000)
  );

  `include "macro_preset.svh"

  initial clk = 1'b0;
  always #(PERIOD_NS / 2.0) clk = ~clk;

  // Inputs change on the falling edge, as the controller drives them. q
  // still holds the previous read at the next rising edge.
  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    en = 1'b1;
    we = write;
    a  = address;
    d  = data;
    @(posedge clk);
    if (check && q !== expected) errors = errors + 1;
    check = 1'b0;
    #0.001;
  endtask

  // The first read only sets q and is not counted, as in the transistor run.
  task automatic read(input logic [3:0] address, input logic counted);
    access(1'b0, address, 16'h0000);
    expected = preset(address);
    check    = 1'b1;
    if (counted) begin
      energy_sum = energy_sum + core.last_read_energy_pj;
      if (core.last_access_ns > access_worst) access_worst = core.last_access_ns;
    end
  endtask

  initial begin
    en           = 1'b0;
    we           = 1'b0;
    cal          = 1'b0;
    a            = 4'd0;
    d            = 16'h0000;
    check        = 1'b0;
    energy_sum   = 0.0;
    access_worst = 0.0;
    errors       = 0;

    for (int w = 0; w < 16; w++) access(1'b1, w[3:0], preset(w));
    read(4'd5, 1'b0);
    read(4'd10, 1'b1);
    read(4'd5, 1'b1);
    @(negedge clk);
    en = 1'b0;
    @(posedge clk);
    if (q !== expected) errors = errors + 1;

    $display("read_energy_pj = %0.6f", energy_sum / 2.0);
    $display("access_ns = %0.6f", access_worst);
    $display("tap_ratio = %0.6f", core.tap_ratio());
    $display("read_errors = %0d", errors);
    $finish;
  end

endmodule
