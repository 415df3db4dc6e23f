// Reference low-pass: series R, C to its return.
`include "disciplines.vams"

module lowpass(in, out, return);
  inout in, out, return;
  electrical in, out, return;

  parameter real r = 2e3 from (0:inf);      // ohm
  parameter real c = 8e-12 from (0:inf);    // F

  analog begin
    I(in, out) <+ V(in, out) / r;
    I(out, return) <+ ddt(c * V(out, return));
  end
endmodule
