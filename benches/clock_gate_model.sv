// Functional model of the kit's integrated clock gate, for Icarus and Verilator.
`timescale 1ps / 1ps

// The kit's own Verilog of this cell does not compile in Icarus (edge paths with
// ifnone) and takes its latch input from timing-check delayed signals, so the
// benches simulate the search with this model in its place. Synthesis maps the
// instance to the Liberty cell of the same name.
module sg13g2_lgcp_1 (
  output logic GCLK,
  input  logic CLK,
  input  logic GATE
);

  logic enable;

  always_latch
    if (!CLK) enable = GATE;

  assign GCLK = CLK & enable;

endmodule
