// Plant model of the analog blocks around dq_ctrl
#pragma once

#include <algorithm>
#include <cmath>
#include <random>

struct Plant {
  // Reference and environment
  double f_ref = 245e6;
  double temp = 27.0;

  // Oscillator, band 0 the fastest. Frequency is held flat outside the
  // varactor's control range, as the behavioural model does.
  double f_top = 8.45e9;
  double ratio = 1.0103;
  double tc = 4.5e-6;
  double gain[16];
  double vsearch = 0.6;
  double tune_low = 0.3;
  double tune_high = 0.9;

  // Pump and filter
  double icp = 200e-6;
  double r = 11e3;
  double c1 = 24e-12;
  double c2 = 0.6e-12;
  double hold_tau = 0.25e-6;
  double rail_low = 0.05;
  double rail_high = 1.15;

  // vmon
  double vmon_low = 0.35;
  double vmon_high = 0.85;
  double narrow_shift = 0.045;

  // Quadrature path, in degrees of quadrature error. xor_offset sits between
  // the input swap and the comparator's swap and comp_offset behind both.
  // The quarter-rate path has its own skew, bank and XOR-side offset.
  double skew0 = 0.0;
  double trim_step = 0.3;
  double comp_offset = 0.0;
  double xor_offset = 0.0;
  double quarter_skew0 = 0.0;
  double quarter_trim_step = 0.32;
  double quarter_xor_offset = 0.0;
  double ofs_lsb = 0.27;
  double xofs_lsb = 0.27;
  double noise = 0.03;
  double rc_tau = 5e-9;

  // Phase error at the moment hold falls, in reference periods
  double theta_close = 0.25;

  // State
  double vc1 = 0.0;
  double vc2 = 0.0;
  double phase_fb = 0.0;
  double x1 = 0.0;
  double x2 = 0.0;
  std::mt19937 rng{12345};
  std::normal_distribution<double> gauss{0.0, 1.0};

  // The varactor covers about 1.97 band steps over 0.3 to 0.9 V at typical.
  Plant() {
    for (int b = 0; b < 16; b++)
      gain[b] = 1.97 * step_hz(b) / 0.6 * (1.0 + 0.12 * std::sin(1.3 * b + 0.4));
  }

  double centre(int band) const {
    return f_top * std::pow(ratio, -band) * (1.0 + tc * (temp - 27.0));
  }

  double step_hz(int band) const { return f_top * std::pow(ratio, -band) * (1.0 - 1.0 / ratio); }

  double f_vco(int band, double vctrl) const {
    double v = std::clamp(vctrl, tune_low, tune_high);
    return centre(band) + gain[band] * (v - vsearch);
  }

  // vctrl at which a band reaches 32 times the reference, unclamped
  double vctrl_for(int band, double fref) const {
    return vsearch + (32.0 * fref - centre(band)) / gain[band];
  }

  // Reference at which a band sits at a given vctrl
  double fref_for(int band, double vctrl) const { return f_vco(band, vctrl) / 32.0; }

  // Skew against the signed trim code, slightly bowed but monotonic
  double skew(int code, bool quarter = false) const {
    double step = quarter ? quarter_trim_step : trim_step;
    return (quarter ? quarter_skew0 : skew0) + step * code * (1.0 + 0.05 * code / 31.0);
  }

  // Offsets left after the trims
  double xor_residual(int xofs, bool quarter = false) const {
    return (quarter ? quarter_xor_offset : xor_offset) - xofs_lsb * (xofs - 16);
  }
  double comp_residual(int ofs) const { return comp_offset - ofs_lsb * (ofs - 16); }

  // Fractional trim code at which the skew reaches a target
  double code_at(double target, bool quarter = false) const {
    for (int code = -80; code < 80; code++)
      if (skew(code + 1, quarter) > target && skew(code, quarter) <= target)
        return code + (target - skew(code, quarter)) / (skew(code + 1, quarter) - skew(code, quarter));
    return NAN;
  }

  double null_code(bool quarter = false) const { return code_at(0.0, quarter); }

  // Trim code where the decision flips in one state of the two swaps
  double threshold(bool chop, bool swap, int ofs = 16, int xofs = 16, bool quarter = false) const {
    double inner = xor_residual(xofs, quarter) + (chop ? -1.0 : 1.0) * comp_residual(ofs);
    return code_at(swap ? inner : -inner, quarter);
  }

  static int signed_trim(int trim) { return (trim & 32) ? (trim & 31) : -(trim & 31); }

  double accept_low() const { return vmon_low + narrow_shift; }
  double accept_high() const { return vmon_high - narrow_shift; }
  bool low(bool narrow) const { return vc2 < vmon_low + (narrow ? narrow_shift : 0.0); }
  bool high(bool narrow) const { return vc2 > vmon_high - (narrow ? narrow_shift : 0.0); }

  // Comparator decision from the averaged detector output
  bool dec(bool chop, bool shorted, int ofs) {
    double in = shorted ? 0.0 : (chop ? -x2 : x2);
    return in + comp_residual(ofs) + noise * gauss(rng) > 0.0;
  }

  // XOR output through the input swap, with its own offset and the DAC's.
  // Each bank acts only at its own rate.
  void average(int trim, int qtrim, bool quarter, bool swap, int xofs, double dt) {
    double s = skew(signed_trim(quarter ? qtrim : trim), quarter);
    double x = (swap ? -s : s) + xor_residual(xofs, quarter);
    x1 += (x - x1) * dt / rc_tau;
    x2 += (x1 - x2) * dt / rc_tau;
  }

  // One step of the pump, filter and hold switch with a given pump current
  void filter(bool pd, bool hold, double current, double dt) {
    double target = pd ? 0.0 : vsearch;
    if (pd || hold) {
      vc1 += (target - vc1) * (1.0 - std::exp(-dt / hold_tau));
      vc2 = target;
      return;
    }
    double i_r = (vc2 - vc1) / r;
    vc2 += (current - i_r) * dt / c2;
    vc1 += i_r * dt / c1;
    vc2 = std::clamp(vc2, rail_low, rail_high);
  }
};
