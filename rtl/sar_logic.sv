// SAR logic
`timescale 1ns / 1ps

module sar_logic #(
  parameter int BITS = 10,
  parameter int FLAG_TIMEOUT = 12,
  parameter int FORCE_DELAY = 5,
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
  logic            searching;
  logic            window;
  logic            window_clear_n;
  logic            stop;
  logic            stop_set;
  logic            flag_stop;
  logic            timed_stop;
  logic [1:0]      trig_sync;
  logic [1:0]      stop_sync;
  logic            forced;
  logic [3:0]      wait_count;
  logic [BITS-1:0] trial;
  logic [BITS-1:0] search;
  logic [BITS-1:0] kept;
  logic            strobe_enable;
  logic            lowered;
  logic            sequence_enable;
  logic            sequence_clk;
  logic            search_enable;
  logic            search_clk;

  // Open the window on trig's leading edge in idle tracking. It closes as the
  // search starts, so a level still high at re-arm opens nothing.
  assign window_clear_n = rst_n && !searching;

  always_ff @(posedge trig or negedge window_clear_n) begin
    if (!window_clear_n) window <= 1'b0;
    else if (armed)      window <= 1'b1;
  end

  // Stop the holder once the flag is high inside the window
  // The set acts on the level of flag and window together, so a flag that is
  // already high as the window opens still stops the holder.
  assign stop_set = peak && window;

  always_ff @(posedge stop_set or negedge window_clear_n) begin
    if (!window_clear_n) flag_stop <= 1'b0;
    else                 flag_stop <= 1'b1;
  end

  // Stop a forced event once settled, or a pulse whose flag never comes
  always_ff @(posedge sequence_clk or negedge rst_n) begin
    if (!rst_n)         timed_stop <= 1'b0;
    else if (searching) timed_stop <= 1'b0;
    else if (state == HOLD && (forced ? wait_count == FORCE_DELAY - 1
                                      : wait_count == FLAG_TIMEOUT - 1))
      timed_stop <= 1'b1;
  end

  assign stop = flag_stop || timed_stop;

  // Synchronise trigger and stop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trig_sync <= '0;
      stop_sync <= '0;
    end else begin
      trig_sync <= {trig_sync[0], window};
      stop_sync <= {stop_sync[0], stop};
    end
  end

  // Remove the lowered group's step, which the restore adds to every code
  function automatic logic [BITS-1:0] offset_removed(input logic [BITS-1:0] result);
    return (result >= (1 << LOWER_BIT)) ? result - (1 << LOWER_BIT) : '0;
  endfunction

  assign kept = decision ? search : search & ~trial;

  // Gate the sequencer and the search register
  // Only the synchronisers run on the free clock between events. Each enable
  // is true on every edge at which its registers could change, so the gated
  // logic steps exactly as it would on the free clock.
  assign sequence_enable = state != IDLE || !armed || trig_sync[1] || force_start;
  assign search_enable   = state == CONVERT || (state == HOLD && stop_sync[1]);

  clock_gate sequence_gate (
    .clk       (clk),
    .enable    (sequence_enable),
    .gated_clk (sequence_clk)
  );

  clock_gate search_gate (
    .clk       (clk),
    .enable    (search_enable),
    .gated_clk (search_clk)
  );

  // Sequencer
  always_ff @(posedge sequence_clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      armed         <= 1'b0;
      searching     <= 1'b0;
      forced        <= 1'b0;
      wait_count    <= '0;
      strobe_enable <= 1'b0;
      ready         <= 1'b0;
      busy          <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          armed <= 1'b1;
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
          if (stop_sync[1]) begin
            state         <= CONVERT;
            searching     <= 1'b1;
            strobe_enable <= 1'b1;
          end
        end

        CONVERT: begin
          if (trial[0]) begin
            state         <= IDLE;
            searching     <= 1'b0;
            strobe_enable <= 1'b0;
            ready         <= 1'b1;
            busy          <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // Search register
  always_ff @(posedge search_clk or negedge rst_n) begin
    if (!rst_n) begin
      trial  <= '0;
      search <= TRACK_CODE;
      code   <= '0;
    end else if (state == HOLD) begin
      trial <= TRACK_CODE;
    end else if (state == CONVERT) begin
      search <= kept | (trial >> 1);
      trial  <= trial >> 1;
      if (trial[0]) begin
        code   <= offset_removed(kept);
        search <= TRACK_CODE;
      end
    end
  end

  // Drive array, holder and latch
  // One group is switched to vss while the holder works, from the switch
  // opening to the start of the search, so the top plate starts well below
  // the input for a pulse and for a forced event alike. A holder offset of
  // either sign then cancels in the zero code.
  assign lowered   = (window || state == HOLD) && !searching;
  assign dac       = ~search & ~(BITS'(lowered) << LOWER_BIT);
  assign track     = (state == IDLE) && !window;
  assign park      = stop || searching;
  assign latch_clk = strobe_enable && !clk;

endmodule
