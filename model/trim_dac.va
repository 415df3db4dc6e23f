// Trim DAC: adds (k - 32 + done/2) LSB to the differential output.
`include "disciplines.vams"

module trim_dac(code5, code4, code3, code2, code1, code0, done, trim);
  input code5, code4, code3, code2, code1, code0, done;
  output trim;
  electrical code5, code4, code3, code2, code1, code0, done, trim;

  parameter real lsb = 1.5e-3 from (0:inf);     // V
  parameter real zero = 0.0;                    // V, output at code 32 with done low
  parameter real vdd = 1.2 from (0:inf);        // V

  real k, half;

  analog begin
    // Each bit is read as a share of the supply, which is exact at the rails.
    k = (32 * V(code5) + 16 * V(code4) + 8 * V(code3) + 4 * V(code2) + 2 * V(code1) + V(code0)) / vdd;
    half = V(done) / vdd / 2.0;
    V(trim) <+ zero + (k - 32 + half) * lsb;
  end
endmodule
