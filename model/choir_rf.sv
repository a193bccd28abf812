// Choir signal path, real-number model
`timescale 1ns / 1ps

module choir_rf;
  localparam real PI = 3.14159265358979;
  localparam real AMPLITUDE = 0.3;  // full-scale peak differential at each DAC
  localparam real LOAD = 100.0;

  // Parameters from the fit
  real flo, fbb;
  real biquad_gain_db, biquad_f0, biquad_q;
  real conductance [0:1][0:2][0:2];
  integer pin [0:1][0:2][0:2];
  real response_re [0:1][0:2][0:2];
  real response_im [0:1][0:2][0:2];

  // Tones: carrier at flo + fbb, HRR3 at 3 flo - fbb, HRR5 at 5 flo + fbb
  integer harmonic [0:2];
  integer sideband [0:2];
  real tone_re [0:2];
  real tone_im [0:2];

  // Complex helpers, a value as a pair of reals
  function automatic real magnitude(input real re, input real im);
    magnitude = $sqrt(re * re + im * im);
  endfunction

  // Baseband biquad, second-order low-pass
  task automatic biquad(input real f, output real re, output real im);
    real x, gain, denominator_re, denominator_im, scale;
    begin
      x = f / biquad_f0;
      gain = 10.0 ** (biquad_gain_db / 20.0);
      denominator_re = 1.0 - x * x;
      denominator_im = x / biquad_q;
      scale = gain / (denominator_re * denominator_re + denominator_im * denominator_im);
      re = scale * denominator_re;
      im = -scale * denominator_im;
    end
  endtask

  // Harmonic n of a group's staircase: each path a square wave of +-1 on its LO pin, weighted by
  // its share of the group's conductance
  task automatic staircase(input integer channel, input integer group, input integer n,
                           output real re, output real im);
    real total, coefficient, phase;
    integer path;
    begin
      total = 0.0;
      for (path = 0; path < 3; path = path + 1) total = total + conductance[channel][group][path];
      coefficient = 4.0 / (n * PI) * (((n - 1) / 2) % 2 == 0 ? 1.0 : -1.0);
      re = 0.0;
      im = 0.0;
      for (path = 0; path < 3; path = path + 1) begin
        phase = n * 2.0 * PI * (pin[channel][group][path] / 8.0 + 0.25);
        re = re + coefficient * conductance[channel][group][path] / total * $cos(phase);
        im = im - coefficient * conductance[channel][group][path] / total * $sin(phase);
      end
    end
  endtask

  // Output phasor of one tone: each channel's baseband times each group's staircase harmonic,
  // through that group's gate-to-output response. The lower sideband takes the baseband's conjugate.
  task automatic tone(input integer index);
    real base_re, base_im, q_re, q_im, stair_re, stair_im, mixed_re, mixed_im, out_re, out_im;
    integer channel, group;
    begin
      biquad(fbb, base_re, base_im);
      tone_re[index] = 0.0;
      tone_im[index] = 0.0;
      for (channel = 0; channel < 2; channel = channel + 1) begin
        // I = cos, Q = -sin = cos shifted by +90 degrees
        q_re = channel == 0 ? base_re : -base_im;
        q_im = channel == 0 ? base_im : base_re;
        if (sideband[index] < 0) q_im = -q_im;
        for (group = 0; group < 3; group = group + 1) begin
          staircase(channel, group, harmonic[index], stair_re, stair_im);
          mixed_re = 0.5 * AMPLITUDE * (q_re * stair_re - q_im * stair_im);
          mixed_im = 0.5 * AMPLITUDE * (q_re * stair_im + q_im * stair_re);
          out_re = mixed_re * response_re[channel][group][index] - mixed_im * response_im[channel][group][index];
          out_im = mixed_re * response_im[channel][group][index] + mixed_im * response_re[channel][group][index];
          tone_re[index] = tone_re[index] + out_re;
          tone_im[index] = tone_im[index] + out_im;
        end
      end
    end
  endtask

  real carrier, third, fifth;
  integer index;

  initial begin
    `include "choir_rf_params.svh"
    harmonic[0] = 1; sideband[0] = 1;
    harmonic[1] = 3; sideband[1] = -1;
    harmonic[2] = 5; sideband[2] = 1;
    for (index = 0; index < 3; index = index + 1) tone(index);

    carrier = magnitude(tone_re[0], tone_im[0]);
    third = magnitude(tone_re[1], tone_im[1]);
    fifth = magnitude(tone_re[2], tone_im[2]);
    $display("Figures from the model (model/choir_rf.sv), fitted to this corner's and seed's block runs");
    $display("model_fund_dbm = %.4f", 10.0 * $log10(carrier * carrier / (2.0 * LOAD) / 1e-3));
    $display("hrr3_db = %.4f", 20.0 * $log10(carrier / third));
    $display("hrr5_db = %.4f", 20.0 * $log10(carrier / fifth));
    $finish;
  end
endmodule
