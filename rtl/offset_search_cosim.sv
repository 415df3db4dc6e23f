// Offset search with one input and one output vector for ngspice d_cosim.
`timescale 1ps / 1ps

module offset_search_cosim #(
  parameter int WAIT_CYCLES = 256
) (
  input  wire [3:0] digital_in,   // {pd, rst_n, decision, clk}
  output wire [7:0] digital_out   // {done, strobe, code[5:0]}
);

  offset_search #(.WAIT_CYCLES(WAIT_CYCLES)) search (
    .clk      (digital_in[0]),
    .rst_n    (digital_in[2]),
    .pd       (digital_in[3]),
    .decision (digital_in[1]),
    .code     (digital_out[5:0]),
    .strobe   (digital_out[6]),
    .done     (digital_out[7])
  );

endmodule
