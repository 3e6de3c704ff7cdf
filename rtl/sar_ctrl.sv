// sar_ctrl: successive-approximation control of the Siatherm 8-bit converter.
//
// Timing (architecture plan, Blocks 11), CLK = 32.768 kHz, counted in CLK rising edges from the
// edge at which the synchronised START is seen (edge 0):
//   edge 0      SAMPLE rises, B clears: sar_dac's bottom plates track VTEMP_L.
//   edge 2      SAMPLE falls; trial of bit 7: B[7] set.
//   edge 2.5    CMP_CLK rises at the CLK falling edge, half a CLK after B moved (DAC settling);
//               sar_comp decides and holds CMP.
//   edge 3..9   CMP read: bit kept when CMP is high (input above the trial level), else cleared;
//               the next lower bit set for its trial.
//   edge 10     bit 0 resolved; DOUT takes the finished code, EOC rises; B holds the code.
//   edge 11     EOC falls; the controller is idle again.
// 11 CLK = 336 us a conversion; the START-to-SAMPLE latency is two to three CLK (synchroniser).
//
// START is asynchronous to CLK: it drifts through every CLK phase at 1 kS/s and may be a 1 us
// pulse. Its rising edge sets an edge-capture flop clocked by START itself (D = 1), which a
// two-flop synchroniser passes into the CLK domain. The capture is held clear by a register
// (busy) from the edge that starts a conversion to its end, so START edges during a conversion
// are ignored: they neither restart nor queue a conversion. An edge during the synchroniser's
// latency, before busy, joins the one already captured.
//
// RST_N (active low) clears every register asynchronously; outputs fall at once. Its release
// needs no synchroniser: in reset every next state equals the reset state unless a START edge
// is captured, and START edges while RST_N is low are ignored.
//
// CMP_CLK = trial AND NOT CLK, where trial changes only at CLK rising: glitch-free, since CLK's
// inversion falls well before the trial register's clock-to-output delay.

`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       CLK,      // 32.768 kHz
    input  logic       RST_N,    // asynchronous, active low
    input  logic       START,    // rising edge starts a conversion; asynchronous to CLK
    input  logic       CMP,      // sar_comp OUT: high = input above the trial level, keep the bit
    output logic       SAMPLE,   // high for two CLK: sar_dac samples VTEMP_L
    output logic       CMP_CLK,  // one pulse a trial, rising at CLK's falling edge mid-trial
    output logic [7:0] B,        // DAC code: trial bits, then the finished code until SAMPLE
    output logic [7:0] DOUT,     // last finished code
    output logic       EOC       // high for one CLK when DOUT is new
);

  // ---- START edge capture and synchroniser ----
  logic start_cap;               // set by START's rising edge
  logic sync1, sync2;            // two-flop synchroniser on CLK
  logic busy;                    // a conversion is under way: holds the capture clear
  logic cap_clr_n;

  assign cap_clr_n = RST_N & ~busy;  // busy is a register: no glitch reaches the clear

  always_ff @(posedge START or negedge cap_clr_n)
    if (!cap_clr_n) start_cap <= 1'b0;
    else            start_cap <= 1'b1;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= start_cap;
      sync2 <= sync1;
    end

  // ---- conversion sequence ----
  typedef enum logic [1:0] {IDLE = 2'd0, SAMP = 2'd1, TRIAL = 2'd2, DONE = 2'd3} state_t;
  state_t     state;
  logic       samp_cnt;          // second CLK of sampling
  logic [7:0] mask;              // one-hot: the bit under trial
  logic       trial;             // a trial is under way (changes only at CLK rising)
  logic [7:0] code;              // the trial code with this trial's decision applied

  assign code    = CMP ? B : (B & ~mask);
  assign CMP_CLK = trial & ~CLK;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      state    <= IDLE;
      busy     <= 1'b0;
      samp_cnt <= 1'b0;
      mask     <= 8'h00;
      trial    <= 1'b0;
      SAMPLE   <= 1'b0;
      B        <= 8'h00;
      DOUT     <= 8'h00;
      EOC      <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (sync2) begin       // START seen: sample for two CLK
            state    <= SAMP;
            busy     <= 1'b1;
            samp_cnt <= 1'b0;
            SAMPLE   <= 1'b1;
            B        <= 8'h00;
          end
        SAMP:
          if (!samp_cnt) samp_cnt <= 1'b1;
          else begin             // end of sampling: trial of the MSB
            state  <= TRIAL;
            SAMPLE <= 1'b0;
            trial  <= 1'b1;
            mask   <= 8'h80;
            B      <= 8'h80;
          end
        TRIAL:
          if (mask[0]) begin     // last decision: the code is finished
            state <= DONE;
            trial <= 1'b0;
            mask  <= 8'h00;
            B     <= code;
            DOUT  <= code;
            EOC   <= 1'b1;
          end else begin         // keep or clear this bit, try the next
            mask <= mask >> 1;
            B    <= code | (mask >> 1);
          end
        DONE: begin              // EOC for one CLK, then idle; START is accepted again
          state <= IDLE;
          busy  <= 1'b0;
          EOC   <= 1'b0;
        end
        default: state <= IDLE;
      endcase
    end

endmodule
