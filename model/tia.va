// Shunt-feedback TIA: output less its tap, with its closed-loop pole, compression and port resistances.
`include "constants.vams"
`include "disciplines.vams"

module tia(in, out, tap);
  inout in, out, tap;
  electrical in, out, tap;
  electrical unloaded;

  parameter real zt = 200 from (0:inf);          // ohm, output less tap, unloaded
  parameter real pole = 5e9 from (0:inf);        // Hz
  parameter real idetector = 1e-3;               // A, detector current at the operating point
  parameter real icompress = 1e3 from (0:inf);   // A, extra current at which the slope would reach zero
  parameter real vout = 0.7;                     // V, output at the operating point
  parameter real vtap = 0.6;                     // V, tap at the operating point
  parameter real rout = 1.0 from (0:inf);        // ohm, output resistance
  parameter real rtap = 1.0 from (0:inf);        // ohm, tap's resistance in the loop from the output
  parameter real rsense = 1.0 from (0:inf);      // ohm, holds the input near 0 V

  real idet, extra, tau;

  analog begin
    // detector current drawn from the input
    I(in) <+ V(in) / rsense;
    idet = -V(in) / rsense;

    // The TIA device gives up current as the detector takes more, so the
    // slope falls as zt (1 - extra / icompress).
    // tau dv/dt + v = vout + zt (extra - extra^2 / (2 icompress)), with no load
    extra = idet - idetector;
    tau = 1.0 / (`M_TWO_PI * pole);
    I(unloaded) <+ V(unloaded) - vout - zt * (extra - extra * extra / (2.0 * icompress));
    I(unloaded) <+ ddt(tau * V(unloaded));

    // A current that leaves the output and returns at the tap, as the
    // low-pass's does, sees rout + rtap, nearly the upper part of RF, since
    // the collector node passes no current but the detector's to the lower
    // part. rtap is therefore not the tap's resistance to ground.
    I(out, unloaded) <+ V(out, unloaded) / rout;
    I(tap) <+ (V(tap) - vtap) / rtap;
  end
endmodule
