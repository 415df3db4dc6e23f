// Successive-approximation search of the trim code at start-up.
`timescale 1ps / 1ps

module offset_search #(
  parameter int WAIT_CYCLES = 256  // settling wait after reset, in clock cycles
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       decision,  // 1 when the output is above zero
  output logic [5:0] code,
  output logic       strobe,
  output logic       done
);

  localparam int SETTLE_CYCLES = 2;
  localparam int COUNT_WIDTH   = WAIT_CYCLES > 2 ? $clog2(WAIT_CYCLES) : 1;

  typedef enum logic [2:0] {
    SETTLING,
    TRIAL,
    STROBING,
    DECIDING,
    FINISHED
  } state_t;

  state_t     state;
  logic [COUNT_WIDTH-1:0] count;
  logic [5:0] trial;  // one-hot bit under test

  // SEARCH
  // The decision is read one full cycle after the strobe falls. The comparator
  // resolves within a few ns of the strobe rising, so the edge that starts the
  // strobe must never be the one that samples it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= SETTLING;
      count  <= '0;
      trial  <= 6'b100000;
      code   <= 6'b100000;
      strobe <= 1'b0;
      done   <= 1'b0;
    end else begin
      case (state)
        SETTLING: begin
          count <= count + 1'b1;
          if (count == COUNT_WIDTH'(WAIT_CYCLES - 1)) begin
            count <= '0;
            state <= TRIAL;
          end
        end

        TRIAL: begin
          count <= count + 1'b1;
          if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
            count  <= '0;
            strobe <= 1'b1;
            state  <= STROBING;
          end
        end

        STROBING: begin
          strobe <= 1'b0;
          state  <= DECIDING;
        end

        DECIDING: begin
          code <= (code & ~(trial & {6{decision}})) | (trial >> 1);
          trial <= trial >> 1;
          if (trial[0]) begin
            done  <= 1'b1;
            state <= FINISHED;
          end else begin
            state <= TRIAL;
          end
        end

        FINISHED: ;

        default: state <= FINISHED;
      endcase
    end
  end

endmodule
