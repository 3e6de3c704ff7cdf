// ============================================================================
// sar_ctrl: successive-approximation control of the 8-bit converter
// ============================================================================
//
// Sequence, in CLK rising edges from the edge at which the synchronised START is seen (edge 0).
// CLK is 32.768 kHz.
//
//   edge 0      the conversion starts; SAMPLE is already high and the bottom plates track VIN.
//   edge 1      B takes 0x80, the first trial code, while SAMPLE still holds the bit switches off.
//   edge 2      SAMPLE falls; the trial of bit 7 is under way with B already valid.
//   edge 2.5    CMP_CLK rises at CLK falling, half a CLK after B moved; sar_comp decides.
//   edge 3..9   bit kept when CMP is high, else cleared; the next lower bit set for its trial.
//   edge 10     DOUT takes the finished code, EOC rises, SAMPLE rises; B holds the code.
//   edge 11     EOC falls; the controller is idle again.
//   edge 12     B clears, a CLK after the bit switches opened.
//
// SAMPLE stays high while idle, so the array tracks VIN between conversions and TOP never floats.
// A conversion's sampling lasts at least six CLK: from edge 10 of the one before to edge 2, with
// a START seen no earlier than edge 11.
//
// B changes only while SAMPLE is high or a trial is under way, never at SAMPLE's fall. sar_dac
// enables its bit switches some ns after SAMPLE falls; a code that arrived with that edge left
// every bottom plate grounded for tens of ns and pulled TOP below ground.
//
// START is asynchronous to CLK and may be a 1 us pulse. Its rising edge sets a flop clocked by
// START itself, which two flops on CLK pass into the CLK domain. The capture is held clear from
// the edge that starts a conversion to its end: START edges during a conversion are ignored.
//
// RST_N low clears every register at once and sets SAMPLE, so the top-plate and VCMS switches
// close and the array tracks VIN for as long as reset lasts. Clearing B with SAMPLE low would
// ground the bottom plates under a floating top plate. SAMPLE stays high after the release
// until a conversion's edge 2. B has no asynchronous clear: cleared together with SAMPLE's rise,
// its bits reached the ground switches before SAMPLE had turned them off. It clears at CLK
// rising while the array tracks after a reset.
//
// CMP_CLK = trial AND NOT CLK, where trial changes only at CLK rising: glitch-free.

`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       CLK,      // 32.768 kHz
    input  logic       RST_N,    // asynchronous, active low
    input  logic       START,    // rising edge starts a conversion
    input  logic       CMP,      // high: input above the trial level
    output logic       SAMPLE,   // high: sar_dac tracks VIN
    output logic       CMP_CLK,  // one pulse a trial
    output logic [7:0] B,        // trial code, then the finished code
    output logic [7:0] DOUT,     // last finished code
    output logic       EOC       // high for one CLK when DOUT is new
);

  // ---- START edge capture and synchroniser ----
  logic start_capture;
  logic sync1, sync2;
  logic busy;
  logic capture_clear_n;

  // busy is a register: no glitch reaches the clear
  assign capture_clear_n = RST_N & ~busy;

  always_ff @(posedge START or negedge capture_clear_n)
    if (!capture_clear_n) start_capture <= 1'b0;
    else                  start_capture <= 1'b1;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= start_capture;
      sync2 <= sync1;
    end

  // ---- conversion sequence ----
  typedef enum logic [1:0] {IDLE = 2'd0, SAMP = 2'd1, TRIAL = 2'd2, DONE = 2'd3} state_t;
  state_t     state;
  logic       sample_count;      // second CLK of sampling
  logic [7:0] mask;              // one-hot: the bit under trial
  logic       trial;
  logic [7:0] code;              // trial code with this decision applied

  assign code    = CMP ? B : (B & ~mask);
  assign CMP_CLK = trial & ~CLK;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      state        <= IDLE;
      busy         <= 1'b0;
      sample_count <= 1'b0;
      mask         <= 8'h00;
      trial        <= 1'b0;
      SAMPLE       <= 1'b1;
      DOUT         <= 8'h00;
      EOC          <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (sync2) begin
            state        <= SAMP;
            busy         <= 1'b1;
            sample_count <= 1'b0;
          end
        SAMP:
          if (!sample_count) begin
            sample_count <= 1'b1;
            mask         <= 8'h80;
          end else begin
            state  <= TRIAL;
            SAMPLE <= 1'b0;
            trial  <= 1'b1;
          end
        TRIAL:
          if (mask[0]) begin
            state  <= DONE;
            trial  <= 1'b0;
            mask   <= 8'h00;
            DOUT   <= code;
            EOC    <= 1'b1;
            SAMPLE <= 1'b1;
          end else begin
            mask <= mask >> 1;
          end
        DONE: begin
          state <= IDLE;
          busy  <= 1'b0;
          EOC   <= 1'b0;
        end
        default: state <= IDLE;
      endcase
    end

  // ---- trial code ----
  always_ff @(posedge CLK)
    if (!RST_N || (state == IDLE && SAMPLE)) B <= 8'h00;
    else
      case (state)
        SAMP:    if (!sample_count) B <= 8'h80;
        TRIAL:   B <= mask[0] ? code : (code | (mask >> 1));
        default: ;
      endcase

endmodule
