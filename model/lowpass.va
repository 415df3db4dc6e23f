// Reference low-pass: series R, shunt C.
`include "disciplines.vams"

module lowpass(in, out);
  inout in, out;
  electrical in, out;

  parameter real r = 2e3 from (0:inf);      // ohm
  parameter real c = 8e-12 from (0:inf);    // F

  analog begin
    I(in, out) <+ V(in, out) / r;
    I(out) <+ ddt(c * V(out));
  end
endmodule
