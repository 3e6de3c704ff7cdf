// ============================================================================
// siatherm_model: real-number model of the Siatherm macro
// ============================================================================
//
// The front end is a static transfer, VTEMP of the die temperature and the static pins:
//
//   VTEMP = vtemp_25 + slope (T - 25) + curvature (T - 25)^2 + cubic (T - 25)^3
//         + (TRIM - 32) trim_step (1 + trim_drift (T - 25))
//         + (RSEL - 4) rsel_step + supply_coefficient (VDDA - 3.3)
//
// The converter holds VTEMP at SAMPLE's fall. At each CMP_CLK rising edge the comparator keeps
// the trial code's bit when the held VTEMP is above the trial level:
//
//   level(B) = VREFADC sum(B[i] weight_i) + (top_pedestal + offset + kept kept_trial_shift) / array_gain
//   offset   = comparator_offset + comparator_offset_slope (held VTEMP - 0.8)
//
// where kept counts the earlier trials that kept their bit, the set bits of B above its lowest.
//
// Each converter parameter is given at -40, 25 and 125 C (suffixes _cold, _room and _hot) and
// taken at the die temperature on straight lines between them, held beyond the ends.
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

  // ---- reference points ----
  localparam real    TEMP_REFERENCE = 25.0;   // C
  localparam real    VDDA_REFERENCE = 3.3;    // V
  localparam integer TRIM_MID       = 32;
  localparam integer RSEL_MID       = 4;
  localparam real    HELD_REFERENCE = 0.8;    // V
  localparam real    TEMP_COLD      = -40.0;  // C, the converter's three temperatures
  localparam real    TEMP_ROOM      = 25.0;   // C
  localparam real    TEMP_HOT       = 125.0;  // C

  // ---- parameters, from the parameter file ----
  // converter parameters a temperature, index 0 cold, 1 room, 2 hot; weights at 8 t + i
  real vtemp_25;                      // V
  real slope;                         // V/C
  real curvature;                     // V/C2
  real cubic;                         // V/C3
  real trim_step;                     // V
  real trim_drift;                    // 1/C
  real rsel_step;                     // V
  real supply_coefficient;            // V/V
  real array_gain [0:2];              // V/V
  real top_pedestal [0:2];            // V
  real comparator_offset [0:2];       // V
  real comparator_offset_slope [0:2]; // V/V
  real kept_trial_shift [0:2];        // V
  real weight [0:23];                 // 1, share of VREFADC
  logic loaded = 1'b0;

  // ---- parameter file ----
  localparam integer FRONT = 8;
  localparam integer EACH  = 13;
  localparam integer COUNT = FRONT + 3 * EACH;
  string name_of [0:COUNT-1];
  string unit_of [0:COUNT-1];
  real   value_of [0:COUNT-1];
  logic  seen [0:COUNT-1];

  initial begin
    string suffix [0:2];
    integer n;
    suffix[0] = "_cold";
    suffix[1] = "_room";
    suffix[2] = "_hot";
    name_of[0] = "vtemp_25";           unit_of[0] = "V";
    name_of[1] = "slope";              unit_of[1] = "V/C";
    name_of[2] = "curvature";          unit_of[2] = "V/C2";
    name_of[3] = "cubic";              unit_of[3] = "V/C3";
    name_of[4] = "trim_step";          unit_of[4] = "V";
    name_of[5] = "trim_drift";         unit_of[5] = "1/C";
    name_of[6] = "rsel_step";          unit_of[6] = "V";
    name_of[7] = "supply_coefficient"; unit_of[7] = "V/V";
    for (int t = 0; t < 3; t++) begin
      n = FRONT + EACH * t;
      name_of[n]     = {"array_gain", suffix[t]};              unit_of[n]     = "V/V";
      name_of[n + 1] = {"top_pedestal", suffix[t]};            unit_of[n + 1] = "V";
      name_of[n + 2] = {"comparator_offset", suffix[t]};       unit_of[n + 2] = "V";
      name_of[n + 3] = {"comparator_offset_slope", suffix[t]}; unit_of[n + 3] = "V/V";
      name_of[n + 4] = {"kept_trial_shift", suffix[t]};        unit_of[n + 4] = "V";
      for (int i = 0; i < 8; i++) begin
        name_of[n + 5 + i] = {$sformatf("weight_%0d", i), suffix[t]};
        unit_of[n + 5 + i] = "1";
      end
    end
  end

  initial begin
    string  path, line, name, unit;
    real    value;
    integer fd, fields, index, n;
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
    cubic              = value_of[3];
    trim_step          = value_of[4];
    trim_drift         = value_of[5];
    rsel_step          = value_of[6];
    supply_coefficient = value_of[7];
    for (int t = 0; t < 3; t++) begin
      n = FRONT + EACH * t;
      array_gain[t]              = value_of[n];
      top_pedestal[t]            = value_of[n + 1];
      comparator_offset[t]       = value_of[n + 2];
      comparator_offset_slope[t] = value_of[n + 3];
      kept_trial_shift[t]        = value_of[n + 4];
      for (int i = 0; i < 8; i++) weight[8 * t + i] = value_of[n + 5 + i];
      if (array_gain[t] <= 0.0) $fatal(1, "siatherm_model: %s: %s must be positive", path, name_of[n]);
      if (comparator_offset_slope[t] >= array_gain[t])
        $fatal(1, "siatherm_model: %s: %s must stay below %s", path, name_of[n + 3], name_of[n]);
    end
    loaded = 1'b1;
  end

  // ---- front end ----
  function automatic real vtemp_of(input real temp, input integer trim, input integer rsel, input real vdda);
    real dt;
    dt = temp - TEMP_REFERENCE;
    return vtemp_25 + slope * dt + curvature * dt * dt + cubic * dt * dt * dt
         + (trim - TRIM_MID) * trim_step * (1.0 + trim_drift * dt)
         + (rsel - RSEL_MID) * rsel_step
         + supply_coefficient * (vdda - VDDA_REFERENCE);
  endfunction

  // ---- converter ----
  // value at temp on the straight line through the values at the two nearest temperatures
  function automatic real at_temperature(input real cold, input real room, input real hot, input real temp);
    if (temp <= TEMP_COLD) return cold;
    if (temp <= TEMP_ROOM) return cold + (room - cold) * (temp - TEMP_COLD) / (TEMP_ROOM - TEMP_COLD);
    if (temp <= TEMP_HOT)  return room + (hot - room) * (temp - TEMP_ROOM) / (TEMP_HOT - TEMP_ROOM);
    return hot;
  endfunction

  function automatic real gain_at(input real temp);
    return at_temperature(array_gain[0], array_gain[1], array_gain[2], temp);
  endfunction

  function automatic real pedestal_at(input real temp);
    return at_temperature(top_pedestal[0], top_pedestal[1], top_pedestal[2], temp);
  endfunction

  function automatic real offset_at(input real temp);
    return at_temperature(comparator_offset[0], comparator_offset[1], comparator_offset[2], temp);
  endfunction

  function automatic real offset_slope_at(input real temp);
    return at_temperature(comparator_offset_slope[0], comparator_offset_slope[1], comparator_offset_slope[2],
                          temp);
  endfunction

  function automatic real kept_shift_at(input real temp);
    return at_temperature(kept_trial_shift[0], kept_trial_shift[1], kept_trial_shift[2], temp);
  endfunction

  function automatic real weight_at(input integer i, input real temp);
    return at_temperature(weight[i], weight[8 + i], weight[16 + i], temp);
  endfunction

  function automatic real trial_level(input logic [7:0] code, input real vrefadc, input real held,
                                      input real temp);
    real    dac, offset;
    integer kept;
    dac  = 0.0;
    kept = -1;
    for (int i = 0; i < 8; i++)
      if (code[i]) begin
        dac += weight_at(i, temp);
        kept++;
      end
    if (kept < 0) kept = 0;
    offset = offset_at(temp) + offset_slope_at(temp) * (held - HELD_REFERENCE);
    return vrefadc * dac + (pedestal_at(temp) + offset + kept * kept_shift_at(temp)) / gain_at(temp);
  endfunction

  // held VTEMP at which code's trial decision flips: held = trial_level(code, vrefadc, held, temp)
  function automatic real edge_of(input logic [7:0] code, input real vrefadc, input real temp);
    real at_reference, lean;
    at_reference = trial_level(code, vrefadc, HELD_REFERENCE, temp);
    lean         = offset_slope_at(temp) / gain_at(temp);
    return (at_reference - lean * HELD_REFERENCE) / (1.0 - lean);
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
    else CMP <= vtemp_held > trial_level(B, VREFADC, vtemp_held, TEMP);

  // ---- control: the real sar_ctrl ----
  sar_ctrl ctrl (
      .CLK, .RST_N, .START, .CMP,
      .SAMPLE, .CMP_CLK, .B, .DOUT(D), .EOC
  );

endmodule
