// Calibration controller that picks the small or large sense amplifier of each column after reset.
`timescale 1ns/1ps

module cupsenseram_cal (
  input  logic        clk,
  input  logic        rst_n,

  // user port, live once ready is high
  input  logic        user_en,
  input  logic        user_we,
  input  logic [3:0]  user_a,
  input  logic [15:0] user_d,

  // core port
  output logic        en,
  output logic        we,
  output logic        cal,
  output logic [3:0]  a,
  output logic [15:0] d,
  output logic [15:0] sel,
  input  logic [15:0] q,

  output logic        ready
);

  localparam logic [3:0]  CAL_WORD    = 4'd15;
  localparam logic [15:0] CHECKER     = 16'hAAAA;
  localparam logic [15:0] CHECKER_INV = 16'h5555;

  typedef enum logic [2:0] {
    WRITE_CHECKER,
    READ_CHECKER,
    WRITE_INVERSE,
    READ_INVERSE,
    SETTLE,
    DONE
  } state_t;

  state_t      state;
  logic        cal_en;
  logic        cal_we;
  logic        cal_cal;
  logic [15:0] cal_d;
  logic [15:0] sample;         // q one cycle after each calibration read
  logic [15:0] pass_checker;   // columns that read the checkerboard right
  logic        gate_open;
  logic        gclk;

  // CLOCK GATE
  // Latch closes while clk is high, so gclk never carries a partial pulse.
  always_latch begin
    if (!clk) gate_open = !ready;
  end

  assign gclk = clk & gate_open;

  // Q SAMPLE
  // q of a read at rising edge k is taken at rising edge k+1.
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) sample <= '0;
    else        sample <= q;
  end

  // SEQUENCE
  // Outputs launch on the falling edge to give the core half a period of setup and hold.
  always_ff @(negedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= WRITE_CHECKER;
      cal_en       <= 1'b0;
      cal_we       <= 1'b0;
      cal_cal      <= 1'b0;
      cal_d        <= '0;
      pass_checker <= '0;
      sel          <= '0;
      ready        <= 1'b0;
    end else begin
      case (state)
        WRITE_CHECKER: begin
          cal_en  <= 1'b1;
          cal_we  <= 1'b1;
          cal_cal <= 1'b1;
          cal_d   <= CHECKER;
          state   <= READ_CHECKER;
        end
        READ_CHECKER: begin
          cal_we <= 1'b0;
          state  <= WRITE_INVERSE;
        end
        WRITE_INVERSE: begin
          cal_we <= 1'b1;
          cal_d  <= CHECKER_INV;
          state  <= READ_INVERSE;
        end
        READ_INVERSE: begin
          cal_we       <= 1'b0;
          pass_checker <= ~(sample ^ CHECKER);
          state        <= SETTLE;
        end
        SETTLE: begin
          // cal drops a cycle ahead of ready so that no user read senses on the early tap
          cal_en  <= 1'b0;
          cal_cal <= 1'b0;
          state   <= DONE;
        end
        DONE: begin
          sel   <= pass_checker & ~(sample ^ CHECKER_INV);
          ready <= 1'b1;
        end
        default: state <= DONE;
      endcase
    end
  end

  // PORT MUX
  assign en  = ready ? user_en : cal_en;
  assign we  = ready ? user_we : cal_we;
  assign cal = ready ? 1'b0    : cal_cal;
  assign a   = ready ? user_a  : CAL_WORD;
  assign d   = ready ? user_d  : cal_d;

endmodule
