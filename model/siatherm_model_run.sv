// ============================================================================
// siatherm_model_run: conversions of the model from a stimulus file
// ============================================================================
//
// Each line of the stimulus file (+stimulus=FILE) is one conversion at 1 kS/s:
//   temperature_c  vdda_v  vrefadc_v  trim  rsel
// The pins take a line's values just after the previous conversion's EOC falls. Each conversion
// prints "conversion N TEMP VTEMP CODE". With +levels, the edge of every code, the held VTEMP at
// which its trial decision flips, is printed first, "level CODE VOLTS", at the first line's VREFADC
// and temperature.

`timescale 1ns / 1ps

module siatherm_model_run;

  localparam real TCLK         = 1.0e9 / 32768.0;  // ns
  localparam real START_FIRST  = 150.0e3;          // ns
  localparam real START_PERIOD = 1.0e6;            // ns, 1 kS/s
  localparam real START_WIDTH  = 1.0e3;            // ns

  logic       CLK = 1'b0, RST_N = 1'b0, START = 1'b0;
  logic [2:0] RSEL = 3'd4;
  logic [5:0] TRIM = 6'd32;
  real        TEMP = 25.0, VDDA = 3.3, VREFADC = 1.6;
  wire  [7:0] D;
  wire        EOC;
  real        VTEMP;

  siatherm_model dut (.TEMP, .VDDA, .VREFADC, .CLK, .RST_N, .START, .RSEL, .TRIM, .D, .EOC, .VTEMP);

  always #(TCLK / 2.0) CLK = ~CLK;

  initial begin
    string  path, line;
    real    temp, vdda, vrefadc;
    integer trim, rsel, fd, fields, n;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "siatherm_model_run: no +stimulus=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "siatherm_model_run: can't open %s", path);
    n = 0;
    #(20.0e3) RST_N = 1'b1;
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%f %f %f %d %d", temp, vdda, vrefadc, trim, rsel);
      if (fields != 5) $fatal(1, "siatherm_model_run: %s: unreadable line: %s", path, line);
      TEMP = temp; VDDA = vdda; VREFADC = vrefadc; TRIM = trim; RSEL = rsel;
      if (n == 0 && $test$plusargs("levels"))
        for (int k = 1; k < 256; k++)
          $display("level %0d %.9e", k, dut.edge_of(k[7:0], VREFADC, TEMP));
      n++;

      // START at its next slot, 1 kS/s
      #(START_FIRST + (n - 1) * START_PERIOD - $realtime);
      START = 1'b1;
      #(START_WIDTH) START = 1'b0;
      @(negedge EOC);
      if ((^D) === 1'bx) $fatal(1, "siatherm_model_run: conversion %0d gave an unknown code", n);
      $display("conversion %0d %.3f %.9e %0d", n, TEMP, dut.vtemp_held, D);
    end
    $fclose(fd);
    if (n == 0) $fatal(1, "siatherm_model_run: %s holds no conversion", path);
    $finish;
  end

endmodule
