// Squaring detector: mean collector current of the pair against the carrier amplitude at the bases.
`include "constants.vams"
`include "disciplines.vams"

module detector(amplitude, col);
  input amplitude;
  inout col;
  electrical amplitude, col;

  parameter real ic0 = 0.5e-3 from (0:inf);   // A, each device with no carrier
  parameter real eta = 0.75 from (0:1];       // share of the base swing on the junction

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
    I(col) <+ 2.0 * ic0 * bessel_i0(eta * V(amplitude) / $vt);
  end
endmodule
