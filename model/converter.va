// Differential pair: gain from the TIA output against the reference, with its output pole and compression.
`include "constants.vams"
`include "disciplines.vams"

module converter(sig, ref, trim, outp, outn);
  input sig, ref, trim;
  inout outp, outn;
  electrical sig, ref, trim, outp, outn;

  parameter real gain = 2.7 from (0:inf);       // differential out over single-ended in
  parameter real pole = 7e9 from (0:inf);       // Hz
  parameter real vcm = 0.8;                     // V, output common mode
  parameter real vsat = 1e3 from (0:inf);       // V, input scale of the pair's compression
  parameter real rout = 1.0 from (0:inf);       // ohm

  real vdiff, tau;

  analog begin
    // the trim DAC adds its offset at the loads, behind the gain
    vdiff = gain * vsat * tanh(V(sig, ref) / vsat) + V(trim);

    // tau dv/dt + v = vcm +- vdiff/2
    tau = 1.0 / (`M_TWO_PI * pole);
    I(outp) <+ (V(outp) - vcm - vdiff / 2.0) / rout;
    I(outp) <+ ddt(tau * V(outp)) / rout;
    I(outn) <+ (V(outn) - vcm + vdiff / 2.0) / rout;
    I(outn) <+ ddt(tau * V(outn)) / rout;
  end
endmodule
