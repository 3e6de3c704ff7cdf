// ============================================================================
// tb_sar_ctrl: self-checking testbench of sar_ctrl
// ============================================================================
//
// A model comparator answers from a known input code: the input sits half an LSB above
// vin_code, so on CMP_CLK rising it outputs high (keep the bit) when vin_code >= B, and holds
// until its next CMP_CLK, as sar_comp does. A conversion must then return vin_code exactly.
//
// Cases (each a set of checks; a case passes when none of its checks fails):
//   codes    0, 255, single bits, alternating and fixed-seed random codes
//   phase    a 1 us START pulse at 64 phases across the CLK period and within 1 ps of both CLK
//            edges: every one starts exactly one conversion
//   1ks      START every 1 ms (drifts through CLK phase, 32.768 CLK a period), 40 conversions
//   rate     a 20 ns START every 15 CLK, 1 ps after CLK rising, at mid period and 1 ps before
//            CLK rising, five conversions each: every START converts
//   pulse    a 20 ns START pulse, and START held high over three periods (one edge, one conversion)
//   busy     START edges during a conversion (sampling, trials, CMP_CLK high, the EOC CLK, a burst)
//            are ignored: the conversion completes with the right code and none follows; an edge
//            in the synchroniser's latency joins the first; an edge after EOC falls is accepted
//   reset    from time zero, RST_N low: every output known from the first CLK edge on; RST_N
//            during sampling, a trial, EOC and the synchroniser's latency, and START while
//            RST_N is low: SAMPLE rises and the other outputs clear at once (B at the next CLK
//            rising), SAMPLE stays high and nothing resumes, the next START converts
// Checked in every conversion by monitors: START to SAMPLE falling 4 to 5 CLK; SAMPLE high for
// at least six CLK when it rose with a conversion's EOC; B = 80 at SAMPLE falling and unchanged
// for the CLK before; eight CMP_CLK, each rising at a CLK falling edge, half a CLK long, with B
// holding the expected trial code; B changing only at CLK rising; SAMPLE falling to EOC rising
// eight CLK; EOC one CLK; SAMPLE rising with EOC; DOUT and B equal to the code at EOC; DOUT
// changing only with EOC; B holding the code until SAMPLE is high, then cleared. Every output is
// checked for X and Z just after every CLK edge, from the first edge on; an unknown output fails
// the case under way.
//
// Runs on the RTL and on the flow's gate netlist with the kit's cell models (flops switch 1 ns
// after the clock there: TOL and SETTLE are raised for that run).
//
// Prints "N passed, N failed" and the figures "cases = N" and "failures = N"; exits non-zero
// on any failure.

`timescale 1ns / 1ps

module tb_sar_ctrl;

  localparam real TCLK   = 1.0e9 / 32768.0;  // ns, 30517.578
  localparam real TSTART = 1000.0;           // ns, a controller's 1 us START pulse
  parameter  real TOL    = 0.01;             // ns, timing tolerance (1 ps precision; more for gates)
  parameter  real SETTLE = 0.001;            // ns, wait for outputs that move in the same time step

  logic       CLK = 1'b0, RST_N = 1'b0, START = 1'b0, CMP = 1'b0;
  wire        SAMPLE, CMP_CLK, EOC;
  wire  [7:0] B, DOUT;

  sar_ctrl dut (.CLK, .RST_N, .START, .CMP, .SAMPLE, .CMP_CLK, .B, .DOUT, .EOC);

  always #(TCLK / 2.0) CLK = ~CLK;

  // ---- model comparator ----
  integer vin_code = 0;          // the input is vin_code + 0.5 LSB
  always @(posedge CMP_CLK) CMP <= (vin_code >= B);

  // ---- bookkeeping ----
  string  case_name = "between cases";
  integer n_pass = 0, n_fail = 0, case_err = 0;
  integer stray_err = 0;         // errors while no case is open
  bit     in_case = 1'b0;

  task automatic err(input string what);
    if (in_case) case_err++;
    else         stray_err++;
    $display("  miss at %0.3f ns [%s]: %s", $realtime, case_name, what);
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) err(what);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_err  = 0;
    in_case   = 1'b1;
  endtask

  task automatic end_case;
    if (case_err == 0) n_pass++;
    else begin
      n_fail++;
      $display("FAIL %s (%0d errors)", case_name, case_err);
    end
    in_case   = 1'b0;
    case_name = "between cases";
  endtask

  function automatic real rabs(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // ---- monitors ----
  real    t_clk_rise = 0.0, t_clk_fall = 0.0;
  real    t_samp_rise = -1.0, t_samp_fall = -1.0, t_eoc_rise = -1.0, t_cmp_rise = -1.0;
  real    t_b_change = -1.0;
  integer n_samp_rise = 0, n_samp_fall = 0, n_eoc_rise = 0, n_eoc_fall = 0, n_cmpclk = 0;
  bit     holding = 1'b0;        // B must hold the finished code until SAMPLE
  bit     rose = 1'b0;           // SAMPLE rose with a conversion's EOC, not with a reset

  always @(posedge CLK) t_clk_rise = $realtime;
  always @(negedge CLK) t_clk_fall = $realtime;

  always @(posedge SAMPLE) begin
    t_samp_rise = $realtime;
    rose        = RST_N;
    if (RST_N) n_samp_rise++;
  end

  // SAMPLE falling starts the trials: the first trial code must have been valid a whole CLK
  always @(negedge SAMPLE)
    if (RST_N) begin
      n_samp_fall++;
      t_samp_fall = $realtime;
      n_cmpclk    = 0;
      holding     = 1'b0;
      if (rose)
        check(t_samp_fall - t_samp_rise > 6.0 * TCLK - TOL, "SAMPLE high for less than six CLK");
      rose = 1'b0;
      check(B === 8'h80, $sformatf("B = %02h as SAMPLE falls, expected 80", B));
      check(t_samp_fall - t_b_change > TCLK - TOL, "B moved less than a CLK before SAMPLE fell");
    end

  always @(posedge CMP_CLK) begin
    integer bit_i, exp_b;
    n_cmpclk++;
    t_cmp_rise = $realtime;
    check(CLK === 1'b0 && rabs($realtime - t_clk_fall) < TOL,
          "CMP_CLK rose away from a CLK falling edge");
    check(!SAMPLE && !EOC, "CMP_CLK outside the trials");
    if (n_cmpclk > 8) err("more than eight CMP_CLK in a conversion");
    else begin
      bit_i = 8 - n_cmpclk;
      exp_b = (vin_code & (32'hFF << (bit_i + 1))) | (1 << bit_i);
      if (B !== exp_b[7:0])
        err($sformatf("trial of bit %0d: B = %02h, expected %02h", bit_i, B, exp_b[7:0]));
    end
  end

  always @(negedge CMP_CLK)
    if (RST_N) check(rabs($realtime - t_cmp_rise - TCLK / 2.0) < TOL, "CMP_CLK not half a CLK long");

  always @(posedge EOC) begin
    n_eoc_rise++;
    t_eoc_rise = $realtime;
    #(SETTLE);                      // let DOUT and B settle in this time step
    check(rabs(t_eoc_rise - t_samp_fall - 8.0 * TCLK) < TOL, "SAMPLE fall to EOC rise not eight CLK");
    check(n_cmpclk == 8, $sformatf("%0d CMP_CLK in the conversion, expected 8", n_cmpclk));
    check(DOUT === vin_code[7:0], $sformatf("DOUT = %02h, expected %02h", DOUT, vin_code[7:0]));
    check(B === vin_code[7:0], $sformatf("B = %02h at EOC, expected %02h", B, vin_code[7:0]));
    check(SAMPLE === 1'b1 && rabs($realtime - SETTLE - t_samp_rise) < TOL, "SAMPLE did not rise with EOC");
    holding = 1'b1;
  end

  always @(negedge EOC)
    if (RST_N) begin
      n_eoc_fall++;
      check(rabs($realtime - t_eoc_rise - TCLK) < TOL, "EOC not one CLK long");
    end

  always @(B) t_b_change = $realtime;

  always @(B)
    if (RST_N) begin : b_monitor
      bit held;
      held = holding;            // as it was when B moved
      check(rabs($realtime - t_clk_rise) < TOL, "B changed away from a CLK rising edge");
      #(SETTLE);
      if (held && !SAMPLE) err("B left the finished code before SAMPLE");
    end

  always @(DOUT)
    if (RST_N) begin : dout_monitor
      real t;
      t = $realtime;
      #(SETTLE);
      check(EOC && rabs(t - t_eoc_rise) < TOL, "DOUT changed without EOC");
    end

  // every output known just after every CLK edge
  always @(CLK) begin : unknown_monitor
    #(SETTLE);
    if ((^{SAMPLE, CMP_CLK, B, DOUT, EOC}) === 1'bx)
      err($sformatf("unknown output after CLK %0s: SAMPLE %b CMP_CLK %b B %b DOUT %b EOC %b",
                    CLK ? "rising" : "falling", SAMPLE, CMP_CLK, B, DOUT, EOC));
  end

  always @(negedge RST_N) begin
    holding = 1'b0;
    rose    = 1'b0;
  end

  // ---- stimulus helpers ----
  task automatic pulse_start(input real width);
    START = 1'b1;
    #(width);
    START = 1'b0;
  endtask

  // After a START edge away from CLK's edges, wait for the conversion's edge 0: the third CLK
  // rising (capture, two synchroniser flops). SAMPLE is high there and falls two CLK later.
  task automatic wait_edge0;
    repeat (3) @(posedge CLK);
    #(SETTLE);
    check(SAMPLE === 1'b1, "SAMPLE low at the conversion's edge 0");
  endtask

  task automatic wait_eoc_fall(input integer ef0, input integer nclk);
    fork
      wait (n_eoc_fall > ef0);
      repeat (nclk) @(posedge CLK);
    join_any
    disable fork;
    check(n_eoc_fall > ef0, $sformatf("no EOC within %0d CLK", nclk));
  endtask

  // Wait (at most nclk CLK) until the conversion counted from e0 has ended.
  task automatic wait_end(input integer e0, input integer nclk);
    integer k;
    for (k = 0; k < nclk && n_eoc_fall <= e0; k++) @(posedge CLK);
    #1.0;
  endtask

  // Checks on one conversion started by a START edge at t_start: exactly one SAMPLE fall and
  // one EOC, START to SAMPLE falling within four to five CLK, and no further conversion for
  // 'quiet' CLK.
  task automatic finish_conversion(input real t_start, input integer s0, input integer e0,
                                   input integer ef0, input integer quiet);
    real lat;
    wait_end(ef0, 20);
    check(n_eoc_fall == ef0 + 1, "conversion did not end within 20 CLK");
    check(n_samp_fall == s0 + 1, $sformatf("%0d SAMPLE falls, expected 1", n_samp_fall - s0));
    lat = t_samp_fall - t_start;
    check(lat > 4.0 * TCLK - TOL && lat < 5.0 * TCLK + TOL,
          $sformatf("START to SAMPLE falling %0.3f CLK, expected 4 to 5", lat / TCLK));
    repeat (quiet) @(posedge CLK);
    #1.0;
    check(n_samp_fall == s0 + 1, "a further conversion started");
    check(n_eoc_rise == e0 + 1, $sformatf("%0d EOC pulses, expected 1", n_eoc_rise - e0));
    check(DOUT === vin_code[7:0], "DOUT did not hold the code");
    check(SAMPLE === 1'b1 && B === 8'h00, $sformatf("idle with SAMPLE %b B %02h, expected 1 and 00", SAMPLE, B));
  endtask

  // One conversion of 'code' with a START pulse 'phase' ns after a CLK rising edge.
  task automatic convert_at(input integer code, input real phase, input real width);
    integer s0, e0, ef0;
    real    t0;
    vin_code = code;
    @(posedge CLK);
    #(phase);
    s0 = n_samp_fall; e0 = n_eoc_rise; ef0 = n_eoc_fall;
    t0 = $realtime;
    pulse_start(width);
    finish_conversion(t0, s0, e0, ef0, 4);
  endtask

  // After a reset: SAMPLE high and CMP_CLK, DOUT and EOC low now; B cleared from the next CLK
  // rising; nothing moves for 'nclk' CLK.
  task automatic check_cleared(input integer nclk);
    integer s0, e0, c0;
    check(SAMPLE === 1'b1 && CMP_CLK === 1'b0 && DOUT === 8'h00 && EOC === 1'b0,
          $sformatf("outputs not in reset: SAMPLE %b CMP_CLK %b DOUT %02h EOC %b",
                    SAMPLE, CMP_CLK, DOUT, EOC));
    s0 = n_samp_fall; e0 = n_eoc_rise; c0 = n_cmpclk;
    if (nclk > 0) begin
      repeat (nclk) @(posedge CLK);
      #1.0;
      check(n_samp_fall == s0 && n_eoc_rise == e0 && n_cmpclk == c0,
            "the controller moved after reset without a START");
      check(SAMPLE === 1'b1 && CMP_CLK === 1'b0 && B === 8'h00 && DOUT === 8'h00 && EOC === 1'b0,
            $sformatf("outputs not held in reset after the release: SAMPLE %b B %02h", SAMPLE, B));
    end
  endtask

  // A conversion of 'code' with a reset 'at' CLK after its edge 0.
  task automatic reset_during(input integer code, input real at);
    vin_code = code;
    @(posedge CLK);
    #(0.37 * TCLK);
    pulse_start(TSTART);
    wait_edge0;
    #(at * TCLK - SETTLE);
    RST_N = 1'b0;
    #1.0;
    check_cleared(0);
    #5000.0;                     // 5 us reset
    RST_N = 1'b1;
    check_cleared(16);
  endtask

  // ---- the cases ----
  integer i, seed, code, s0, e0, ef0, k;
  real    t0, phase;
  integer codes[12] = '{0, 255, 1, 128, 127, 254, 8'h55, 8'hAA, 8'h0F, 8'hF0, 8'h33, 8'hCC};
  real    at_clk[7] = '{0.3, 1.5, 2.7, 5.2, 9.9, 10.2, 10.8};  // START during a conversion, CLK
  real    rate_phase[3] = '{0.001, 15258.789, 30517.577};       // ns after CLK rising

  initial begin
    seed = 20240611;
    begin_case("reset: outputs known from the first CLK edge");
    #(3.3 * TCLK);
    check_cleared(0);
    RST_N = 1'b1;
    repeat (3) @(posedge CLK);
    #(SETTLE);
    end_case;

    // codes: fixed codes, then fixed-seed random ones
    for (i = 0; i < 12; i++) begin
      begin_case($sformatf("code %02h", codes[i]));
      convert_at(codes[i], 0.4 * TCLK, TSTART);
      end_case;
    end
    for (i = 0; i < 12; i++) begin
      code = $unsigned($random(seed)) % 256;
      begin_case($sformatf("random code %02h", code));
      convert_at(code, 0.1 * TCLK + 997.0 * i, TSTART);
      end_case;
    end

    // phase: a 1 us START pulse at 64 phases of CLK, and at 1 ps from each CLK edge
    for (i = 0; i < 64; i++) begin
      phase = TCLK * i / 64.0;
      begin_case($sformatf("phase %0d/64", i));
      convert_at((i * 37 + 11) % 256, phase, TSTART);
      end_case;
    end
    begin_case("phase: 1 ps before CLK rising");
    convert_at(8'h6B, 2.0 * 15258.789 - 0.001, TSTART);
    end_case;
    begin_case("phase: with CLK rising");
    convert_at(8'h94, 0.0, TSTART);
    end_case;
    begin_case("phase: 1 ps after CLK rising");
    convert_at(8'h39, 0.001, TSTART);
    end_case;
    begin_case("phase: 1 ps before CLK falling");
    convert_at(8'hC6, 15258.789 - 0.001, TSTART);
    end_case;
    begin_case("phase: 1 ps after CLK falling");
    convert_at(8'h2D, 15258.789 + 0.001, TSTART);
    end_case;
    begin_case("phase: pulse straddling CLK rising");
    convert_at(8'hB3, 2.0 * 15258.789 - 500.0, TSTART);
    end_case;

    // 1ks: START every 1 ms, free of CLK
    @(posedge CLK);
    #(0.29 * TCLK);
    t0 = $realtime;
    for (i = 0; i < 40; i++) begin
      begin_case($sformatf("1 kS/s conversion %0d", i));
      vin_code = (i * 53 + 7) % 256;
      #(t0 + 1.0e6 * i - $realtime);
      s0 = n_samp_fall; e0 = n_eoc_rise; ef0 = n_eoc_fall;
      pulse_start(TSTART);
      finish_conversion(t0 + 1.0e6 * i, s0, e0, ef0, 4);
      end_case;
    end

    // rate: back-to-back conversions at the highest rate
    for (k = 0; k < 3; k++) begin
      begin_case($sformatf("rate: START every 15 CLK, %0.3f ns after CLK rising", rate_phase[k]));
      @(posedge CLK);
      #(rate_phase[k]);
      s0 = n_samp_fall; e0 = n_eoc_rise;
      for (i = 0; i < 5; i++) begin
        vin_code = (k * 89 + i * 47 + 13) % 256;
        pulse_start(20.0);
        repeat (15) @(posedge CLK);
        #(rate_phase[k]);
      end
      #1.0;
      check(n_samp_fall == s0 + 5 && n_eoc_rise == e0 + 5,
            $sformatf("%0d conversions and %0d EOC for 5 STARTs", n_samp_fall - s0, n_eoc_rise - e0));
      end_case;
    end

    // pulse: a short START, and START held high
    begin_case("pulse: 20 ns START");
    convert_at(8'h5E, 0.63 * TCLK, 20.0);
    end_case;
    begin_case("pulse: START held high for 3 ms");
    vin_code = 8'hE1;
    @(posedge CLK);
    #(0.81 * TCLK);
    s0 = n_samp_fall; e0 = n_eoc_rise; ef0 = n_eoc_fall;
    t0 = $realtime;
    START = 1'b1;
    finish_conversion(t0, s0, e0, ef0, 60);
    START = 1'b0;
    repeat (4) @(posedge CLK);
    check(n_samp_fall == s0 + 1, "START falling started a conversion");
    end_case;

    // busy: START edges during a conversion are ignored
    begin : busy_cases
      for (k = 0; k < 7; k++) begin
        begin_case($sformatf("busy: START %0.1f CLK after the conversion's edge 0", at_clk[k]));
        vin_code = (k * 71 + 29) % 256;
        @(posedge CLK);
        #(0.55 * TCLK);
        s0 = n_samp_fall; e0 = n_eoc_rise; ef0 = n_eoc_fall;
        t0 = $realtime;
        pulse_start(TSTART);
        wait_edge0;
        #(at_clk[k] * TCLK - SETTLE);
        pulse_start(TSTART);
        finish_conversion(t0, s0, e0, ef0, 8);
        end_case;
      end
    end
    begin_case("busy: a burst of START pulses through the conversion");
    vin_code = 8'h7E;
    @(posedge CLK);
    #(0.21 * TCLK);
    s0 = n_samp_fall; e0 = n_eoc_rise; ef0 = n_eoc_fall;
    t0 = $realtime;
    pulse_start(TSTART);
    wait_edge0;
    for (i = 0; i < 15; i++) begin
      #(0.7 * TCLK - TSTART);
      pulse_start(TSTART);
    end
    finish_conversion(t0, s0, e0, ef0, 8);
    end_case;
    begin_case("busy: a second START within the synchroniser latency joins the first");
    vin_code = 8'h4C;
    @(posedge CLK);
    #(0.15 * TCLK);
    s0 = n_samp_fall; e0 = n_eoc_rise; ef0 = n_eoc_fall;
    t0 = $realtime;
    pulse_start(TSTART);
    #(0.9 * TCLK);
    pulse_start(TSTART);
    finish_conversion(t0, s0, e0, ef0, 8);
    end_case;
    begin_case("busy: START 1 ns after EOC falls is accepted");
    vin_code = 8'h19;
    @(posedge CLK);
    #(0.45 * TCLK);
    s0 = n_samp_fall; e0 = n_eoc_rise; ef0 = n_eoc_fall;
    t0 = $realtime;
    pulse_start(TSTART);
    wait_eoc_fall(ef0, 16);
    #1.0;
    t0 = $realtime;
    vin_code = 8'hD2;            // the first conversion has finished: a new input
    s0 = n_samp_fall; e0 = n_eoc_rise; ef0 = n_eoc_fall;
    pulse_start(TSTART);
    finish_conversion(t0, s0, e0, ef0, 4);
    end_case;

    // reset: RST_N during a conversion clears everything; the next START converts
    begin_case("reset: during SAMPLE");
    reset_during(8'hA7, 1.3);
    convert_at(8'h3C, 0.66 * TCLK, TSTART);
    end_case;
    begin_case("reset: during a trial, CMP_CLK high");
    reset_during(8'h96, 4.75);
    convert_at(8'h5A, 0.12 * TCLK, TSTART);
    end_case;
    begin_case("reset: during EOC");
    reset_during(8'hE3, 10.4);
    convert_at(8'h1F, 0.93 * TCLK, TSTART);
    end_case;
    begin_case("reset: in the synchroniser latency");
    vin_code = 8'h71;
    @(posedge CLK);
    #(0.3 * TCLK);
    s0 = n_samp_fall;
    pulse_start(TSTART);
    #(0.8 * TCLK);
    RST_N = 1'b0;
    #5000.0;
    RST_N = 1'b1;
    check_cleared(16);
    check(n_samp_fall == s0, "the captured START survived the reset");
    convert_at(8'h8E, 0.5 * TCLK, TSTART);
    end_case;
    begin_case("reset: START while RST_N is low is ignored");
    vin_code = 8'h44;
    @(posedge CLK);
    #(0.2 * TCLK);
    RST_N = 1'b0;
    #3000.0;
    pulse_start(TSTART);
    #3000.0;
    RST_N = 1'b1;
    check_cleared(16);
    convert_at(8'hC1, 0.5 * TCLK, TSTART);
    end_case;
    begin_case("reset: release 1 ps before CLK rising");
    @(posedge CLK);
    #(0.5 * TCLK);
    RST_N = 1'b0;
    #(15258.789 - 0.001);
    RST_N = 1'b1;
    check_cleared(4);
    convert_at(8'hF7, 0.77 * TCLK, TSTART);
    end_case;

    // errors between cases fail a case of their own
    if (stray_err != 0) begin
      n_fail++;
      $display("FAIL between cases (%0d errors)", stray_err);
    end
    $display("%0d passed, %0d failed", n_pass, n_fail);
    $display("cases = %0d", n_pass + n_fail);
    $display("failures = %0d", n_fail);
    // +figures_only: the sign-off bench reads failures as a figure, so a failed case must not
    // end the run as a crash would
    if (n_fail != 0 && !$test$plusargs("figures_only")) $fatal(1, "tb_sar_ctrl: %0d cases failed", n_fail);
    $finish;
  end

  initial begin
    #300.0e6;                    // 300 ms: far beyond the cases above
    $display("0 passed, 1 failed");
    $display("cases = 1");
    $display("failures = 1");
    $fatal(1, "tb_sar_ctrl: watchdog time-out");
  end

endmodule
