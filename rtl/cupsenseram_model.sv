// Real-number model of the cupsenseram core, timed and costed from block-bench parameters.
`timescale 1ns/1ps

module cupsenseram_model (
  input  logic        clk, en, we, cal,
  input  logic [3:0]  a,
  input  logic [15:0] d, sel,
  output logic [15:0] q,
  input  logic [15:0] small_fails_zero,   // column's small amplifier misreads a stored 0
  input  logic [15:0] small_fails_one     // column's small amplifier misreads a stored 1
);

  logic [15:0] memory [16];
  logic [15:0] stored;
  logic [15:0] small_used;
  logic [15:0] fails;
  logic [15:0] sensed;

  // READ PATH
  assign stored = memory[a];
  assign small_used = sel | {16{cal}};
  assign fails  = small_used & ((~stored & small_fails_zero) | (stored & small_fails_one));
  assign sensed = stored ^ fails;

  always_ff @(posedge clk) begin
    if (en && we) memory[a] <= d;
  end

`ifdef SYNTHESIS
  always_ff @(posedge clk) begin
    if (en && !we) q <= sensed;
  end
`else

  // PARAMETERS
  // Built-in values are typical figures of the schematic core at tt.
  real vdd_v              = 1.8;
  real i_cell_ua          = 90.0;    // cell read current, bitline at vdd
  real c_bl_ff            = 75.0;    // one bitline with its cells, wire, write driver and colread
  real t_clk_wl_ns        = 1.0;     // clk to the data wordline
  real t_wl_tap1_ns       = 0.08;    // wordline to sae on tap1
  real t_wl_tap2_ns       = 0.22;    // wordline to sae on tap2
  real t_sae_close_ns     = 0.15;    // sae to the wordline falling
  real t_small_resolve_ns = 0.25;    // sae to the small amplifier's decision
  real t_large_resolve_ns = 0.35;    // sae to the large amplifier's decision
  real t_latch_q_ns       = 0.25;    // decision to q
  real e_small_fj         = 80.0;    // small amplifier, select and latch, q held
  real e_large_fj         = 100.0;   // large amplifier, select and latch, q held
  real e_q_toggle_fj      = 30.0;    // output latch and q when q changes
  real e_decoder_fj       = 500.0;   // address flops, decoder, data and replica wordlines
  real e_timing_fj        = 1200.0;  // timing chain, flops and clock
  real e_global_fj        = 900.0;   // pch_b, pge, sae and cal_l lines across 16 columns
  real e_write_driver_fj  = 5.0;     // one write driver in a read

  // FIGURES
  real    read_energy_pj      = 0.0;  // running sum over reads
  real    last_read_energy_pj = 0.0;
  real    last_access_ns      = 0.0;
  integer reads               = 0;

  task automatic set_parameter(input string name, input real value);
    if (name == "vdd_v") vdd_v = value;
    else if (name == "i_cell_ua") i_cell_ua = value;
    else if (name == "c_bl_ff") c_bl_ff = value;
    else if (name == "t_clk_wl_ns") t_clk_wl_ns = value;
    else if (name == "t_wl_tap1_ns") t_wl_tap1_ns = value;
    else if (name == "t_wl_tap2_ns") t_wl_tap2_ns = value;
    else if (name == "t_sae_close_ns") t_sae_close_ns = value;
    else if (name == "t_small_resolve_ns") t_small_resolve_ns = value;
    else if (name == "t_large_resolve_ns") t_large_resolve_ns = value;
    else if (name == "t_latch_q_ns") t_latch_q_ns = value;
    else if (name == "e_small_fj") e_small_fj = value;
    else if (name == "e_large_fj") e_large_fj = value;
    else if (name == "e_q_toggle_fj") e_q_toggle_fj = value;
    else if (name == "e_decoder_fj") e_decoder_fj = value;
    else if (name == "e_timing_fj") e_timing_fj = value;
    else if (name == "e_global_fj") e_global_fj = value;
    else if (name == "e_write_driver_fj") e_write_driver_fj = value;
    else $fatal(1, "cupsenseram_model: unknown parameter '%s'", name);
  endtask

  // Every line must read as a name and a number, so a garbled file stops the
  // run rather than leaving a built-in value in place.
  initial begin : load
    string path;
    string line;
    string name;
    real   value;
    int    file;
    int    count;
    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "cupsenseram_model: cannot open '%s'", path);
      while ($fgets(line, file) > 0) begin
        if (line == "\n" || line == "") continue;
        count = $sscanf(line, "%s %f", name, value);
        if (count != 2) $fatal(1, "cupsenseram_model: bad line '%s' in %s", line, path);
        set_parameter(name, value);
      end
      $fclose(file);
    end
  end

  // SENSING WINDOW
  function automatic real window_ns(input logic tap1);
    return tap1 ? t_wl_tap1_ns : t_wl_tap2_ns;
  endfunction

  function automatic real swing_v(input real time_ns);
    return i_cell_ua * time_ns / c_bl_ff;   // uA x ns / fF is V
  endfunction

  function automatic real tap_ratio();
    return swing_v(t_wl_tap1_ns) / swing_v(t_wl_tap2_ns);
  endfunction

  // ACCESS TIME
  // The slower of the amplifiers in use sets the word's access time.
  function automatic real access_ns(input logic tap1, input logic [15:0] small_used);
    real resolve;
    resolve = 0.0;
    if (|small_used) resolve = t_small_resolve_ns;
    if (!(&small_used) && t_large_resolve_ns > resolve) resolve = t_large_resolve_ns;
    return t_clk_wl_ns + window_ns(tap1) + resolve + t_latch_q_ns;
  endfunction

  // READ ENERGY
  // One bitline of every column falls until the wordline closes and is
  // restored from vdd by the precharge.
  function automatic real read_energy_fj(input logic tap1, input logic [15:0] small_used,
                                         input logic [15:0] toggles);
    real restore;
    real amplifiers;
    restore    = 16.0 * c_bl_ff * swing_v(window_ns(tap1) + t_sae_close_ns) * vdd_v;
    amplifiers = 0.0;
    for (int c = 0; c < 16; c++) begin
      amplifiers += small_used[c] ? e_small_fj : e_large_fj;
      if (toggles[c]) amplifiers += e_q_toggle_fj;
    end
    return restore + amplifiers + e_decoder_fj + e_timing_fj + e_global_fj
           + 16.0 * e_write_driver_fj;
  endfunction

  // OUTPUT
  initial q = '0;

  always @(posedge clk) begin
    if (en && !we) begin
      real access;
      real energy;
      access = access_ns(cal, small_used);
      energy = read_energy_fj(cal, small_used, sensed ^ q) * 1e-3;
      last_access_ns      = access;
      last_read_energy_pj = energy;
      read_energy_pj      = read_energy_pj + energy;
      reads               = reads + 1;
      q <= #(access) sensed;
    end
  end
`endif

endmodule
