// ============================================================================
// gpf_logic.sv    Hit capture and start-up trim search
// ============================================================================

`timescale 1ns / 1ps

module gpf_logic #(
  parameter int INJECTIONS = 127,
  parameter int SETTLE     = 256
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  input  logic       inject_request,
  output logic       hit,
  output logic       strobe,
  output logic [4:0] trim,
  output logic       trim_done,
  output logic       trim_failed
);

  // SETTLE = 0 behaves as SETTLE = 1
  localparam int SETTLE_LAST  = (SETTLE > 1) ? SETTLE - 1 : 0;
  localparam int SETTLE_WIDTH = (SETTLE_LAST > 0) ? $clog2(SETTLE_LAST + 1) : 1;
  localparam int COUNT_WIDTH  = (INJECTIONS > 1) ? $clog2(INJECTIONS + 1) : 1;
  localparam int KEEP_LIMIT   = INJECTIONS / 2;

  localparam logic [4:0] QUIET_CODE  = 5'b11111;
  localparam logic [4:0] FIRST_TRIAL = 5'b10000;

  // --------------------------------------------------------------------------
  // Search clock gate
  // --------------------------------------------------------------------------

  // The enable is latched while clk is low, so search_clk has no glitch.
  // Reset clears trim_done and so reopens the gate.
  logic search_enable;
  logic search_clk;

  always_latch begin
    if (!clk) search_enable = !trim_done;
  end

  assign search_clk = clk & search_enable;

  // --------------------------------------------------------------------------
  // Reset synchronizer
  // --------------------------------------------------------------------------

  // Assertion is asynchronous. Release is moved to a clk edge so that no
  // counter can leave reset on a partial edge, which puts the first trial
  // bit at the (SETTLE + 2)th clk edge after rst_n rises. The synchronizer
  // runs on the gated clock, because while its output is low it holds
  // trim_done low, and so the gate is open for every edge of the release.
  logic reset_stage;
  logic reset_n;

  always_ff @(posedge search_clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_stage <= 1'b0;
      reset_n     <= 1'b0;
    end else begin
      reset_stage <= 1'b1;
      reset_n     <= reset_stage;
    end
  end

  // --------------------------------------------------------------------------
  // Hit capture
  // --------------------------------------------------------------------------

  logic capture;
  logic acknowledged;
  logic acknowledge_base;

  // A comp edge sets capture to the opposite of the acknowledged level
  // instead of toggling it, so a second edge in the same crossing (for
  // example comparator chatter) cannot cancel the first.
  always_ff @(posedge comp or negedge reset_n) begin
    if (!reset_n) capture <= 1'b0;
    else          capture <= ~acknowledged;
  end

  // Only the hit flop samples capture. The acknowledged level is rebuilt
  // from hit, so a late-resolving sample can delay a hit by one crossing
  // but never lose it or report it twice. A comp edge within a gate delay
  // of a clk edge may still merge into the hit of that edge.
  assign acknowledged = acknowledge_base ^ hit;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      hit              <= 1'b0;
      acknowledge_base <= 1'b0;
    end else begin
      hit              <= capture ^ acknowledged;
      acknowledge_base <= acknowledged;
    end
  end

  // --------------------------------------------------------------------------
  // Comparator level
  // --------------------------------------------------------------------------

  // two-flop synchronizer
  logic comp_stage;
  logic comp_level;

  always_ff @(posedge search_clk or negedge reset_n) begin
    if (!reset_n) begin
      comp_stage <= 1'b0;
      comp_level <= 1'b0;
    end else begin
      comp_stage <= comp;
      comp_level <= comp_stage;
    end
  end

  // --------------------------------------------------------------------------
  // Trim search
  // --------------------------------------------------------------------------

  typedef enum logic [2:0] {
    WAITING,
    TRIAL,
    INJECT,
    RELEASE,
    DECAY,
    DECAY_END,
    FINISHED
  } phase_t;

  phase_t                  phase;
  logic [SETTLE_WIDTH-1:0] settle_count;
  logic [COUNT_WIDTH-1:0]  injection_count;
  logic [COUNT_WIDTH-1:0]  hit_count;
  logic [4:0]              trial;
  logic                    searching;
  logic                    search_strobe;
  logic                    edge_hit;
  logic                    high_in_trial;
  logic                    high_at_code;
  logic                    kept;
  logic                    kept_high;
  logic [4:0]              decided;

  // untried bits stay 0, the trial bit is dropped unless most injections hit
  assign kept    = hit_count > COUNT_WIDTH'(KEEP_LIMIT);
  assign decided = kept ? trim : (trim & ~trial);

  // The code of the last kept trial is the code the search holds. A
  // comparator that was high before a strobe of that trial fires on its own
  // there, while one that was high only at a lower code is not flagged.
  assign kept_high = kept ? high_in_trial : high_at_code;

  // comp_level lags comp by two edges. In RELEASE it holds comp at the edge
  // that raised strobe, before the injection can act, and in DECAY it holds
  // comp at the edge that lowered strobe, which ends the window.
  always_ff @(posedge search_clk or negedge reset_n) begin
    if (!reset_n) begin
      phase              <= WAITING;
      settle_count       <= '0;
      injection_count    <= '0;
      hit_count          <= '0;
      trial              <= FIRST_TRIAL;
      trim               <= QUIET_CODE;
      searching          <= 1'b0;
      search_strobe      <= 1'b0;
      edge_hit           <= 1'b0;
      high_in_trial      <= 1'b0;
      high_at_code       <= 1'b0;
      trim_done          <= 1'b0;
      trim_failed        <= 1'b0;
    end else begin
      case (phase)
        WAITING: begin
          if (settle_count == SETTLE_WIDTH'(SETTLE_LAST)) begin
            trim      <= trial;
            searching <= 1'b1;
            phase     <= TRIAL;
          end else begin
            settle_count <= settle_count + 1'b1;
          end
        end

        TRIAL: begin
          search_strobe <= 1'b1;
          phase         <= INJECT;
        end

        INJECT: begin
          search_strobe <= 1'b0;
          phase         <= RELEASE;
        end

        RELEASE: begin
          edge_hit <= hit;
          if (comp_level) high_in_trial <= 1'b1;
          phase <= DECAY;
        end

        // a comparator that is still high at the end of the window has hit
        DECAY: begin
          hit_count <= hit_count + COUNT_WIDTH'(edge_hit | comp_level);
          phase     <= DECAY_END;
        end

        DECAY_END: begin
          if (injection_count != COUNT_WIDTH'(INJECTIONS - 1)) begin
            injection_count <= injection_count + 1'b1;
            search_strobe   <= 1'b1;
            phase           <= INJECT;
          end else begin
            injection_count <= '0;
            hit_count       <= '0;
            high_in_trial   <= 1'b0;
            high_at_code    <= kept_high;
            if (trial[0]) begin
              trim        <= decided;
              trim_failed <= kept_high || decided == 5'b00000 || decided == 5'b11111;
              searching   <= 1'b0;
              trim_done   <= 1'b1;
              phase       <= FINISHED;
            end else begin
              trial <= trial >> 1;
              trim  <= decided | (trial >> 1);
              phase <= TRIAL;
            end
          end
        end

        default: begin
          phase <= FINISHED;
        end
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Strobe ownership
  // --------------------------------------------------------------------------

  assign strobe = searching ? search_strobe : inject_request;

endmodule
