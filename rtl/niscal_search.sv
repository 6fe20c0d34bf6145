// ==============================================================================
// niscal_search.sv  Peak search and landing of the varactor code
// ==============================================================================

`timescale 1ns / 1ps

module niscal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       better,
    output logic [4:0] code,
    output logic       det_en,
    output logic       track,
    output logic       sample,
    output logic       cmp_clk,
    output logic       swap,
    output logic       atten,
    output logic       az,
    output logic       done,
    output logic       range_end
);

  // ----------------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------------

  localparam logic [4:0] TOP_CODE       = 5'd31;
  localparam logic [4:0] FIRST_PROBE    = 5'd10;
  localparam logic [2:0] LAST_PEAK      = 3'd3;
  localparam logic [2:0] LAST_DECISION  = 3'd7;

  // Phases of a decision, counted in clocks
  localparam logic [2:0] PHASE_SAMPLE   = 3'd1;   // sample falls, second probe applied
  localparam logic [2:0] PHASE_STROBE   = 3'd3;   // track falls, straight strobe
  localparam logic [2:0] PHASE_SWAP     = 3'd4;   // straight result read, swap rises
  localparam logic [2:0] PHASE_DECIDE   = 3'd5;   // crossed result read, decision

  // A peak decision and the first landing decision start at phase 0 and take
  // six clocks. The later landing decisions start at phase 1 and take five,
  // because their first probe is always the peak and is applied one clock
  // ahead, at PHASE_SWAP of the decision before.
  localparam logic [2:0] START_FULL     = 3'd0;
  localparam logic [2:0] START_PIPELINE = 3'd1;

  // The peak search ends on code 3 or 28 only by keeping the same end of the
  // range at all four decisions. Under an ideal comparator a gain that peaks
  // on codes 0 to 3 or 28 to 31 always sets range_end, a peak on 6 to 25
  // never does, and a peak on 4, 5, 26 or 27 does for some curves. A real
  // comparator also ends there on a top that is flat within its dead band up
  // to an end of the range, so range_end can rise with a matched code.
  localparam logic [4:0] LOW_END        = 5'd3;
  localparam logic [4:0] HIGH_END       = 5'd28;

  // The landing searches the 16 codes below the peak
  localparam logic [5:0] WINDOW         = 6'd16;

  // ----------------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic [2:0] phase;
  logic [2:0] decision;
  logic       straight;
  logic [4:0] low;
  logic [4:0] high;
  logic [4:0] peak;
  logic [3:0] offset;
  logic       strobe_window;
  logic       strobe_gate;
  logic       az_gate;
  logic       swap_window;
  logic       swap_gate;

  // ----------------------------------------------------------------------------
  // Peak search probes and decision
  // ----------------------------------------------------------------------------

  function automatic logic [4:0] third(input logic [4:0] from, input logic [4:0] to);
    logic [5:0] size;
    size  = {1'b0, to} - {1'b0, from} + 6'd1;
    third = 5'(size / 6'd3);
  endfunction

  logic       odd;
  logic       landing;
  logic       decided;
  logic       second_better;
  logic       lower_worse;
  logic [4:0] lower;
  logic [4:0] upper;
  logic [4:0] next_low;
  logic [4:0] next_high;
  logic [4:0] next_first;
  logic [4:0] final_code;

  // Even decisions probe the lower code first, odd ones the upper code.
  assign odd     = decision[0];
  assign landing = decision[2];

  // The second probe is better only when the straight strobe reads 1 and the
  // crossed one 0. Two equal readings lie inside the comparator's offset, so
  // the pair keeps the middle third between its probes, where a single peak
  // must lie. Over comparator offsets of 1.24 mV sigma this halved the mean
  // loss of the peak level against keeping the first probe's side.
  always_comb begin
    lower         = low + third(low, high);
    upper         = high - third(low, high);
    decided       = straight != better;
    second_better = straight & !better;
    lower_worse   = second_better ^ odd;

    if (!decided) begin
      next_low   = lower;
      next_high  = upper;
      final_code = 5'((6'(lower) + 6'(upper)) >> 1);
    end else begin
      next_low   = lower_worse ? lower : low;
      next_high  = lower_worse ? high : upper;
      final_code = lower_worse ? upper : lower;
    end

    next_first = odd ? next_low + third(next_low, next_high)
                     : next_high - third(next_low, next_high);
  end

  // ----------------------------------------------------------------------------
  // Landing probes and decision
  // ----------------------------------------------------------------------------

  // offset holds the window codes already read below the reference, so the
  // window runs from peak - 16 + offset to that plus 2 ^ (4 - decision).
  logic [3:0] step;
  logic       below;
  logic [3:0] next_offset;
  logic [5:0] middle;
  logic [5:0] bottom;
  logic [4:0] candidate;
  logic [4:0] held_code;

  // An undecided pair reads below in the first and third landing decisions
  // and above in the second and fourth, so a dead band cannot walk the code
  // to one end of the window.
  assign step        = 4'd8 >> decision[1:0];
  assign below       = decided ? !straight : !odd;
  assign next_offset = below ? offset | step : offset;
  assign middle      = {1'b0, peak} - WINDOW + {2'b00, offset} + {2'b00, step};
  assign bottom      = {1'b0, peak} - WINDOW + {2'b00, next_offset};
  assign candidate   = middle[5] ? 5'd0 : middle[4:0];
  assign held_code   = bottom[5] ? 5'd0 : bottom[4:0];

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_sync    <= 2'b00;
      phase         <= PHASE_SAMPLE;
      decision      <= 3'd0;
      straight      <= 1'b0;
      low           <= 5'd0;
      high          <= TOP_CODE;
      peak          <= 5'd0;
      offset        <= 4'd0;
      code          <= FIRST_PROBE;
      det_en        <= 1'b1;
      track         <= 1'b0;
      sample        <= 1'b1;
      strobe_window <= 1'b0;
      swap_window   <= 1'b0;
      atten         <= 1'b0;
      done          <= 1'b0;
      range_end     <= 1'b0;
    end else begin
      // The state holds its reset value until reset_sync[1] rises, so a
      // release of rst_n close to a clock edge cannot upset it.
      reset_sync <= {reset_sync[0], 1'b1};

      if (done) begin
        det_en <= 1'b0;
        swap_window <= 1'b0;
      end else if (reset_sync[1]) begin
        phase <= phase + 3'd1;
        case (phase)
          START_FULL: swap_window <= 1'b0;

          // hold tracks only while prev is frozen, and prev only while hold
          // is, because the detector's level depends on how many of the two
          // caps it drives (0.6 mV more with one at ss_cold), so each must
          // freeze under the same load.
          PHASE_SAMPLE: begin
            swap_window <= 1'b0;
            sample <= 1'b0;
            track  <= 1'b1;
            atten  <= 1'b0;
            if (landing)
              code <= candidate;
            else
              code <= odd ? lower : upper;
          end

          PHASE_STROBE: begin
            track         <= 1'b0;
            strobe_window <= 1'b1;
          end

          PHASE_SWAP: begin
            straight <= better;
            swap_window <= 1'b1;
            if (landing && decision != LAST_DECISION) begin
              code  <= peak;
              atten <= 1'b1;
            end
          end

          PHASE_DECIDE: begin
            strobe_window <= 1'b0;
            decision      <= decision + 3'd1;

            if (!landing) begin
              // next peak decision, or the reference probe of the first landing
              phase  <= START_FULL;
              sample <= 1'b1;
              low    <= next_low;
              high   <= next_high;
              if (decision == LAST_PEAK) begin
                peak  <= final_code;
                code  <= final_code;
                atten <= 1'b1;
              end else begin
                code <= next_first;
              end
            end else if (decision != LAST_DECISION) begin
              phase  <= START_PIPELINE;
              sample <= 1'b1;
              offset <= next_offset;
            end else begin
              phase     <= START_FULL;
              code      <= held_code;
              done      <= 1'b1;
              range_end <= (peak <= LOW_END) || (peak >= HIGH_END) || (next_offset == 4'd0);
            end
          end

          default: ;
        endcase
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Strobe and auto-zero
  // ----------------------------------------------------------------------------

  // cmp_clk ANDs a rising-edge window with a falling-edge gate, and the two
  // never switch at the same edge, so it cannot glitch. The gate drops for
  // one clock from the falling edge after the straight strobe starts, which
  // gives the two strobes with swap rising between them. It resets low,
  // because a reset while the gate is low and the window high would
  // otherwise pulse cmp_clk.
  //
  // az is sample with its fall brought half a clock forward, so that the
  // comparator stores its offset and lets go of its inputs before prev
  // freezes. prev then keeps the whole of its switch's charge, as hold does
  // at its own freeze, and the two cancel. swap falls half a clock after the
  // crossed strobe, while prev tracks, because the cross switch's charge
  // would otherwise land on prev as it freezes.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      strobe_gate <= 1'b0;
      az_gate     <= 1'b1;
      swap_gate   <= 1'b1;
    end else begin
      strobe_gate <= phase != PHASE_SWAP;
      az_gate     <= !(reset_sync[1] && !done && phase == PHASE_SAMPLE);
      swap_gate   <= !(swap_window && !strobe_window);
    end
  end

  assign cmp_clk = strobe_window & strobe_gate;
  assign az      = sample & az_gate;
  assign swap    = swap_window & swap_gate;

endmodule
