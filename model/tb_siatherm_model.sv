// ============================================================================
// tb_siatherm_model: self-checking testbench of the model with sar_ctrl
// ============================================================================
//
// The reference is the model's own equations: dut.vtemp_of gives VTEMP, dut.trial_level each
// trial code's level, dut.edge_of the held VTEMP at which a code's decision flips, and a
// successive approximation over the levels the expected code.
//
// Cases:
//   points   -40, 25 and 125 C at TRIM 32, RSEL 4, VDDA 3.3 V
//   edges    every code edge inside -40..125 C: the temperature where VTEMP meets the code's
//            edge at that temperature, by bisection of vtemp_of; a conversion just below it
//            gives a lower code and one just above gives the code itself
// Every conversion's code must equal the reference, with no X or Z on D, EOC or VTEMP.
// Prints "N passed, N failed", "cases = N" and "failures = N"; exits non-zero on any failure.

`timescale 1ns / 1ps

module tb_siatherm_model;

  localparam real TCLK        = 1.0e9 / 32768.0;  // ns
  localparam real PERIOD      = 1.0e6;            // ns, 1 kS/s
  localparam real START_WIDTH = 1.0e3;            // ns
  localparam real TEMP_LOW    = -40.0;            // C
  localparam real TEMP_HIGH   = 125.0;            // C
  localparam real TEMP_ROOM   = 25.0;             // C
  localparam real VREF        = 1.6;              // V
  localparam real VDDA_TYP    = 3.3;              // V
  localparam real EDGE_MARGIN = 0.01 * VREF / 256.0;  // V, a hundredth of an LSB each side

  logic       CLK = 1'b0, RST_N = 1'b0, START = 1'b0;
  logic [2:0] RSEL = 3'd4;
  logic [5:0] TRIM = 6'd32;
  real        TEMP = 25.0, VDDA = VDDA_TYP, VREFADC = VREF;
  wire  [7:0] D;
  wire        EOC;
  real        VTEMP;

  siatherm_model dut (.TEMP, .VDDA, .VREFADC, .CLK, .RST_N, .START, .RSEL, .TRIM, .D, .EOC, .VTEMP);

  always #(TCLK / 2.0) CLK = ~CLK;

  // ---- reference ----
  function automatic logic [7:0] reference_code(input real v);
    logic [7:0] code, trial;
    code = 8'h00;
    for (int j = 7; j >= 0; j--) begin
      trial = code | (8'h01 << j);
      if (v > dut.trial_level(trial, VREFADC, v, TEMP)) code = trial;
    end
    return code;
  endfunction

  function automatic real vtemp_at(input real temp);
    return dut.vtemp_of(temp, TRIM, RSEL, VDDA);
  endfunction

  // temperature where VTEMP meets v, VTEMP rising over the range
  function automatic real temp_at(input real v);
    real low, high, middle;
    low  = TEMP_LOW;
    high = TEMP_HIGH;
    for (int i = 0; i < 60; i++) begin
      middle = 0.5 * (low + high);
      if (vtemp_at(middle) < v) low = middle;
      else                      high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // ---- bookkeeping ----
  string  case_name = "init";
  integer n_pass = 0, n_fail = 0, case_err = 0, conversions = 0;

  task automatic err(input string what);
    case_err++;
    $display("  ERROR at %0.3f ns [%s]: %s", $realtime, case_name, what);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_err  = 0;
  endtask

  task automatic end_case;
    if (case_err == 0) begin
      n_pass++;
      $display("PASS %s", case_name);
    end else begin
      n_fail++;
      $display("FAIL %s (%0d errors)", case_name, case_err);
    end
  endtask

  // ---- one conversion at 1 kS/s ----
  task automatic convert(input real temp, output logic [7:0] code);
    logic [7:0] expected;
    real        v;
    TEMP = temp;
    #(150.0e3 + conversions * PERIOD - $realtime);
    conversions++;
    START = 1'b1;
    #(START_WIDTH) START = 1'b0;
    @(posedge EOC);
    #(1.0);
    code = D;
    v    = dut.vtemp_held;
    expected = reference_code(v);
    if ((^D) === 1'bx || (^EOC) === 1'bx)
      err($sformatf("X or Z on D (%b) or EOC (%b) at %.3f C", D, EOC, temp));
    else if (v != v || VTEMP != VTEMP)
      err($sformatf("VTEMP is not a number at %.3f C", temp));
    else if (code !== expected)
      err($sformatf("code %0d at %.4f C (VTEMP %.6f V), %0d expected", code, temp, v, expected));
    @(negedge EOC);
  endtask

  // ---- cases ----
  initial begin
    logic [7:0] code, below, above;
    real        v_low, v_high, level, t_edge, t_below, t_above;
    integer     edges;

    #(20.0e3) RST_N = 1'b1;
    wait (dut.loaded === 1'b1);

    begin_case("points");
    convert(TEMP_LOW, code);
    $display("  -40 C: code %0d, VTEMP %.6f V", code, dut.vtemp_held);
    convert(25.0, code);
    $display("  25 C: code %0d, VTEMP %.6f V", code, dut.vtemp_held);
    convert(TEMP_HIGH, code);
    $display("  125 C: code %0d, VTEMP %.6f V", code, dut.vtemp_held);
    end_case;

    begin_case("edges");
    v_low  = vtemp_at(TEMP_LOW);
    v_high = vtemp_at(TEMP_HIGH);
    if (!(v_high > v_low)) err("VTEMP does not rise from -40 to 125 C");
    edges = 0;
    for (int k = 1; k < 256; k++) begin
      // the edge moves with temperature: a few rounds find the temperature that meets its own edge
      t_edge = TEMP_ROOM;
      for (int round = 0; round < 4; round++) begin
        level  = dut.edge_of(k[7:0], VREFADC, t_edge);
        t_edge = temp_at(level);
      end
      level = dut.edge_of(k[7:0], VREFADC, t_edge);
      if (level - EDGE_MARGIN <= v_low || level + EDGE_MARGIN >= v_high) continue;
      t_below = temp_at(level - EDGE_MARGIN);
      t_above = temp_at(level + EDGE_MARGIN);
      convert(t_below, below);
      convert(t_above, above);
      if (!(below < k && above == k))
        err($sformatf("edge %0d at %.4f C: %0d below and %0d above", k, t_edge, below, above));
      edges++;
    end
    $display("  %0d edges, codes %0d to %0d", edges, reference_code(v_low), reference_code(v_high));
    if (edges < 100) err($sformatf("only %0d edges inside -40..125 C", edges));
    end_case;

    $display("%0d passed, %0d failed", n_pass, n_fail);
    $display("cases = %0d", n_pass + n_fail);
    $display("failures = %0d", n_fail);
    if (n_fail != 0) $fatal(1, "tb_siatherm_model: %0d cases failed", n_fail);
    $finish;
  end

  initial begin
    #1.0e12;                     // 1000 s: far beyond the cases above
    $display("0 passed, 1 failed");
    $display("cases = 1");
    $display("failures = 1");
    $fatal(1, "tb_siatherm_model: watchdog time-out");
  end

endmodule
