// Squaring detector: mean collector current of the pair against the carrier amplitude at the bases.
`include "constants.vams"
`include "disciplines.vams"

module detector(amplitude, col);
  input amplitude;
  inout col;
  electrical amplitude, col;

  parameter real ic0 = 0.5e-3 from (0:inf);       // A, each device with no carrier
  parameter real eta = 0.75 from (0:inf);         // share of the base swing on the junction
  parameter real r = 0.0 from [0:inf);            // ohm, series resistance of the pair at baseband

  real bessel, k, ratio;
  integer step;

  // I0(x) by its series, sum of (x/2)^2k / (k!)^2
  analog function real bessel_i0;
    input x;
    real x, term;
    integer k;
    begin
      term = 1.0;
      bessel_i0 = 1.0;
      for (k = 1; k <= 12; k = k + 1) begin
        term = term * (x / (2.0 * k)) * (x / (2.0 * k));
        bessel_i0 = bessel_i0 + term;
      end
    end
  endfunction

  analog begin
    // i = 2 ic0 I0(eta A / Vt) exp(-(i - 2 ic0) r / Vt)
    // The mean current's rise across r lowers the junctions' bias. Newton's
    // method on ln y - ln I0 + k (y - 1) for y = i / 2 ic0 rises to the root
    // after its first step, and eight steps leave no visible error.
    bessel = bessel_i0(eta * V(amplitude) / $vt);
    k = 2.0 * ic0 * r / $vt;
    ratio = bessel;
    for (step = 0; step < 8; step = step + 1)
      ratio = ratio - (ln(ratio / bessel) + k * (ratio - 1.0)) / (1.0 / ratio + k);
    I(col) <+ 2.0 * ic0 * ratio;
  end
endmodule
