// Differential pair: gain from the TIA output against the reference, with its compression, slow share and output pole.
`include "constants.vams"
`include "disciplines.vams"

module converter(sig, ref, trim, outp, outn);
  input sig, ref, trim;
  inout outp, outn;
  electrical sig, ref, trim, outp, outn;
  electrical slow;

  parameter real gain = 2.7 from (0:inf);       // differential out over single-ended in, within a ns of a step
  parameter real pole = 7e9 from (0:inf);       // Hz
  parameter real vcm = 0.8;                     // V, output common mode
  parameter real vsat = 1e3 from (0:inf);       // V, input scale of the pair's compression
  parameter real even = 0.0;                    // 1/V, second-order term of the single-ended drive
  parameter real share = 0.0 from (-1:inf);     // share of the gain that follows a step slowly
  parameter real tslow = 1e-9 from (0:inf);     // s, time constant of that share
  parameter real rout = 1.0 from (0:inf);       // ohm

  real v, fast, vdiff, tau;

  analog begin
    v = V(sig, ref);
    fast = gain * (vsat * tanh(v / vsat) + even * v * v);

    // tslow dx/dt + x = share fast
    I(slow) <+ V(slow) - share * fast;
    I(slow) <+ ddt(tslow * V(slow));

    // the trim DAC adds its offset at the loads, behind the gain
    vdiff = fast + V(slow) + V(trim);

    // tau dv/dt + v = vcm +- vdiff/2
    tau = 1.0 / (`M_TWO_PI * pole);
    I(outp) <+ (V(outp) - vcm - vdiff / 2.0) / rout;
    I(outp) <+ ddt(tau * V(outp)) / rout;
    I(outn) <+ (V(outn) - vcm + vdiff / 2.0) / rout;
    I(outn) <+ ddt(tau * V(outn)) / rout;
  end
endmodule
