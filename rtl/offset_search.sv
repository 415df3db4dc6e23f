// Successive-approximation search of the trim code at start-up.
`timescale 1ps / 1ps

module offset_search #(
  parameter int WAIT_CYCLES = 256  // settling wait after reset or wake-up, in clock cycles
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,        // power-down, asynchronous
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
  logic       parked;

  // POWER-DOWN SYNCHRONISER
  // pd sets the first flop at once, so a pulse shorter than a cycle is never
  // missed, and every decision the search takes was made before pd rose. The
  // search sees pd_sync one cycle before its clock stops, so it parks with
  // strobe low. The clock gate takes clock_enable, launched on the free clock.
  logic pd_meta, pd_sync, clock_enable;
  logic search_clk;
  logic strobe_request;
  logic strobe_blocked;

  always_ff @(posedge clk or posedge pd)
    if (pd) pd_meta <= 1'b1;
    else    pd_meta <= 1'b0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_sync      <= 1'b0;
      clock_enable <= 1'b1;
    end else begin
      pd_sync      <= pd_meta;
      clock_enable <= !pd_sync;
    end
  end

  sg13g2_lgcp_1 clock_gate (
    .GCLK (search_clk),
    .CLK  (clk),
    .GATE (clock_enable)
  );

  // STROBE
  // A pd pulse between two clock edges is seen by the search only one edge
  // later, so a strobe it starts on that edge is blocked from the moment pd
  // rises until the search wakes.
  // Reset clears it on a clock edge, since pd is its only asynchronous load.
  always_ff @(posedge search_clk or posedge pd)
    if (pd)                                 strobe_blocked <= 1'b1;
    else if (!rst_n || (parked && !pd_sync)) strobe_blocked <= 1'b0;

  assign strobe = strobe_request & !strobe_blocked;

  // SEARCH
  // The decision is read one full cycle after the strobe falls. The comparator
  // resolves within a few ns of the strobe rising, so the edge that starts the
  // strobe must never be the one that samples it.
  always_ff @(posedge search_clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= SETTLING;
      count          <= '0;
      trial          <= 6'b100000;
      code           <= 6'b100000;
      strobe_request <= 1'b0;
      done           <= 1'b0;
      parked         <= 1'b0;
    end else if (pd_sync) begin
      strobe_request <= 1'b0;
      parked <= 1'b1;
    end else if (parked) begin
      // The analog blocks have just woken, so an unfinished search starts
      // again with the full wait. A finished one keeps its code.
      parked <= 1'b0;
      if (!done) begin
        state <= SETTLING;
        count <= '0;
        trial <= 6'b100000;
        code  <= 6'b100000;
      end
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
            count          <= '0;
            strobe_request <= 1'b1;
            state          <= STROBING;
          end
        end

        STROBING: begin
          strobe_request <= 1'b0;
          state          <= DECIDING;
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
