// Shunt-feedback TIA: transimpedance with its closed-loop pole.
`include "constants.vams"
`include "disciplines.vams"

module tia(in, out);
  inout in, out;
  electrical in, out;

  parameter real zt = 200 from (0:inf);          // ohm
  parameter real pole = 5e9 from (0:inf);        // Hz
  parameter real idetector = 1e-3;               // A, detector current at the operating point
  parameter real vout = 0.7;                     // V, output at the operating point
  parameter real rsense = 1.0 from (0:inf);      // ohm, holds the input near 0 V
  parameter real rout = 1.0 from (0:inf);        // ohm

  real idet, tau;

  analog begin
    // detector current drawn from the input
    I(in) <+ V(in) / rsense;
    idet = -V(in) / rsense;

    // tau dv/dt + v = vout + zt (idet - idetector)
    tau = 1.0 / (`M_TWO_PI * pole);
    I(out) <+ (V(out) - vout - zt * (idet - idetector)) / rout;
    I(out) <+ ddt(tau * V(out)) / rout;
  end
endmodule
