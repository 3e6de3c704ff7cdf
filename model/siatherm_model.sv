// ============================================================================
// siatherm_model: real-number model of the Siatherm macro
// ============================================================================
//
// The front end is a static transfer, VTEMP of the die temperature and the static pins:
//
//   VTEMP = vtemp_25 + slope (T - 25) + curvature (T - 25)^2
//         + (TRIM - 32) trim_step (1 + trim_drift (T - 25))
//         + (RSEL - 4) rsel_step + supply_coefficient (VDDA - 3.3)
//
// The converter holds VTEMP at SAMPLE's fall. At each CMP_CLK rising edge the comparator keeps
// the trial code's bit when the held VTEMP is above the trial level:
//
//   level(B) = VREFADC sum(B[i] weight_i) + (top_pedestal + offset) / array_gain
//   offset   = comparator_offset + comparator_offset_slope (held VTEMP - 0.8)
//
// sar_ctrl itself (rtl/sar_ctrl.sv) drives SAMPLE, CMP_CLK and B and returns the code. Every
// parameter comes from the file named by the plusarg +params=FILE, one "name value unit" a line.

`timescale 1ns / 1ps

module siatherm_model (
    input  real        TEMP,      // C, die temperature
    input  real        VDDA,      // V
    input  real        VREFADC,   // V
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic [2:0] RSEL,
    input  logic [5:0] TRIM,
    output logic [7:0] D,
    output logic       EOC,
    output real        VTEMP      // V
);

  // ---- reference point of the transfer ----
  localparam real    TEMP_REFERENCE = 25.0;   // C
  localparam real    VDDA_REFERENCE = 3.3;    // V
  localparam integer TRIM_MID       = 32;
  localparam integer RSEL_MID       = 4;
  localparam real    HELD_REFERENCE = 0.8;    // V

  // ---- parameters, from the parameter file ----
  real vtemp_25;                 // V
  real slope;                    // V/C
  real curvature;                // V/C2
  real trim_step;                // V
  real trim_drift;               // 1/C
  real rsel_step;                // V
  real supply_coefficient;       // V/V
  real weight [0:7];             // 1, share of VREFADC
  real array_gain;               // V/V
  real top_pedestal;             // V
  real comparator_offset;        // V
  real comparator_offset_slope;  // V/V
  logic loaded = 1'b0;

  // ---- parameter file ----
  localparam integer COUNT = 19;
  string name_of [0:COUNT-1];
  string unit_of [0:COUNT-1];
  real   value_of [0:COUNT-1];
  logic  seen [0:COUNT-1];

  initial begin
    name_of[0]  = "vtemp_25";           unit_of[0]  = "V";
    name_of[1]  = "slope";              unit_of[1]  = "V/C";
    name_of[2]  = "curvature";          unit_of[2]  = "V/C2";
    name_of[3]  = "trim_step";          unit_of[3]  = "V";
    name_of[4]  = "trim_drift";         unit_of[4]  = "1/C";
    name_of[5]  = "rsel_step";          unit_of[5]  = "V";
    name_of[6]  = "supply_coefficient"; unit_of[6]  = "V/V";
    name_of[7]  = "array_gain";         unit_of[7]  = "V/V";
    name_of[8]  = "top_pedestal";       unit_of[8]  = "V";
    name_of[9]  = "comparator_offset";  unit_of[9]  = "V";
    name_of[10] = "comparator_offset_slope"; unit_of[10] = "V/V";
    for (int i = 0; i < 8; i++) begin
      name_of[11 + i] = $sformatf("weight_%0d", i);
      unit_of[11 + i] = "1";
    end
  end

  initial begin
    string  path, line, name, unit;
    real    value;
    integer fd, fields, index;
    #0;
    for (int i = 0; i < COUNT; i++) seen[i] = 1'b0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "siatherm_model: no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "siatherm_model: can't open the parameter file %s", path);
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%s %f %s", name, value, unit);
      if (fields != 3) $fatal(1, "siatherm_model: %s: unreadable line: %s", path, line);
      index = -1;
      for (int i = 0; i < COUNT; i++)
        if (name == name_of[i]) index = i;
      if (index < 0)       $fatal(1, "siatherm_model: %s: unknown parameter %s", path, name);
      if (seen[index])     $fatal(1, "siatherm_model: %s: %s given twice", path, name);
      if (unit != unit_of[index])
        $fatal(1, "siatherm_model: %s: %s is in %s, %s expected", path, name, unit, unit_of[index]);
      value_of[index] = value;
      seen[index]     = 1'b1;
    end
    $fclose(fd);
    for (int i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "siatherm_model: %s: no parameter %s", path, name_of[i]);

    vtemp_25           = value_of[0];
    slope              = value_of[1];
    curvature          = value_of[2];
    trim_step          = value_of[3];
    trim_drift         = value_of[4];
    rsel_step          = value_of[5];
    supply_coefficient = value_of[6];
    array_gain         = value_of[7];
    top_pedestal       = value_of[8];
    comparator_offset  = value_of[9];
    comparator_offset_slope = value_of[10];
    for (int i = 0; i < 8; i++) weight[i] = value_of[11 + i];
    if (array_gain <= 0.0) $fatal(1, "siatherm_model: %s: array_gain must be positive", path);
    if (comparator_offset_slope >= array_gain)
      $fatal(1, "siatherm_model: %s: comparator_offset_slope must stay below array_gain", path);
    loaded = 1'b1;
  end

  // ---- front end ----
  function automatic real vtemp_of(input real temp, input integer trim, input integer rsel, input real vdda);
    real dt;
    dt = temp - TEMP_REFERENCE;
    return vtemp_25 + slope * dt + curvature * dt * dt
         + (trim - TRIM_MID) * trim_step * (1.0 + trim_drift * dt)
         + (rsel - RSEL_MID) * rsel_step
         + supply_coefficient * (vdda - VDDA_REFERENCE);
  endfunction

  // ---- converter ----
  function automatic real trial_level(input logic [7:0] code, input real vrefadc, input real held);
    real dac, offset;
    dac = 0.0;
    for (int i = 0; i < 8; i++)
      if (code[i]) dac += weight[i];
    offset = comparator_offset + comparator_offset_slope * (held - HELD_REFERENCE);
    return vrefadc * dac + (top_pedestal + offset) / array_gain;
  endfunction

  // held VTEMP at which code's trial decision flips: held = trial_level(code, vrefadc, held)
  function automatic real edge_of(input logic [7:0] code, input real vrefadc);
    real at_reference;
    at_reference = trial_level(code, vrefadc, HELD_REFERENCE);
    return (at_reference - comparator_offset_slope / array_gain * HELD_REFERENCE)
         / (1.0 - comparator_offset_slope / array_gain);
  endfunction

  // X or Z on a pin turns VTEMP into NaN, which no comparison passes
  localparam real NOT_A_NUMBER = 0.0 / 0.0;

  always @(TEMP, VDDA, RSEL, TRIM, loaded)
    if (!loaded || (^{RSEL, TRIM}) === 1'bx) VTEMP = NOT_A_NUMBER;
    else                                     VTEMP = vtemp_of(TEMP, TRIM, RSEL, VDDA);

  logic       SAMPLE, CMP_CLK, CMP;
  logic [7:0] B;
  real        vtemp_held;

  initial begin
    CMP        = 1'b0;
    vtemp_held = NOT_A_NUMBER;
  end

  always @(negedge SAMPLE) vtemp_held = VTEMP;

  always @(posedge CMP_CLK)
    if ((^B) === 1'bx || vtemp_held != vtemp_held) CMP <= 1'bx;
    else                                         CMP <= vtemp_held > trial_level(B, VREFADC, vtemp_held);

  // ---- control: the real sar_ctrl ----
  sar_ctrl ctrl (
      .CLK, .RST_N, .START, .CMP,
      .SAMPLE, .CMP_CLK, .B, .DOUT(D), .EOC
  );

endmodule
