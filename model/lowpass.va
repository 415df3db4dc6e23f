// Reference low-pass: series R, shunted by the acquisition switch while acquire is high, C to its return.
`include "disciplines.vams"

module lowpass(in, out, return, acquire);
  inout in, out, return;
  input acquire;
  electrical in, out, return, acquire;

  parameter real r = 2e3 from (0:inf);      // ohm
  parameter real c = 8e-12 from (0:inf);    // F
  parameter real rsw = 100 from (0:inf);    // ohm, switch on, beside r
  parameter real vdd = 1.2 from (0:inf);    // V, acquire high

  real on;

  analog begin
    // i = V(in, out) (1 / r + on / rsw), on = V(acquire) / vdd within 0 and 1
    on = min(max(V(acquire) / vdd, 0.0), 1.0);
    I(in, out) <+ V(in, out) * (1.0 / r + on / rsw);
    I(out, return) <+ ddt(c * V(out, return));
  end
endmodule
