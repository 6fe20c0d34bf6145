// ==============================================================================
// niscal_search.sv  Ternary search of the varactor code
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
    output logic       done,
    output logic       range_end
);

  // ----------------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------------

  localparam logic [4:0] TOP_CODE      = 5'd31;
  localparam logic [4:0] FIRST_PROBE   = 5'd10;
  localparam logic [2:0] LAST_DECISION = 3'd5;

  // The search reaches code 1 or 30 only by keeping the same end of the range
  // at every decision, so the gain peak then lies within two codes of that
  // end or beyond it.
  localparam logic [4:0] LOW_END       = 5'd1;
  localparam logic [4:0] HIGH_END      = 5'd30;

  // The reset synchroniser takes the first two of the eight wait clocks.
  localparam logic [2:0] WAIT_LAST     = 3'd5;

  // A first probe takes four clocks and a second probe five, because the
  // second strobes the comparator twice, once with its inputs crossed.
  localparam logic [2:0] FIRST_LAST    = 3'd3;
  localparam logic [2:0] SECOND_LAST   = 3'd4;

  typedef enum logic [1:0] {
    WAITING,
    PROBING,
    HOLDING
  } stage_t;

  // Each probe sits a third of the interval in from its end, rounded down,
  // for intervals of 32, 22, 15, 10, 7 and 5 codes.
  function automatic logic [4:0] third(input logic [2:0] index);
    case (index)
      3'd0:    third = 5'd10;
      3'd1:    third = 5'd7;
      3'd2:    third = 5'd5;
      3'd3:    third = 5'd3;
      3'd4:    third = 5'd2;
      default: third = 5'd1;
    endcase
  endfunction

  // The held code lies below the code that the search ends on, toward more
  // varactor capacitance, clamped at code 0, because the best input match
  // needs more capacitance than the gain peak: three codes for an end below
  // code 20 and five from 20 up. At 0.85 Lg the search ends near 20 and needs
  // the five codes for its match; an end below 20 at nominal Lg comes from
  // the comparator's offset, and three codes hold its gain within 0.5 dB of
  // the best (extracted core, design notes).
  localparam logic [4:0] SPLIT      = 5'd20;
  localparam logic [4:0] STEP_LOW   = 5'd3;
  localparam logic [4:0] STEP_HIGH  = 5'd5;

  function automatic logic [4:0] landing(input logic [4:0] peak);
    if (peak >= SPLIT)
      landing = peak - STEP_HIGH;
    else if (peak > STEP_LOW)
      landing = peak - STEP_LOW;
    else
      landing = 5'd0;
  endfunction

  // ----------------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------------

  stage_t     stage;
  logic [1:0] reset_sync;
  logic [2:0] wait_count;
  logic [2:0] phase;
  logic [2:0] decision;
  logic       second;
  logic       straight;
  logic [4:0] low;
  logic [4:0] high;
  logic       track_window;
  logic       sample_window;
  logic       freeze_gate;
  logic       strobe_window;
  logic       strobe_gate;

  // ----------------------------------------------------------------------------
  // Probe codes and decision
  // ----------------------------------------------------------------------------

  logic       odd;
  logic [4:0] lower;
  logic [4:0] upper;
  logic       second_better;
  logic       lower_worse;
  logic [4:0] next_low;
  logic [4:0] next_high;
  logic [4:0] next_first;
  logic [4:0] final_code;

  // Even decisions probe the lower code first, odd ones the upper code.
  assign odd = decision[0];

  // The second probe is better only when the straight strobe reads 1 and the
  // crossed one 0. Two equal readings lie inside the comparator's offset and
  // keep the first probe's side, which alternates with the probe order.
  always_comb begin
    lower         = low + third(decision);
    upper         = high - third(decision);
    second_better = straight & !better;
    lower_worse   = second_better ^ odd;
    next_low      = lower_worse ? lower : low;
    next_high     = lower_worse ? high : upper;
    next_first    = odd ? next_low + third(decision + 3'd1)
                        : next_high - third(decision + 3'd1);

    // The last decision leaves four codes with its worse probe at one end.
    // That probe is dropped, so the better one is the middle of the rest.
    final_code  = lower_worse ? upper : lower;
  end

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_sync    <= 2'b00;
      stage         <= WAITING;
      wait_count    <= 3'd0;
      phase         <= 3'd0;
      decision      <= 3'd0;
      second        <= 1'b0;
      straight      <= 1'b0;
      low           <= 5'd0;
      high          <= TOP_CODE;
      code          <= FIRST_PROBE;
      det_en        <= 1'b1;
      track_window  <= 1'b1;
      sample_window <= 1'b1;
      strobe_window <= 1'b0;
      swap          <= 1'b0;
      done          <= 1'b0;
      range_end     <= 1'b0;
    end else begin
      // The state holds its reset value until reset_sync[1] rises, so a
      // release of rst_n close to a clock edge cannot upset it.
      reset_sync <= {reset_sync[0], 1'b1};

      case (stage)
        WAITING: begin
          if (reset_sync[1]) begin
            if (wait_count == WAIT_LAST)
              stage <= PROBING;
            else
              wait_count <= wait_count + 3'd1;
          end
        end

        PROBING: begin
          phase <= phase + 3'd1;
          case (phase)
            3'd2: begin
              track_window  <= 1'b0;
              sample_window <= 1'b0;
              strobe_window <= 1'b1;
            end

            FIRST_LAST: begin
              if (!second) begin
                phase         <= 3'd0;
                strobe_window <= 1'b0;
                second        <= 1'b1;
                code          <= odd ? lower : upper;
                track_window  <= 1'b1;
              end else begin
                straight <= better;
                swap     <= 1'b1;
              end
            end

            SECOND_LAST: begin
              // swap falls with the second strobe as the next probe starts.
              // That probe drives hold and prev again through track and
              // sample, so the crossing at this edge is harmless.
              phase         <= 3'd0;
              strobe_window <= 1'b0;
              swap          <= 1'b0;
              if (decision == LAST_DECISION) begin
                stage     <= HOLDING;
                code      <= landing(final_code);
                done      <= 1'b1;
                range_end <= (final_code <= LOW_END) || (final_code >= HIGH_END);
              end else begin
                second        <= 1'b0;
                decision      <= decision + 3'd1;
                low           <= next_low;
                high          <= next_high;
                code          <= next_first;
                track_window  <= 1'b1;
                sample_window <= 1'b1;
              end
            end

            default: ;
          endcase
        end

        default: det_en <= 1'b0;
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // Half-clock edges
  // ----------------------------------------------------------------------------

  // Each half-clock output ANDs a rising-edge register with a falling-edge
  // one, and the two never switch at the same edge, so the gate cannot
  // glitch. track and sample share one gate, so hold and prev freeze at the
  // same edge. The strobe gate resets low, because a reset while the gate is
  // low and its window high would otherwise pulse cmp_clk.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      freeze_gate <= 1'b1;
      strobe_gate <= 1'b0;
    end else begin
      freeze_gate <= !(stage == PROBING && phase == 3'd2);
      strobe_gate <= !(stage == PROBING && phase == FIRST_LAST);
    end
  end

  assign track   = track_window & freeze_gate;
  assign sample  = sample_window & freeze_gate;
  assign cmp_clk = strobe_window & strobe_gate;

endmodule
