// ---------------------------------------------------------------------------
// bt_trim_search.sv  trim code search against the reference clock
// ---------------------------------------------------------------------------
`timescale 1ns/1fs

module bt_trim_search (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       start,
  input  logic       osc_clk,
  output logic [6:0] trim,
  output logic       done,
  output logic       fail
);

  localparam int                    EDGE_BITS   = 12;
  localparam int                    COUNT_BITS  = EDGE_BITS + 1;
  localparam logic [COUNT_BITS-1:0] TARGET      = 13'd2048;  // both edges over 256 us at 4.000 MHz
  localparam logic [7:0]            SETTLE_LAST = 8'd3;      // 4 us after each trim change
  localparam logic [7:0]            WINDOW_LAST = 8'd255;    // 256 reference cycles

  typedef enum logic [1:0] {IDLE, SETTLE, WINDOW, TRANSFER} state_t;
  typedef enum logic [1:0] {BITS, LOWER, UPPER} phase_t;

  // crossing signals
  logic                  gate;          // clk_ref: window open
  logic                  ack;           // clk_ref: count taken
  logic                  req;           // osc_clk rise: count ready
  logic [COUNT_BITS-1:0] count;         // osc_clk: held while req is high

  // -------------------------------------------------------------------------
  // Edge counters, osc_clk domain
  // -------------------------------------------------------------------------
  // Each edge has its own gate synchroniser, so the two counts together
  // resolve half a period. After reset every flop here is fed its own reset
  // value until a search raises gate, so the release of rst_n needs no
  // synchroniser on this side.

  logic [2:0]           gate_rise;
  logic [2:0]           gate_fall;
  logic [1:0]           ack_sync;
  logic [EDGE_BITS-1:0] rise_count;
  logic [EDGE_BITS-1:0] fall_count;

  always_ff @(posedge osc_clk or negedge rst_n)
    if (!rst_n) begin
      gate_rise  <= '0;
      ack_sync   <= '0;
      rise_count <= '0;
      req        <= 1'b0;
    end else begin
      gate_rise <= {gate_rise[1:0], gate};
      ack_sync  <= {ack_sync[0], ack};

      // first edge of a window restarts the count, which stops at all ones
      if (gate_rise[1])
        rise_count <= !gate_rise[2] ? EDGE_BITS'(1) : rise_count + EDGE_BITS'(!(&rise_count));

      if (ack_sync[1])
        req <= 1'b0;
      else if (gate_rise[2] && !gate_rise[1])
        req <= 1'b1;
    end

  always_ff @(negedge osc_clk or negedge rst_n)
    if (!rst_n) begin
      gate_fall  <= '0;
      fall_count <= '0;
    end else begin
      gate_fall <= {gate_fall[1:0], gate};
      if (gate_fall[1])
        fall_count <= !gate_fall[2] ? EDGE_BITS'(1) : fall_count + EDGE_BITS'(!(&fall_count));
    end

  assign count = rise_count + fall_count;

  // -------------------------------------------------------------------------
  // Search, clk_ref domain
  // -------------------------------------------------------------------------
  // ack follows req through its synchroniser, and count is taken on the
  // first cycle that both see req high. count has then been still for two
  // reference cycles.

  state_t                state;
  phase_t                phase;
  logic [2:0]            bit_index;
  logic [7:0]            timer;
  logic [1:0]            req_sync;
  logic                  start_last;
  logic [COUNT_BITS-1:0] lower;
  logic                  taken;

  assign taken = req_sync[1] && !ack;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      phase      <= BITS;
      bit_index  <= '0;
      timer      <= '0;
      gate       <= 1'b0;
      ack        <= 1'b0;
      req_sync   <= '0;
      start_last <= 1'b0;
      lower      <= '0;
      trim       <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else begin
      start_last <= start;
      req_sync   <= {req_sync[0], req};
      ack        <= req_sync[1];

      case (state)
        IDLE:
          if (start && !start_last) begin
            trim      <= 7'b1000000;
            bit_index <= 3'd6;
            phase     <= BITS;
            done      <= 1'b0;
            fail      <= 1'b0;
            timer     <= '0;
            state     <= SETTLE;
          end

        SETTLE:
          if (timer == SETTLE_LAST) begin
            timer <= '0;
            gate  <= 1'b1;
            state <= WINDOW;
          end else
            timer <= timer + 8'd1;

        WINDOW: begin
          timer <= timer + 8'd1;
          if (timer == WINDOW_LAST) begin
            gate  <= 1'b0;
            state <= TRANSFER;
          end
        end

        TRANSFER:
          if (taken)
            case (phase)

              // keep the trial bit while the count stays at or below target
              BITS: begin
                if (count > TARGET)
                  trim[bit_index] <= 1'b0;
                if (bit_index == 3'd0)
                  phase <= LOWER;
                else begin
                  trim[bit_index - 3'd1] <= 1'b1;
                  bit_index <= bit_index - 3'd1;
                end
                state <= SETTLE;
              end

              // final code, then its upper neighbour
              LOWER: begin
                lower <= count;
                if (trim == 7'd0 && count > TARGET) begin
                  fail  <= 1'b1;
                  done  <= 1'b1;
                  state <= IDLE;
                end else if (trim == 7'd127) begin
                  fail  <= count < TARGET;
                  done  <= 1'b1;
                  state <= IDLE;
                end else begin
                  trim  <= trim + 7'd1;
                  phase <= UPPER;
                  state <= SETTLE;
                end
              end

              // The nearer of the two is kept, the lower one on a tie. With
              // counts that rise with the code, the upper is nearer exactly
              // when the two counts add up to less than twice the target.
              default: begin
                if ({1'b0, count} + {1'b0, lower} >= {TARGET, 1'b0})
                  trim <= trim - 7'd1;
                done  <= 1'b1;
                state <= IDLE;
              end
            endcase

        default:
          state <= IDLE;
      endcase
    end

endmodule
