// Shunt-feedback TIA: transimpedance with its closed-loop pole and its compression.
`include "constants.vams"
`include "disciplines.vams"

module tia(in, out);
  inout in, out;
  electrical in, out;

  parameter real zt = 200 from (0:inf);          // ohm
  parameter real pole = 5e9 from (0:inf);        // Hz
  parameter real idetector = 1e-3;               // A, detector current at the operating point
  parameter real icompress = 1e3 from (0:inf);   // A, extra current at which the slope would reach zero
  parameter real vout = 0.7;                     // V, output at the operating point
  parameter real rsense = 1.0 from (0:inf);      // ohm, holds the input near 0 V
  parameter real rout = 1.0 from (0:inf);        // ohm

  real idet, extra, tau;

  analog begin
    // detector current drawn from the input
    I(in) <+ V(in) / rsense;
    idet = -V(in) / rsense;

    // The TIA device gives up current as the detector takes more, so the
    // slope falls as zt (1 - extra / icompress).
    // tau dv/dt + v = vout + zt (extra - extra^2 / (2 icompress))
    extra = idet - idetector;
    tau = 1.0 / (`M_TWO_PI * pole);
    I(out) <+ (V(out) - vout - zt * (extra - extra * extra / (2.0 * icompress))) / rout;
    I(out) <+ ddt(tau * V(out)) / rout;
  end
endmodule
