// SAR logic
`timescale 1ns / 1ps

module sar_logic #(
  parameter int BITS = 10,
  parameter int FLAG_TIMEOUT = 12,
  parameter int FORCE_DELAY = 3,
  parameter int LOWER_BIT = 5
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            trig,
  input  logic            peak,
  input  logic            force_start,
  input  logic            decision,
  output logic            latch_clk,
  output logic            park,
  output logic            track,
  output logic [BITS-1:0] dac,
  output logic [BITS-1:0] code,
  output logic            ready,
  output logic            busy
);

  typedef enum logic [1:0] {IDLE, HOLD, CONVERT} state_t;

  localparam logic [BITS-1:0] TRACK_CODE = 1 << (BITS - 1);

  state_t          state;
  logic            armed;
  logic            triggered;
  logic [1:0]      trig_sync;
  logic [1:0]      peak_sync;
  logic            forced;
  logic [3:0]      wait_count;
  logic [BITS-1:0] trial;
  logic [BITS-1:0] search;
  logic            strobe_enable;
  logic            lowered;

  // Take the leading edge of trig while armed. The flop clears as soon as the
  // sequencer leaves idle, so a level still high at re-arm starts nothing.
  always_ff @(posedge trig or negedge armed) begin
    if (!armed) triggered <= 1'b0;
    else        triggered <= 1'b1;
  end

  // Synchronise trigger and flag
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trig_sync <= '0;
      peak_sync <= '0;
    end else begin
      trig_sync <= {trig_sync[0], triggered};
      peak_sync <= {peak_sync[0], peak};
    end
  end

  // Remove the lowered group's step, which the restore adds to every code
  function automatic logic [BITS-1:0] offset_removed(input logic [BITS-1:0] result);
    return (result >= (1 << LOWER_BIT)) ? result - (1 << LOWER_BIT) : '0;
  endfunction

  // Sequencer and search register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      armed         <= 1'b0;
      forced        <= 1'b0;
      wait_count    <= '0;
      trial         <= '0;
      search        <= TRACK_CODE;
      strobe_enable <= 1'b0;
      lowered       <= 1'b0;
      code          <= '0;
      ready         <= 1'b0;
      busy          <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          armed <= 1'b1;
          if (armed && triggered) lowered <= 1'b1;
          if (armed && (trig_sync[1] || force_start)) begin
            state      <= HOLD;
            armed      <= 1'b0;
            forced     <= !trig_sync[1];
            wait_count <= '0;
            ready      <= 1'b0;
            busy       <= 1'b1;
          end
        end

        HOLD: begin
          wait_count <= wait_count + 1'b1;
          lowered    <= 1'b1;
          if (forced ? (wait_count == FORCE_DELAY - 1)
                     : (peak_sync[1] || wait_count == FLAG_TIMEOUT - 1)) begin
            state         <= CONVERT;
            trial         <= TRACK_CODE;
            strobe_enable <= 1'b1;
            lowered       <= 1'b0;
          end
        end

        CONVERT: begin
          search <= (decision ? search : search & ~trial) | (trial >> 1);
          trial  <= trial >> 1;
          if (trial[0]) begin
            state         <= IDLE;
            strobe_enable <= 1'b0;
            code          <= offset_removed(decision ? search : search & ~trial);
            search        <= TRACK_CODE;
            ready         <= 1'b1;
            busy          <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // Drive array, holder and latch
  // While the holder works, one group is switched to vss a cycle after the
  // switch opens, so the top plate starts well below the input for a pulse
  // and for a forced event alike. A holder offset of either sign then cancels
  // in the zero code. The group is restored as trial 1 starts.
  assign dac       = ~search & ~(BITS'(lowered) << LOWER_BIT);
  assign track     = (state == IDLE) && !triggered;
  assign park      = (state == CONVERT);
  assign latch_clk = strobe_enable && !clk;

endmodule
