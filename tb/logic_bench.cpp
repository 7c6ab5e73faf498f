// Self-checking bench of dq_ctrl closed around the plant model
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <functional>
#include <memory>
#include <string>

#include "Vdq_ctrl.h"
#include "plant.h"
#include "verilated.h"

namespace {

constexpr int SUBSTEPS = 64;
constexpr double LOCK_LIMIT = 25e-6;

enum State { POWER_DOWN, BIAS, SEARCH, CLOSE, ACCEPT, RETRY, TRIM, TRACKING, FROZEN, FAILED };

enum Register { CTRL, STATUS, BAND, TRIM_REG, COUNT_LO, COUNT_HI, LOLCOUNT, XOFS };

constexpr int MODE_TRACKING = 0;
constexpr int MODE_FROZEN = 1;
constexpr int MODE_POWER_DOWN = 2;
constexpr int CTRL_START = 4;
constexpr int CTRL_AUTO_RELOCK = 8;
constexpr int CTRL_TRIM_TRACK = 16;
constexpr int CTRL_RATE = 32;
constexpr int CTRL_PAGE = 64;
constexpr int RUNNING = CTRL_AUTO_RELOCK | CTRL_TRIM_TRACK;

int failures = 0;
int cases = 0;

// What the bench sees since its last mark
struct Record {
  unsigned states = 0;
  double lock_fall = -1;
  int close_band = -1;
  double rail_longest = 0;
  double vmin = 10;
  double vmax = -10;
  int trim_moves = 0;
  int qtrim_moves = 0;
  int rate_moves = 0;
  int lock_rises = 0;
  bool hold_rose = false;
  int trim_clocks[4] = {0, 0, 0, 0};
};

struct Sim {
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vdq_ctrl> dut;
  Plant plant;
  Record rec;

  double t = 0;
  double dt = 0;
  int sub = 0;
  long ref_edges = 0;
  double slip = 0;
  double theta = 0;
  bool ref_running = true;
  bool ref_resumed = false;
  bool hold_seen = true;
  bool lock_seen = false;
  bool watch_vctrl = false;
  double last_clk_rise = 0;
  int trim_seen = 0;
  int qtrim_seen = 0;
  int rate_seen = 0;
  bool lock_level = false;
  double rail_start = -1;
  std::deque<std::pair<int, int>> writes;

  Sim() : context(new VerilatedContext), dut(new Vdq_ctrl(context.get())) {
    dut->clk = 0;
    dut->rst_n = 0;
    dut->fb = 0;
    dut->dec = 0;
    dut->low = 0;
    dut->high = 0;
    dut->reg_addr = STATUS;
    dut->reg_we = 0;
    dut->reg_wdata = 0;
    dut->eval();
    dt = 1.0 / plant.f_ref / SUBSTEPS;
  }

  int state() {
    dut->reg_addr = STATUS;
    dut->eval();
    return dut->reg_rdata >> 4;
  }

  int read(int address) {
    dut->reg_addr = address;
    dut->eval();
    int value = dut->reg_rdata;
    dut->reg_addr = STATUS;
    dut->eval();
    return value;
  }

  void write(int address, int value) {
    writes.emplace_back(address, value);
    while (!writes.empty())
      step();
  }

  void set_reference(double f) {
    plant.f_ref = f;
    dt = 1.0 / f / SUBSTEPS;
  }

  void reference_edge() {
    ref_edges++;
    bool rising = !dut->clk;

    // Phase detector, wrapped to within one period
    bool hold = dut->hold || dut->pd;
    if (hold_seen && !hold)
      slip = plant.phase_fb - ref_edges - plant.theta_close;
    if (ref_resumed) {
      double lead = plant.phase_fb - ref_edges - slip;
      slip += std::floor(lead);
      ref_resumed = false;
    }
    hold_seen = hold;
    theta = plant.phase_fb - ref_edges - slip;
    while (theta >= 1.0) {
      slip += 1.0;
      theta -= 1.0;
    }
    while (theta <= -1.0) {
      slip -= 1.0;
      theta += 1.0;
    }

    if (rising) {
      if (!writes.empty()) {
        dut->reg_we = 1;
        dut->reg_addr = writes.front().first;
        dut->reg_wdata = writes.front().second;
        writes.pop_front();
      }
      dut->clk = 1;
      dut->eval();
      dut->reg_we = 0;
      dut->reg_addr = STATUS;
      dut->eval();
      last_clk_rise = t;

      // vmon decides on this edge, seen on the next
      bool on = !dut->pd;
      dut->low = on && plant.low(dut->narrow);
      dut->high = on && plant.high(dut->narrow);
      dut->eval();
      observe();
    } else {
      dut->clk = 0;
      dut->eval();
      dut->dec = dut->qed_en && plant.dec(dut->chop, dut->__SYM__short, dut->ofs);
      dut->eval();
    }
  }

  void observe() {
    int s = dut->reg_rdata >> 4;
    rec.states |= 1u << s;
    if (s == TRIM)
      rec.trim_clocks[dut->chop + 2 * dut->swap]++;
    if (s == CLOSE && rec.close_band < 0)
      rec.close_band = dut->band;
    if (dut->trim != trim_seen) {
      rec.trim_moves++;
      trim_seen = dut->trim;
    }
    if (dut->qtrim != qtrim_seen) {
      rec.qtrim_moves++;
      qtrim_seen = dut->qtrim;
    }
    if (dut->rate != rate_seen) {
      rec.rate_moves++;
      rate_seen = dut->rate;
    }
    if (dut->lock && !lock_level)
      rec.lock_rises++;
    lock_level = dut->lock;
    if (dut->hold)
      rec.hold_rose = true;
    if (watch_vctrl) {
      rec.vmin = std::min(rec.vmin, plant.vc2);
      rec.vmax = std::max(rec.vmax, plant.vc2);
    }

    // Time vctrl spends outside vmon's window with the loop closed
    bool out = !dut->hold && !dut->pd && (plant.vc2 < plant.vmon_low || plant.vc2 > plant.vmon_high);
    if (out && rail_start < 0)
      rail_start = t;
    if (!out && rail_start >= 0) {
      rec.rail_longest = std::max(rec.rail_longest, t - rail_start);
      rail_start = -1;
    }
  }

  void step() {
    if (sub == 0 && ref_running)
      reference_edge();

    // Pump current, a pulse of |theta| of a period after each reference
    // edge, or down all the time while the reference is missing
    double current = 0;
    if (!ref_running) {
      current = -plant.icp;
    } else {
      double width = std::fabs(theta) * SUBSTEPS - sub;
      double share = std::clamp(width, 0.0, 1.0);
      current = (theta > 0 ? -plant.icp : plant.icp) * share;
    }
    plant.filter(dut->pd, dut->hold, current, dt);
    plant.average(dut->trim, dut->qtrim, dut->rate, dut->swap, dut->xofs, dt);

    // Oscillator and feedback edges
    if (!dut->pd) {
      plant.phase_fb += plant.f_vco(dut->band, plant.vc2) / 32.0 * dt;
      bool fb = plant.phase_fb - std::floor(plant.phase_fb) < 0.5;
      if (fb != static_cast<bool>(dut->fb)) {
        dut->fb = fb;
        dut->eval();
      }
    }

    if (!dut->lock && lock_seen)
      rec.lock_fall = t;
    lock_seen = dut->lock;

    t += dt;
    sub = (sub + 1) % SUBSTEPS;
  }

  void run(double seconds) {
    double end = t + seconds;
    while (t < end)
      step();
  }

  // Time taken until the condition holds, or -1
  double run_until(const std::function<bool()> &done, double limit) {
    double begin = t;
    while (t - begin < limit) {
      step();
      if (done())
        return t - begin;
    }
    return -1;
  }

  void reset(double seconds = 0.2e-6) {
    dut->rst_n = 0;
    dut->eval();
    run(seconds);
    dut->rst_n = 1;
    dut->eval();
  }

  void stop_reference() { ref_running = false; }

  void start_reference() {
    ref_running = true;
    ref_resumed = true;
  }

  void mark() {
    rec = Record();
    trim_seen = dut->trim;
    qtrim_seen = dut->qtrim;
    rate_seen = dut->rate;
    lock_level = dut->lock;
  }

  bool quarter() { return dut->rate; }

  // Code and error of the running rate's bank
  int code() { return Plant::signed_trim(quarter() ? dut->qtrim : dut->trim); }

  double quad_error() { return plant.skew(code(), quarter()); }

  double comp_residual() { return plant.comp_residual(dut->ofs); }

  // Both detector offsets as the XOR-side trim sees them, with chop low
  double detector_residual() {
    return plant.xor_residual(dut->xofs, quarter()) + plant.comp_residual(dut->ofs);
  }

  // Codes at which each state's decision flips, in the order of the search
  void print_thresholds(const char *when, int ofs, int xofs, bool at_quarter = false) {
    std::printf("  thresholds %s, codes:", when);
    for (int k = 0; k < 4; k++)
      std::printf(" %+.1f", plant.threshold(k & 1, k & 2, ofs, xofs, at_quarter));
    std::printf(" (null %+.1f)\n", plant.null_code(at_quarter));
  }

  bool tracking_locked() { return state() == TRACKING && dut->lock; }

  // Writes CTRL with start and waits for tracking again
  double restart(int ctrl) {
    double begin = t;
    write(CTRL, ctrl);
    if (run_until([&] { return state() != TRACKING; }, 1e-6) < 0)
      return -1;
    double took = run_until([&] { return tracking_locked(); }, 30e-6);
    return took < 0 ? -1 : t - begin;
  }
};

struct Case {
  std::string name;
  int failed = 0;

  explicit Case(std::string n) : name(std::move(n)) { std::printf("case %s\n", name.c_str()); }

  void check(bool ok, const char *what, double value = NAN) {
    if (!ok) {
      failed++;
      failures++;
    }
    std::printf("  %-4s %s", ok ? "ok" : "FAIL", what);
    if (!std::isnan(value))
      std::printf(" (%.4g)", value);
    std::printf("\n");
  }

  void done() {
    cases++;
    std::printf("  end of %s: %d failed\n", name.c_str(), failed);
  }
};

// Reset, then time to tracking with lock and the trim done
double start(Sim &sim, Case &c) {
  sim.reset();
  sim.mark();
  double took = sim.run_until([&] { return sim.tracking_locked(); }, 40e-6);
  c.check(took > 0 && took <= LOCK_LIMIT, "start to lock with trim done within 25 us, us", took * 1e6);
  return took;
}

// Band nearest to the target at vsearch
int nearest_band(const Plant &p) {
  int best = 0;
  for (int b = 1; b < 16; b++)
    if (std::fabs(p.vctrl_for(b, p.f_ref) - p.vsearch) < std::fabs(p.vctrl_for(best, p.f_ref) - p.vsearch))
      best = b;
  return best;
}

// Right after the searches, before the tracker's first step
void check_trimmed(Sim &sim, Case &c, double limit) {
  c.check(std::fabs(sim.code() - sim.plant.null_code(sim.quarter())) <= 1.0,
          "trim search within one step of the null, code", sim.code());
  c.check(std::fabs(sim.quad_error()) <= limit, "quadrature error after trim, degrees", sim.quad_error());
  c.check(std::fabs(sim.comp_residual()) < sim.plant.ofs_lsb, "comparator offset after its trim, degrees",
          sim.comp_residual());
  c.check(std::fabs(sim.detector_residual()) < sim.plant.xofs_lsb + std::fabs(sim.quad_error()),
          "detector offset after the XOR-side trim, degrees", sim.detector_residual());
  sim.print_thresholds("after the trims", sim.dut->ofs, sim.dut->xofs, sim.quarter());
}

void normal_start(double fref, double skew, double comp_offset, double xor_offset) {
  Case c("start_" + std::to_string(static_cast<int>(fref / 1e6)) + "mhz");
  Sim sim;
  sim.set_reference(fref);
  sim.plant.skew0 = skew;
  sim.plant.comp_offset = comp_offset;
  sim.plant.xor_offset = xor_offset;
  start(sim, c);
  int target = nearest_band(sim.plant);
  c.check(sim.dut->band == target, "band is the nearest at vsearch", sim.dut->band);
  c.check(!(sim.rec.states & (1u << RETRY)), "no retry");
  check_trimmed(sim, c, 0.5);

  // 24 decisions in the four states in turn, then five XOR-side ones with
  // chop low and swap alternating, plus the clk on either side
  const int *clocks = sim.rec.trim_clocks;
  std::printf("  clk in the trim by state: %d %d %d %d\n", clocks[0], clocks[1], clocks[2], clocks[3]);
  c.check(clocks[1] == 72 && clocks[3] == 72, "chop alone and both swaps, 6 decisions each");
  c.check(clocks[2] == 6 * 12 + 2 * 12, "input swap alone, 6 search and 2 XOR-side decisions");
  c.check(clocks[0] >= 6 * 12 + 3 * 12 && clocks[0] <= 6 * 12 + 3 * 12 + 3,
          "both swaps low, 6 search and 3 XOR-side decisions", clocks[0]);
  c.check(!sim.dut->err, "err low");
  int count = sim.read(COUNT_LO) | sim.read(COUNT_HI) << 8;
  c.check(std::abs(count - 512) <= 6, "COUNT holds the last search window", count);

  sim.mark();
  sim.watch_vctrl = true;
  sim.run(10e-6);
  c.check(sim.dut->lock && sim.rec.lock_fall < 0, "lock held over 10 us of tracking");
  std::printf("  tracker moved the code %d times in 10 us\n", sim.rec.trim_moves);
  c.check(std::fabs(sim.quad_error()) <= 1.0, "quadrature error after 10 us of tracking, degrees",
          sim.quad_error());
  c.check((sim.read(STATUS) & 2) == 0 && sim.read(LOLCOUNT) == 0, "no loss of lock recorded");
  c.check(sim.rec.vmin > sim.plant.accept_low() && sim.rec.vmax < sim.plant.accept_high(),
          "vctrl inside the acceptance window, V", sim.plant.vc2);
  c.done();
}

// A band whose weak varactor stops 0.07 step short of the target
void band_short(bool low_side) {
  Case c(low_side ? "band_short_low" : "band_short_high");
  Sim sim;
  Plant &p = sim.plant;
  int band = 7;
  p.gain[band] = 0.38 * p.step_hz(band) / 0.3;
  double position = low_side ? 0.45 : -0.45;
  sim.set_reference(p.centre(band) * std::pow(p.ratio, -position) / 32.0);
  double reach = low_side ? p.f_vco(band, 0.0) : p.f_vco(band, 1.2);
  double shortfall = (32.0 * p.f_ref - reach) / p.step_hz(band);
  std::printf("  target %.4f MHz, band %d falls %.3f step short\n", p.f_ref / 1e6, band, std::fabs(shortfall));

  start(sim, c);
  c.check(sim.rec.close_band == band, "the search closed on the short band", sim.rec.close_band);
  c.check(sim.rec.states & (1u << RETRY), "retry taken");
  int expected = low_side ? band + 1 : band - 1;
  c.check(sim.dut->band == expected, "band moved one code towards the centre", sim.dut->band);
  c.check(!sim.dut->err, "err low");
  c.check(p.vc2 > p.accept_low() && p.vc2 < p.accept_high(), "vctrl inside the acceptance window at lock, V", p.vc2);
  c.done();
}

// A band 0.7 step off at one end of the temperature range, then drift to the other
void band_temperature(bool cold_start) {
  Case c(cold_start ? "band_temperature_cold" : "band_temperature_hot");
  Sim sim;
  Plant &p = sim.plant;
  p.temp = cold_start ? -40.0 : 125.0;
  int band = 7;
  double offset = cold_start ? -0.7 : 0.7;
  sim.set_reference(p.centre(band) * std::pow(p.ratio, offset) / 32.0);
  double v_off = p.vctrl_for(band, p.f_ref);
  std::printf("  band %d is 0.7 step off, vctrl would lock at %.3f V\n", band, v_off);
  c.check(v_off > p.vmon_low && v_off < p.vmon_high, "the far band sits inside vmon's window", v_off);

  start(sim, c);
  sim.write(BAND, 0x80 | band);
  sim.mark();
  double took = sim.restart(CTRL_START | CTRL_AUTO_RELOCK | CTRL_TRIM_TRACK);
  c.check(took > 0, "locked again after the start with the band forced", took * 1e6);
  c.check(sim.rec.close_band == band, "closed first on the far band", sim.rec.close_band);
  c.check(sim.rec.states & (1u << RETRY), "acceptance window sent it through the retry");
  int expected = cold_start ? band + 1 : band - 1;
  c.check(sim.dut->band == expected, "band moved towards the centre", sim.dut->band);
  double v_lock = p.vc2;

  sim.mark();
  sim.watch_vctrl = true;
  int settled_band = sim.dut->band;
  double t_end = 20e-6;
  double t0 = sim.t;
  double from = p.temp;
  double to = cold_start ? 125.0 : -40.0;
  while (sim.t - t0 < t_end) {
    sim.run(0.1e-6);
    p.temp = from + (to - from) * std::min(1.0, (sim.t - t0) / (0.8 * t_end));
  }
  std::printf("  vctrl %.3f V at lock, %.3f to %.3f V over the drift\n", v_lock, sim.rec.vmin, sim.rec.vmax);
  c.check(sim.dut->lock && sim.rec.lock_fall < 0, "lock held over the drift");
  c.check(sim.read(LOLCOUNT) == 0, "LOLCOUNT zero");
  c.check(sim.dut->band == settled_band, "band held");
  c.check(sim.rec.vmin > p.vmon_low + 0.01 && sim.rec.vmax < p.vmon_high - 0.01,
          "vctrl inside vmon's window with 10 mV to spare");
  c.done();
}

// Reference stopped for 1 us in tracking
void reference_stop() {
  Case c("reference_stop");
  Sim sim;
  sim.set_reference(245e6);
  start(sim, c);
  int band = sim.dut->band;
  sim.run(5e-6);

  sim.mark();
  sim.stop_reference();
  double stopped = sim.last_clk_rise + 2.0 / sim.plant.f_ref;
  sim.run(1e-6);
  double fb_period = 32.0 / sim.plant.f_vco(sim.dut->band, sim.plant.vc2);
  double drop = sim.rec.lock_fall - stopped;
  c.check(sim.rec.lock_fall > 0 && drop <= 16 * fb_period, "lock dropped within 16 fb cycles, fb cycles",
          drop / fb_period);
  c.check(!sim.dut->lock, "lock low while the reference is missing");

  sim.start_reference();
  sim.run(0.2e-6);
  c.check((sim.read(STATUS) & 2) != 0, "lol set once the reference returned");
  c.check(sim.read(LOLCOUNT) == 1, "LOLCOUNT counted one event", sim.read(LOLCOUNT));
  double took = sim.run_until([&] { return sim.tracking_locked(); }, 10e-6);
  c.check(took > 0 && took < 6e-6, "lock again after the reference returned, us", took * 1e6);
  c.check(sim.dut->band == band, "band kept");
  c.check(!(sim.rec.states & (1u << RETRY)), "no retry");
  std::printf("  vctrl outside vmon's window for %.2f us after the return\n", sim.rec.rail_longest * 1e6);
  c.done();
}

// Phase error near one reference period when hold falls
void phase_error(double theta) {
  Case c(theta > 0 ? "phase_error_plus" : "phase_error_minus");
  Sim sim;
  sim.set_reference(245e6);
  sim.plant.theta_close = theta;
  start(sim, c);
  std::printf("  vctrl outside vmon's window for %.2f us in the longest stretch\n", sim.rec.rail_longest * 1e6);
  c.check(sim.rec.rail_longest > 0.2e-6, "vctrl went to a rail, us", sim.rec.rail_longest * 1e6);
  c.check(!(sim.rec.states & (1u << RETRY)), "blanking kept the retry out");
  c.check(sim.dut->band == sim.rec.close_band, "band kept");
  c.check(!sim.dut->err, "err low");
  c.done();
}

// Detector offsets on both sides of the comparator's swap, then a skew drift in tracking
void offset_drift(const std::string &name, double xor_offset, double comp_offset, double skew, double drift) {
  Case c(name);
  Sim sim;
  Plant &p = sim.plant;
  sim.set_reference(247e6);
  p.xor_offset = xor_offset;
  p.comp_offset = comp_offset;
  p.skew0 = skew;
  std::printf("  XOR-side offset %+.1f, comparator offset %+.1f, skew %+.1f, drift %+.1f degrees\n", xor_offset,
              comp_offset, skew, drift);
  sim.print_thresholds("untrimmed", 16, 16);
  start(sim, c);
  check_trimmed(sim, c, 0.5);
  c.check(!sim.dut->err, "err low after the searches");

  sim.mark();
  double t0 = sim.t;
  while (sim.t - t0 < 30e-6) {
    sim.run(0.1e-6);
    p.skew0 = skew + drift * std::min(1.0, (sim.t - t0) / 20e-6);
  }
  std::printf("  tracker moved the code %d times, to %+d\n", sim.rec.trim_moves, sim.code());
  c.check(std::fabs(sim.quad_error()) <= 1.0, "quadrature error after the drift, degrees", sim.quad_error());
  c.check(sim.rec.trim_moves >= 5, "tracker followed the drift", sim.rec.trim_moves);
  c.check(!sim.dut->err, "err low");
  c.done();
}

// Thresholds at +40 and +16 put two states out of reach with the null at
// +28.2 inside the bank, so the search runs again after an xofs search and
// both rates trim without an error
void offset_beyond_travel() {
  Case c("offset_beyond_travel");
  Sim sim;
  Plant &p = sim.plant;
  sim.set_reference(243e6);
  p.skew0 = -8.85;
  p.xor_offset = -3.925;
  p.quarter_skew0 = -8.85;
  p.quarter_xor_offset = -3.925;
  sim.print_thresholds("untrimmed", 16, 16);
  start(sim, c);
  const int *clocks = sim.rec.trim_clocks;
  int searched = clocks[0] + clocks[1] + clocks[2] + clocks[3];
  c.check(searched >= 2 * (24 + 5) * 12, "two searches and two XOR-side searches, clk", searched);
  check_trimmed(sim, c, 0.5);
  c.check(!sim.dut->err && (sim.read(STATUS) & 0x08) == 0, "err and STATUS err_trim low");

  sim.print_thresholds("untrimmed at quarter rate", 16, 16, true);
  sim.mark();
  sim.write(CTRL, MODE_TRACKING | RUNNING | CTRL_RATE);
  double took = sim.run_until([&] { return sim.tracking_locked() && sim.dut->rate; }, 10e-6);
  c.check(took > 0 && took < 7e-6, "locked at quarter rate, us", took * 1e6);
  check_trimmed(sim, c, 0.5);
  c.check(!sim.dut->err && (sim.read(STATUS) & 0x08) == 0, "err and STATUS err_trim low at quarter rate");
  c.done();
}

// A null beyond +31 saturates the search, and the second one after the
// xofs search too
void trim_saturates() {
  Case c("trim_saturates");
  Sim sim;
  sim.set_reference(243e6);
  sim.plant.skew0 = -11.0;
  sim.plant.xor_offset = -3.925;
  sim.print_thresholds("untrimmed", 16, 16);
  start(sim, c);
  c.check(sim.dut->err, "err raised");
  c.check((sim.read(STATUS) & 0x0c) == 0x08, "STATUS shows err_trim alone");
  c.check(sim.dut->lock, "lock kept");
  std::printf("  trim %+d\n", Plant::signed_trim(sim.dut->trim));
  c.done();
}

// The tracker reaches +31 and raises err_trim
void tracker_saturates() {
  Case c("tracker_saturates");
  Sim sim;
  sim.set_reference(243e6);
  sim.plant.skew0 = -7.0;
  start(sim, c);
  c.check(!sim.dut->err, "err low after the search");
  double t0 = sim.t;
  while (sim.t - t0 < 15e-6) {
    sim.run(0.1e-6);
    sim.plant.skew0 = -7.0 - 4.0 * std::min(1.0, (sim.t - t0) / 8e-6);
  }
  c.check(Plant::signed_trim(sim.dut->trim) == 31, "code at +31", Plant::signed_trim(sim.dut->trim));
  c.check(sim.dut->err && (sim.read(STATUS) & 0x08), "err_trim raised by the tracker");
  c.done();
}

// Every mode change, with band and trim kept
void modes() {
  Case c("modes");
  Sim sim;
  sim.set_reference(245e6);
  sim.plant.skew0 = 3.0;
  start(sim, c);
  int band = sim.dut->band;
  int trim = sim.dut->trim;

  // Tracking to frozen
  sim.write(CTRL, MODE_FROZEN | CTRL_AUTO_RELOCK | CTRL_TRIM_TRACK);
  sim.run(0.1e-6);
  c.check(sim.state() == FROZEN, "tracking to frozen");
  sim.plant.skew0 = 4.5;
  sim.run(5e-6);
  c.check(sim.dut->trim == trim && sim.dut->band == band && sim.dut->lock, "frozen holds codes and lock");
  c.check(!sim.dut->qed_en, "detector off in frozen");

  // Frozen to tracking
  sim.write(CTRL, MODE_TRACKING | CTRL_AUTO_RELOCK | CTRL_TRIM_TRACK);
  sim.run(12e-6);
  c.check(sim.state() == TRACKING, "frozen to tracking");
  c.check(std::fabs(sim.quad_error()) <= 0.6, "tracker took up the drift, degrees", sim.quad_error());
  band = sim.dut->band;
  trim = sim.dut->trim;

  // Tracking to power-down and back
  sim.write(CTRL, MODE_POWER_DOWN | CTRL_AUTO_RELOCK | CTRL_TRIM_TRACK);
  sim.run(0.5e-6);
  c.check(sim.state() == POWER_DOWN && sim.dut->pd && sim.dut->hold && !sim.dut->lock && !sim.dut->qed_en,
          "tracking to power-down: pd and hold high, lock low");
  c.check(sim.dut->band == band && sim.dut->trim == trim, "power-down keeps codes");
  sim.run(3e-6);
  sim.mark();
  sim.write(CTRL, MODE_TRACKING | CTRL_AUTO_RELOCK | CTRL_TRIM_TRACK);
  double took = sim.run_until([&] { return sim.tracking_locked(); }, 10e-6);
  c.check(took > 0 && took < 5e-6, "wake-up to tracking, us", took * 1e6);
  c.check(!(sim.rec.states & (1u << SEARCH)) && !(sim.rec.states & (1u << TRIM)),
          "wake-up skipped the band search and the trim search");
  c.check(sim.dut->band == band, "band kept over the wake-up");
  c.check(std::abs(Plant::signed_trim(sim.dut->trim) - Plant::signed_trim(trim)) <= 1, "trim kept over the wake-up");

  // Power-down to frozen
  sim.write(CTRL, MODE_POWER_DOWN | CTRL_AUTO_RELOCK | CTRL_TRIM_TRACK);
  sim.run(2e-6);
  trim = sim.dut->trim;
  sim.write(CTRL, MODE_FROZEN | CTRL_AUTO_RELOCK | CTRL_TRIM_TRACK);
  took = sim.run_until([&] { return sim.state() == FROZEN && sim.dut->lock; }, 10e-6);
  c.check(took > 0 && took < 5e-6, "wake-up to frozen, us", took * 1e6);
  c.check(sim.dut->band == band && sim.dut->trim == trim, "codes kept into frozen");

  // Frozen still reports loss of lock
  sim.stop_reference();
  sim.run(0.5e-6);
  sim.start_reference();
  took = sim.run_until([&] { return sim.dut->lock; }, 10e-6);
  c.check(sim.read(LOLCOUNT) == 1 && (sim.read(STATUS) & 2), "frozen reported the loss of lock");
  c.check(took > 0 && sim.state() == FROZEN && sim.dut->band == band, "frozen relocked on its own band");

  // Frozen to power-down to tracking
  sim.write(CTRL, MODE_POWER_DOWN | CTRL_AUTO_RELOCK | CTRL_TRIM_TRACK);
  sim.run(1e-6);
  c.check(sim.state() == POWER_DOWN, "frozen to power-down");
  sim.write(CTRL, MODE_TRACKING | CTRL_AUTO_RELOCK | CTRL_TRIM_TRACK);
  took = sim.run_until([&] { return sim.tracking_locked(); }, 10e-6);
  c.check(took > 0, "power-down to tracking", took * 1e6);
  c.check(sim.read(LOLCOUNT) == 1, "power-down counted no loss of lock");

  // Clearing lol and LOLCOUNT
  sim.write(STATUS, 2);
  sim.write(LOLCOUNT, 0);
  c.check((sim.read(STATUS) & 2) == 0 && sim.read(LOLCOUNT) == 0, "lol and LOLCOUNT cleared by writes");
  c.done();
}

// The reference moves while powered down, so the kept band is one code off
void wake_band_off() {
  Case c("wake_band_off");
  Sim sim;
  sim.set_reference(245e6);
  start(sim, c);
  int band = sim.dut->band;
  sim.write(CTRL, MODE_POWER_DOWN | CTRL_AUTO_RELOCK | CTRL_TRIM_TRACK);
  sim.run(1e-6);
  sim.set_reference(sim.plant.centre(band) * std::pow(sim.plant.ratio, -0.95) / 32.0);
  std::printf("  reference now %.3f MHz, kept band %d would need vctrl %.3f V\n", sim.plant.f_ref / 1e6, band,
              sim.plant.vctrl_for(band, sim.plant.f_ref));
  sim.mark();
  sim.write(CTRL, MODE_TRACKING | CTRL_AUTO_RELOCK | CTRL_TRIM_TRACK);
  double took = sim.run_until([&] { return sim.tracking_locked(); }, 15e-6);
  c.check(took > 0, "locked after the wake-up, us", took * 1e6);
  c.check(sim.rec.states & (1u << RETRY), "the wake-up went through the retry");
  c.check(sim.dut->band == band + 1, "band moved one code", sim.dut->band);
  c.check(!sim.dut->err, "err low");
  c.done();
}

// A reference step in tracking, with and without auto_relock
void relock() {
  Case c("relock");
  Sim sim;
  sim.set_reference(245e6);
  start(sim, c);
  int band = sim.dut->band;
  sim.mark();
  sim.set_reference(sim.plant.centre(band) * std::pow(sim.plant.ratio, 0.95) / 32.0);
  double took = sim.run_until([&] { return sim.tracking_locked() && sim.dut->band != band; }, 15e-6);
  c.check(took > 0, "auto_relock locked again, us", took * 1e6);
  c.check(sim.dut->band == band - 1, "band moved one code", sim.dut->band);
  c.check(sim.read(LOLCOUNT) == 1, "loss of lock counted", sim.read(LOLCOUNT));
  c.check(!sim.dut->err, "err low");

  band = sim.dut->band;
  sim.write(CTRL, MODE_TRACKING | CTRL_TRIM_TRACK);
  sim.set_reference(sim.plant.centre(band) * std::pow(sim.plant.ratio, -0.95) / 32.0);
  sim.run(10e-6);
  c.check(sim.dut->band == band && !sim.dut->lock, "without auto_relock the band stays and lock stays low");
  c.check(sim.read(LOLCOUNT) == 2, "second loss of lock counted", sim.read(LOLCOUNT));
  c.done();
}

// Reference beyond the slowest band, so calibration cannot succeed
void out_of_range() {
  Case c("out_of_range");
  Sim sim;
  sim.set_reference(sim.plant.centre(15) * std::pow(sim.plant.ratio, -2.5) / 32.0);
  std::printf("  reference %.3f MHz, 2.5 steps below band 15\n", sim.plant.f_ref / 1e6);
  sim.reset();
  sim.run(40e-6);
  c.check(sim.state() == FAILED, "start-up failed");
  c.check(sim.dut->err && (sim.read(STATUS) & 0x04), "err_band raised");
  c.check(!sim.dut->lock, "lock low");
  c.check(sim.dut->band == 15, "band at the slow end", sim.dut->band);
  c.done();
}

// Register writes in the middle of start-up take effect when it ends
void register_write() {
  Case c("register_write");
  Sim sim;
  sim.set_reference(245e6);
  sim.reset();
  sim.mark();
  sim.run(4e-6);
  c.check(sim.state() == SEARCH, "in the band search");
  sim.write(CTRL, MODE_FROZEN | CTRL_AUTO_RELOCK | CTRL_TRIM_TRACK);
  c.check(sim.read(CTRL) == (MODE_FROZEN | CTRL_AUTO_RELOCK | CTRL_TRIM_TRACK), "CTRL reads back");
  c.check(sim.state() == SEARCH, "search went on");
  double took = sim.run_until([&] { return sim.state() == FROZEN && sim.dut->lock; }, 30e-6);
  c.check(took > 0 && sim.t < LOCK_LIMIT + 0.2e-6, "start-up ended in frozen", sim.t * 1e6);
  c.check(sim.rec.states & (1u << TRIM), "trim search ran before frozen");
  c.check(!(sim.rec.states & (1u << TRACKING)), "never in tracking");
  c.check((sim.read(BAND) & 15) == sim.dut->band, "BAND reads the band");
  c.check((sim.read(TRIM_REG) & 63) == sim.dut->trim, "TRIM reads the trim");
  c.check(sim.read(XOFS) == sim.dut->xofs, "XOFS reads the XOR-side trim", sim.read(XOFS));

  // An XOR-side override replaces that search at the next start, and the
  // skew moves so that the trim search has to move the code
  sim.plant.skew0 = 2.0;
  sim.write(XOFS, 0x80 | 9);
  c.check(sim.read(XOFS) == (0x80 | sim.dut->xofs), "XOFS reads the override bit and the running code");
  took = sim.restart(CTRL_START | MODE_TRACKING | CTRL_AUTO_RELOCK | CTRL_TRIM_TRACK);
  c.check(took > 0, "restart locked", took * 1e6);
  c.check(sim.dut->xofs == 9, "XOR-side override applied", sim.dut->xofs);
  c.check(std::fabs(sim.code() - sim.plant.null_code()) <= 1.0, "trim search still ran", sim.code());
  sim.write(XOFS, 16);

  // A trim override takes effect at the next start
  sim.write(TRIM_REG, 0x80 | 32 | 5);
  c.check(sim.read(TRIM_REG) == (0x80 | sim.dut->trim), "TRIM reads the override bit and the running code");
  took = sim.restart(CTRL_START | MODE_TRACKING | CTRL_AUTO_RELOCK | CTRL_TRIM_TRACK);
  c.check(took > 0, "restart locked", took * 1e6);
  sim.run(3e-6);
  c.check(sim.dut->trim == (32 | 5), "trim override applied and held", sim.dut->trim);
  c.done();
}

// Reset in the middle of start-up
void reset_startup() {
  Case c("reset_startup");
  Sim sim;
  sim.set_reference(250e6);
  sim.reset();
  sim.run(13e-6);
  int s = sim.state();
  c.check(s == CLOSE || s == ACCEPT, "reset lands in close and lock", s);
  sim.dut->rst_n = 0;
  sim.dut->eval();
  sim.run(0.1e-6);
  c.check(sim.dut->pd && sim.dut->hold && !sim.dut->lock && !sim.dut->err && sim.dut->band == 8 &&
              sim.dut->trim == 0 && sim.dut->qtrim == 0 && !sim.dut->rate && sim.dut->ofs == 16 && sim.dut->xofs == 16 && !sim.dut->chop &&
              !sim.dut->swap && !sim.dut->__SYM__short &&
              !sim.dut->narrow && !sim.dut->qed_en,
          "outputs at their reset values");
  c.check(sim.read(STATUS) == 0 && sim.read(LOLCOUNT) == 0, "STATUS and LOLCOUNT cleared");
  sim.dut->rst_n = 1;
  sim.dut->eval();
  sim.mark();
  double took = sim.run_until([&] { return sim.tracking_locked(); }, 40e-6);
  c.check(took > 0 && took <= LOCK_LIMIT, "start to lock after the second reset, us", took * 1e6);
  c.check(sim.dut->band == nearest_band(sim.plant), "band is the nearest", sim.dut->band);
  c.done();
}

// Writes CTRL with the other rate and waits for lock after its searches
double change_rate(Sim &sim, Case &c, int ctrl, int mode_state) {
  int band = sim.dut->band;
  int lol_count = sim.read(LOLCOUNT);
  bool quarter = ctrl & CTRL_RATE;
  sim.mark();
  double begin = sim.t;
  sim.write(CTRL, ctrl);
  double took = sim.run_until(
      [&] { return sim.state() == mode_state && sim.dut->lock && static_cast<bool>(sim.dut->rate) == quarter; },
      10e-6);
  double low = sim.rec.lock_fall >= 0 ? sim.t - sim.rec.lock_fall : -1;
  std::printf("  to %s rate: lock low for %.2f us\n", quarter ? "quarter" : "half", low * 1e6);
  c.check(took > 0, "locked at the new rate after its searches, us", (sim.t - begin) * 1e6);
  c.check(sim.rec.states & (1u << TRIM), "trim searches ran");
  c.check(low >= 2.5e-6 && low <= 4e-6, "lock held low through the searches, us", low * 1e6);
  c.check((sim.read(STATUS) & 2) == 0 && sim.read(LOLCOUNT) == lol_count, "no loss of lock recorded");
  unsigned allowed = (1u << TRIM) | (1u << TRACKING) | (1u << FROZEN);
  c.check(sim.dut->band == band && !sim.rec.hold_rose && !(sim.rec.states & ~allowed), "band and loop untouched");
  return took;
}

// Both rates' skews move together by the same amount
void drift_skews(Sim &sim, double drift, double seconds) {
  Plant &p = sim.plant;
  double half = p.skew0;
  double quarter = p.quarter_skew0;
  double t0 = sim.t;
  while (sim.t - t0 < seconds) {
    sim.run(0.1e-6);
    double share = std::min(1.0, (sim.t - t0) / (0.8 * seconds));
    p.skew0 = half + drift * share;
    p.quarter_skew0 = quarter + drift * share;
  }
}

// Rate changes after a skew drift, in tracking or frozen
void rate_change(bool frozen) {
  Case c(frozen ? "rate_change_frozen" : "rate_change_tracking");
  Sim sim;
  Plant &p = sim.plant;
  sim.set_reference(246e6);
  p.xor_offset = 2.6;
  p.comp_offset = -3.0;
  p.skew0 = 2.0;
  p.quarter_xor_offset = -2.2;
  p.quarter_skew0 = -3.5;
  double drift = frozen ? 3.0 : -3.0;
  int mode = frozen ? MODE_FROZEN : MODE_TRACKING;
  int mode_state = frozen ? FROZEN : TRACKING;
  sim.print_thresholds("untrimmed at quarter rate", 16, 16, true);
  start(sim, c);
  check_trimmed(sim, c, 0.5);
  sim.write(CTRL, mode | RUNNING);
  sim.run(0.2e-6);
  c.check(sim.state() == mode_state, "in the mode");

  drift_skews(sim, drift, 10e-6);
  std::printf("  after a %+.1f degree drift: half-rate error %+.2f degrees at code %+d\n", drift, sim.quad_error(),
              sim.code());
  int half_trim = sim.dut->trim;
  change_rate(sim, c, mode | RUNNING | CTRL_RATE, mode_state);
  check_trimmed(sim, c, 0.5);
  c.check(sim.rec.trim_moves == 0 && sim.dut->trim == half_trim, "half-rate code held through the quarter search");
  c.check(sim.rec.rate_moves == 1, "rate rose once", sim.rec.rate_moves);
  c.check(!sim.dut->err, "err low");

  // A held code is stale after a drift, so the way back searches too
  if (!frozen) {
    sim.mark();
    drift_skews(sim, drift, 15e-6);
    std::printf("  tracker moved the quarter-rate code %d times, to %+d\n", sim.rec.qtrim_moves, sim.code());
    c.check(std::fabs(sim.quad_error()) <= 1.0, "quarter-rate error after tracking a drift, degrees",
            sim.quad_error());
    c.check(sim.rec.qtrim_moves >= 5 && sim.rec.trim_moves == 0, "tracker followed at quarter rate alone");
  } else {
    drift_skews(sim, drift, 10e-6);
  }
  int quarter_trim = sim.dut->qtrim;
  std::printf("  before the way back: held half-rate code %+d is %+.2f degrees off\n",
              Plant::signed_trim(sim.dut->trim), p.skew(Plant::signed_trim(sim.dut->trim)));
  change_rate(sim, c, mode | RUNNING, mode_state);
  check_trimmed(sim, c, 0.5);
  c.check(sim.rec.qtrim_moves == 0 && sim.dut->qtrim == quarter_trim, "quarter-rate code held through the half search");
  c.check(!sim.dut->err, "err low");
  c.done();
}

// Quarter rate asked for in the band search, taken when start-up ends
void rate_during_startup() {
  Case c("rate_during_startup");
  Sim sim;
  Plant &p = sim.plant;
  sim.set_reference(244e6);
  p.skew0 = -2.5;
  p.comp_offset = 1.0;
  p.quarter_skew0 = 4.0;
  p.quarter_xor_offset = 1.5;
  sim.reset();
  sim.mark();
  sim.run(4e-6);
  c.check(sim.state() == SEARCH, "in the band search");
  sim.write(CTRL, MODE_TRACKING | RUNNING | CTRL_RATE);
  c.check(sim.read(CTRL) == (MODE_TRACKING | RUNNING | CTRL_RATE), "CTRL reads back the rate");
  double took = sim.run_until([&] { return sim.dut->rate; }, 30e-6);
  c.check(took > 0 && (sim.rec.states & (1u << TRACKING)), "rate rose after start-up ended, us", sim.t * 1e6);
  c.check(sim.rec.qtrim_moves == 0, "quarter-rate bank untouched in start-up");
  c.check(std::fabs(Plant::signed_trim(sim.dut->trim) - p.null_code()) <= 1.0,
          "start-up searched the half-rate code", Plant::signed_trim(sim.dut->trim));
  c.check(sim.state() == TRIM && !sim.dut->lock, "searches for quarter rate with lock low");
  took = sim.run_until([&] { return sim.tracking_locked(); }, 10e-6);
  c.check(took > 0 && took < 4e-6, "lock at quarter rate after its searches, us", took * 1e6);
  std::printf("  tracking at quarter rate %.2f us after reset\n", sim.t * 1e6);
  check_trimmed(sim, c, 0.5);
  c.check((sim.read(STATUS) & 2) == 0 && sim.read(LOLCOUNT) == 0, "no loss of lock recorded");
  c.check(sim.rec.lock_rises == 1, "lock rose once, after the quarter-rate searches", sim.rec.lock_rises);
  c.check(!sim.dut->err, "err low");
  c.done();
}

// Power-down at quarter rate keeps both rates' codes
void quarter_power_down() {
  Case c("quarter_power_down");
  Sim sim;
  Plant &p = sim.plant;
  sim.set_reference(245e6);
  p.skew0 = 1.5;
  p.quarter_skew0 = 2.5;
  p.quarter_xor_offset = -1.0;
  sim.reset();
  sim.run(1e-6);
  sim.write(CTRL, MODE_TRACKING | RUNNING | CTRL_RATE);
  double took = sim.run_until([&] { return sim.tracking_locked() && sim.dut->rate; }, 40e-6);
  c.check(took > 0, "locked at quarter rate, us", took * 1e6);
  sim.run(1e-6);
  int band = sim.dut->band;
  int trim = sim.dut->trim;
  int qtrim = sim.dut->qtrim;
  int xofs = sim.dut->xofs;

  sim.write(CTRL, MODE_POWER_DOWN | RUNNING | CTRL_RATE);
  sim.run(0.5e-6);
  c.check(sim.state() == POWER_DOWN && sim.dut->pd && sim.dut->hold && !sim.dut->lock, "powered down");
  c.check(sim.dut->rate, "still at quarter rate");
  c.check(sim.dut->trim == trim && sim.dut->qtrim == qtrim && sim.dut->xofs == xofs && sim.dut->band == band,
          "power-down keeps both codes, the XOR-side trim and the band");
  sim.run(3e-6);

  sim.mark();
  sim.write(CTRL, MODE_TRACKING | RUNNING | CTRL_RATE);
  took = sim.run_until([&] { return sim.tracking_locked(); }, 10e-6);
  c.check(took > 0 && took < 5e-6, "wake-up to tracking, us", took * 1e6);
  c.check(!(sim.rec.states & (1u << SEARCH)) && !(sim.rec.states & (1u << TRIM)),
          "wake-up at the same rate skipped the searches");
  c.check(sim.rec.rate_moves == 0 && sim.dut->rate, "rate stayed quarter");
  c.check(sim.dut->band == band && sim.dut->trim == trim && sim.dut->xofs == xofs, "band, half-rate code and xofs kept");
  c.check(std::abs(Plant::signed_trim(sim.dut->qtrim) - Plant::signed_trim(qtrim)) <= 1, "quarter-rate code kept");
  c.check(sim.read(LOLCOUNT) == 0, "no loss of lock counted");

  // A wake-up at the other rate searches for it
  sim.write(CTRL, MODE_POWER_DOWN | RUNNING | CTRL_RATE);
  sim.run(1e-6);
  sim.mark();
  sim.write(CTRL, MODE_TRACKING | RUNNING);
  took = sim.run_until([&] { return sim.tracking_locked() && !sim.dut->rate; }, 15e-6);
  c.check(took > 0 && took < 8e-6, "wake-up at half rate to tracking, us", took * 1e6);
  c.check((sim.rec.states & (1u << TRIM)) && !(sim.rec.states & (1u << SEARCH)),
          "searches for half rate, no band search");
  c.check(sim.rec.lock_rises == 1, "lock rose once, after the half-rate searches", sim.rec.lock_rises);
  check_trimmed(sim, c, 0.5);
  c.check(sim.read(LOLCOUNT) == 0, "no loss of lock counted");
  c.done();
}

// A quarter-rate null beyond +31 saturates its search alone
void quarter_trim_saturates() {
  Case c("quarter_trim_saturates");
  Sim sim;
  Plant &p = sim.plant;
  sim.set_reference(243e6);
  p.skew0 = 1.0;
  p.quarter_skew0 = -11.5;
  p.quarter_xor_offset = -3.925;
  sim.print_thresholds("untrimmed at quarter rate", 16, 16, true);
  start(sim, c);
  c.check(!sim.dut->err, "err low at half rate");
  sim.write(CTRL, MODE_TRACKING | RUNNING | CTRL_RATE);
  double took = sim.run_until([&] { return sim.tracking_locked() && sim.dut->rate; }, 10e-6);
  c.check(took > 0, "locked at quarter rate", took * 1e6);
  std::printf("  quarter-rate trim %+d\n", sim.code());
  c.check(sim.dut->err, "err raised");
  c.check((sim.read(STATUS) & 0x0c) == 0x08, "STATUS shows err_trim alone");
  c.check((sim.read(TRIM_REG) & 0x40) == 0, "TRIM bit 6 low on the half-rate page");
  sim.write(CTRL, MODE_TRACKING | RUNNING | CTRL_RATE | CTRL_PAGE);
  c.check((sim.read(TRIM_REG) & 0x40) != 0, "TRIM bit 6 high on the quarter-rate page");

  // Back at half rate STATUS clears and the quarter page keeps its own
  sim.write(CTRL, MODE_TRACKING | RUNNING | CTRL_PAGE);
  took = sim.run_until([&] { return sim.tracking_locked() && !sim.dut->rate; }, 10e-6);
  c.check(took > 0, "locked at half rate", took * 1e6);
  c.check(!sim.dut->err && (sim.read(STATUS) & 0x08) == 0, "err and STATUS err_trim low at half rate");
  c.check((sim.read(TRIM_REG) & 0x40) != 0, "TRIM bit 6 still high on the quarter-rate page");
  sim.write(CTRL, MODE_TRACKING | RUNNING);
  c.check((sim.read(TRIM_REG) & 0x40) == 0, "TRIM bit 6 low on the half-rate page");
  c.done();
}

// The page bit picks which rate's TRIM and XOFS are read and overridden
void page_registers() {
  Case c("page_registers");
  Sim sim;
  Plant &p = sim.plant;
  sim.set_reference(245e6);
  p.skew0 = 3.0;
  p.xor_offset = 1.5;
  p.quarter_skew0 = -2.0;
  p.quarter_xor_offset = -1.8;
  start(sim, c);
  int half_xofs = sim.dut->xofs;
  sim.write(CTRL, MODE_TRACKING | RUNNING | CTRL_RATE);
  double took = sim.run_until([&] { return sim.tracking_locked() && sim.dut->rate; }, 10e-6);
  c.check(took > 0, "locked at quarter rate", took * 1e6);
  int quarter_xofs = sim.dut->xofs;
  std::printf("  XOR-side codes: %d at half rate, %d at quarter rate\n", half_xofs, quarter_xofs);

  // Reads on each page
  c.check((sim.read(TRIM_REG) & 63) == sim.dut->trim, "TRIM reads the half-rate code on page 0");
  c.check(sim.read(XOFS) == half_xofs, "XOFS reads the held half-rate code on page 0", sim.read(XOFS));
  sim.write(CTRL, MODE_TRACKING | RUNNING | CTRL_RATE | CTRL_PAGE);
  c.check(sim.read(CTRL) == (MODE_TRACKING | RUNNING | CTRL_RATE | CTRL_PAGE), "CTRL reads back the page");
  c.check((sim.read(TRIM_REG) & 63) == sim.dut->qtrim, "TRIM reads the quarter-rate code on page 1");
  c.check(sim.read(XOFS) == sim.dut->xofs, "XOFS reads the running code on page 1", sim.read(XOFS));

  // Overrides land on the paged rate alone
  sim.write(TRIM_REG, 0x80 | 32 | 7);
  c.check(sim.read(TRIM_REG) == (0x80 | sim.dut->qtrim), "quarter-rate TRIM override bit reads back");
  sim.write(CTRL, MODE_TRACKING | RUNNING | CTRL_RATE);
  c.check((sim.read(TRIM_REG) & 0x80) == 0, "no TRIM override on the half-rate page");
  sim.write(XOFS, 0x80 | 9);
  c.check(sim.read(XOFS) == (0x80 | half_xofs), "half-rate XOFS override bit reads back");
  sim.write(CTRL, MODE_TRACKING | RUNNING | CTRL_RATE | CTRL_PAGE);
  c.check((sim.read(XOFS) & 0x80) == 0, "no XOFS override on the quarter-rate page");

  // The half-rate search takes its XOR-side override
  int qtrim = sim.dut->qtrim;
  sim.write(CTRL, MODE_TRACKING | RUNNING);
  took = sim.run_until([&] { return sim.tracking_locked() && !sim.dut->rate; }, 10e-6);
  c.check(took > 0, "locked at half rate", took * 1e6);
  c.check(sim.dut->xofs == 9, "half-rate XOR-side override applied", sim.dut->xofs);
  c.check(std::fabs(sim.code() - p.null_code()) <= 1.0, "half-rate trim search still ran", sim.code());
  c.check(sim.dut->qtrim == qtrim, "quarter-rate code held");

  // The quarter-rate search takes its trim override and skips the tracker
  int trim = sim.dut->trim;
  sim.write(CTRL, MODE_TRACKING | RUNNING | CTRL_RATE);
  took = sim.run_until([&] { return sim.tracking_locked() && sim.dut->rate; }, 10e-6);
  c.check(took > 0, "locked at quarter rate", took * 1e6);
  sim.run(3e-6);
  c.check(sim.dut->qtrim == (32 | 7), "quarter-rate trim override applied and held", sim.dut->qtrim);
  c.check(sim.dut->xofs == quarter_xofs, "quarter-rate XOR-side code kept", sim.dut->xofs);
  c.check(sim.dut->trim == trim, "half-rate code held");
  c.done();
}

}  // namespace

int main(int argc, char **argv) {
  Verilated::commandArgs(argc, argv);

  normal_start(240e6, 5.0, 0.5, -1.2);
  normal_start(250e6, -6.0, -1.0, 1.5);
  band_short(true);
  band_short(false);
  band_temperature(true);
  band_temperature(false);
  reference_stop();
  phase_error(0.95);
  phase_error(-0.95);
  offset_drift("offsets_plus_plus", 3.0, 2.6, 4.0, 3.0);
  offset_drift("offsets_minus_minus", -2.6, -3.0, -4.0, -3.0);
  offset_drift("offsets_plus_minus", 2.6, -3.0, 2.0, -3.0);
  offset_drift("offsets_minus_plus", -3.0, 2.6, -2.0, 3.0);
  offset_beyond_travel();
  trim_saturates();
  tracker_saturates();
  modes();
  wake_band_off();
  relock();
  out_of_range();
  register_write();
  reset_startup();
  rate_change(false);
  rate_change(true);
  rate_during_startup();
  quarter_power_down();
  quarter_trim_saturates();
  page_registers();

  std::printf("failures = %d\n", failures);
  std::printf("cases = %d\n", cases);
  return 0;
}
