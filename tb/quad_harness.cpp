// dq_ctrl's offset and quadrature trim searches around a plant fitted to transistor runs
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vdq_ctrl.h"
#include "verilated.h"
#if VM_TRACE
#include "verilated_vcd_c.h"
#endif

namespace {

constexpr int SUBSTEPS = 8;
constexpr int CTRL = 0;
constexpr int STATUS = 1;
constexpr int TRIM = 6;
constexpr int TRACKING = 7;
constexpr double TIME_LIMIT = 40e-6;

// clk cycles of one tracker run: 4 groups of 4 decisions of 12 clk
constexpr int TRACK_RUN_CLK = 4 * 4 * 12;

// CTRL for tracking at quarter rate, with auto_relock and trim_track
constexpr int CTRL_QUARTER = 0x38;

// Straight line through measured points, extended along the end segments
struct Curve {
  std::vector<double> x;
  std::vector<double> y;

  double at(double where) const {
    size_t k = 1;
    while (k + 1 < x.size() && where > x[k])
      k++;
    double slope = (y[k] - y[k - 1]) / (x[k] - x[k - 1]);
    return y[k - 1] + slope * (where - x[k - 1]);
  }

  bool rising() const {
    for (size_t k = 1; k < x.size(); k++)
      if (x[k] <= x[k - 1])
        return false;
    return true;
  }
};

struct Plant {
  double f_ref = 250e6;
  double tau = 5e-9;
  std::vector<int> shorted;
  Curve average[2];
  Curve xofs;
  double threshold[2] = {NAN, NAN};
  int polarity[2] = {0, 0};
  int ofs = -1;
  int track_runs = 0;
  bool quarter = false;
  double x1 = 0;
  double x2 = 0;

  // XOR average in an input-swap state, the XOR-side trim added
  double level(int code, bool swap, int xofs_code) const {
    return average[swap ? 1 : 0].at(code) + xofs.at(xofs_code);
  }

  // two-pole RC average of the detector
  void settle(double target, double dt) {
    x1 += (target - x1) * dt / tau;
    x2 += (x1 - x2) * dt / tau;
  }

  bool dec(bool chop, bool shorted_inputs, int ofs_code) const {
    if (shorted_inputs)
      return shorted[ofs_code] != 0;
    int side = chop ? 1 : 0;
    return polarity[side] * (x2 - threshold[side]) > 0;
  }
};

int signed_trim(int trim) { return (trim & 32) ? (trim & 31) : -(trim & 31); }

bool read_plant(const char *path, Plant &plant) {
  std::ifstream file(path);
  if (!file) {
    std::fprintf(stderr, "cannot open %s\n", path);
    return false;
  }
  std::string line;
  while (std::getline(file, line)) {
    std::istringstream words(line);
    std::string key;
    if (!(words >> key))
      continue;
    bool ok = true;
    if (key == "f_ref") {
      ok = static_cast<bool>(words >> plant.f_ref);
    } else if (key == "tau") {
      ok = static_cast<bool>(words >> plant.tau);
    } else if (key == "short") {
      int value;
      while (words >> value)
        plant.shorted.push_back(value);
      ok = words.eof();
    } else if (key == "average") {
      int swap;
      double code, volts;
      ok = static_cast<bool>(words >> swap >> code >> volts) && (swap == 0 || swap == 1);
      if (ok) {
        plant.average[swap].x.push_back(code);
        plant.average[swap].y.push_back(volts);
      }
    } else if (key == "xofs") {
      double code, volts;
      ok = static_cast<bool>(words >> code >> volts);
      plant.xofs.x.push_back(code);
      plant.xofs.y.push_back(volts);
    } else if (key == "straight" || key == "swapped") {
      int side = key == "swapped";
      ok = static_cast<bool>(words >> plant.threshold[side] >> plant.polarity[side]);
    } else if (key == "ofs") {
      ok = static_cast<bool>(words >> plant.ofs);
    } else if (key == "track_runs") {
      ok = static_cast<bool>(words >> plant.track_runs) && plant.track_runs > 0;
    } else if (key == "rate") {
      std::string rate;
      ok = static_cast<bool>(words >> rate) && (rate == "half" || rate == "quarter");
      plant.quarter = rate == "quarter";
    } else {
      ok = false;
    }
    std::string rest;
    if (!ok || (words >> rest)) {
      std::fprintf(stderr, "%s: cannot read '%s'\n", path, line.c_str());
      return false;
    }
  }
  if (plant.shorted.size() != 32) {
    std::fprintf(stderr, "%s: %zu decisions with the inputs shorted, not 32\n", path, plant.shorted.size());
    return false;
  }
  for (int swap = 0; swap < 2; swap++) {
    if (plant.average[swap].x.size() < 2) {
      std::fprintf(stderr, "%s: %zu XOR averages with swap %d, two or more needed\n", path,
                   plant.average[swap].x.size(), swap);
      return false;
    }
    if (!plant.average[swap].rising()) {
      std::fprintf(stderr, "%s: average codes must rise\n", path);
      return false;
    }
  }
  if (plant.xofs.x.size() < 2 || !plant.xofs.rising()) {
    std::fprintf(stderr, "%s: two or more xofs points with rising codes needed\n", path);
    return false;
  }
  if (plant.track_runs <= 0) {
    std::fprintf(stderr, "%s: no track_runs\n", path);
    return false;
  }
  return true;
}

struct Harness {
  std::unique_ptr<VerilatedContext> context{new VerilatedContext};
  std::unique_ptr<Vdq_ctrl> dut{new Vdq_ctrl(context.get())};
  Plant &plant;
  double t = 0;
  double dt;
  double decided_on = 0;
#if VM_TRACE
  std::unique_ptr<VerilatedVcdC> trace;

  // Every net from now on, in ps, for the controller's power
  void start_trace(const char *path) {
    context->traceEverOn(true);
    trace.reset(new VerilatedVcdC);
    dut->trace(trace.get(), 99);
    trace->open(path);
  }
#endif

  explicit Harness(Plant &p) : plant(p), dt(1.0 / p.f_ref / SUBSTEPS) {
    dut->rst_n = 0;
    dut->reg_addr = STATUS;
    dut->eval();
  }

  int state() const { return dut->reg_rdata >> 4; }
  bool err_trim() const { return (dut->reg_rdata >> 3) & 1; }

  // Code of the bank that the running rate uses
  int code() const { return dut->rate ? dut->qtrim : dut->trim; }

  // One register write, taken on the next rising clk
  void write(int address, int value) {
    dut->reg_addr = address;
    dut->reg_wdata = value;
    dut->reg_we = 1;
    dut->eval();
    do {
      period();
    } while (!dut->clk);
    dut->reg_we = 0;
    dut->reg_addr = STATUS;
    dut->eval();
  }

  // One reference period. The loop is taken as locked at once: fb runs at
  // exactly the reference rate, and vmon never flags.
  void period() {
    for (int sub = 0; sub < SUBSTEPS; sub++) {
      if (sub == 0) {
        dut->clk = !dut->clk;
        dut->eval();
        if (!dut->clk) {
          dut->dec = dut->qed_en && plant.dec(dut->chop, dut->__SYM__short, dut->ofs);
          decided_on = plant.x2;
          dut->eval();
        }
      }
      if (sub == SUBSTEPS / 4 || sub == 3 * SUBSTEPS / 4) {
        dut->fb = sub == SUBSTEPS / 4;
        dut->eval();
      }
      plant.settle(plant.level(signed_trim(code()), dut->swap, dut->xofs), dt);
      t += dt;
#if VM_TRACE
      if (trace)
        trace->dump(static_cast<uint64_t>(std::llround(t * 1e12)));
#endif
    }
  }
};

}  // namespace

int main(int argc, char **argv) {
  Verilated::commandArgs(argc, argv);
  // A build with tracing takes a VCD file, written over the tracker's runs
  if (argc < 3 || argc > 3 + VM_TRACE || (std::string(argv[1]) != "offset" && std::string(argv[1]) != "trim")) {
    std::fprintf(stderr, "usage: %s offset|trim PLANT%s\n", argv[0], VM_TRACE ? " [VCD]" : "");
    return 2;
  }
  bool trim_mode = std::string(argv[1]) == "trim";
  Plant plant;
  if (!read_plant(argv[2], plant))
    return 2;
  if (trim_mode && (plant.polarity[0] == 0 || plant.polarity[1] == 0 || plant.ofs < 0)) {
    std::fprintf(stderr, "the trim search needs both thresholds and their ofs\n");
    return 2;
  }

  Harness harness(plant);
  while (harness.t < 0.2e-6)
    harness.period();
  harness.dut->rst_n = 1;
  harness.dut->eval();

  // Quarter rate is asked for in start-up and taken when it ends, so the
  // searches below are the ones that run after the rate change
  if (plant.quarter) {
    while (harness.t < 0.5e-6)
      harness.period();
    harness.write(CTRL, CTRL_QUARTER);
  }

  // offset search, inputs shorted
  bool shorted_seen = false;
  while (harness.t < TIME_LIMIT && !(shorted_seen && !harness.dut->__SYM__short)) {
    harness.period();
    shorted_seen = shorted_seen || harness.dut->__SYM__short;
  }
  if (!shorted_seen || harness.dut->__SYM__short) {
    std::fprintf(stderr, "the offset search did not run to its end within %.0f us\n", TIME_LIMIT * 1e6);
    return 1;
  }
  int ofs = harness.dut->ofs;
  std::printf("ofs = %d\n", ofs);
  std::printf("offset_done_us = %.3f\n", harness.t * 1e6);
  if (!trim_mode)
    return 0;
  if (ofs != plant.ofs) {
    std::fprintf(stderr, "the offset search picked %d here, the thresholds were measured at %d\n", ofs, plant.ofs);
    return 1;
  }

  // quadrature and XOR-side searches, each decision logged as the controls move on
  bool trim_seen = false;
  int last_controls = -1;
  int decision = 0;
  while (harness.t < TIME_LIMIT && !(trim_seen && harness.state() != TRIM)) {
    harness.period();
    if (harness.dut->ofs != ofs) {
      std::fprintf(stderr, "ofs moved from %d to %d after its search\n", ofs, harness.dut->ofs);
      return 1;
    }
    if (harness.state() != TRIM || static_cast<bool>(harness.dut->rate) != plant.quarter)
      continue;
    trim_seen = true;
    int controls = harness.dut->chop | harness.dut->swap << 1 | harness.code() << 2 | harness.dut->xofs << 8;
    if (harness.dut->clk && controls != last_controls) {
      if (last_controls >= 0)
        std::printf("decision %d: chop %d, swap %d, code %+d, xofs %d, average %.4f mV, dec %d\n", ++decision,
                    last_controls & 1, last_controls >> 1 & 1, signed_trim(last_controls >> 2 & 63),
                    last_controls >> 8, harness.decided_on * 1e3, harness.dut->dec);
      last_controls = controls;
    }
  }
  if (!trim_seen || harness.state() == TRIM) {
    std::fprintf(stderr, "the trim search did not run to its end within %.0f us\n", TIME_LIMIT * 1e6);
    return 1;
  }
  int trim = signed_trim(harness.code());
  std::printf("trim = %d\n", trim);
  std::printf("xofs = %d\n", static_cast<int>(harness.dut->xofs));
  std::printf("err_trim = %d\n", harness.err_trim() ? 1 : 0);
  std::printf("trim_done_us = %.3f\n", harness.t * 1e6);

  // tracker at lock, over whole runs
  if (harness.state() != TRACKING) {
    std::fprintf(stderr, "the controller went to state %d after the trim, not to tracking\n", harness.state());
    return 1;
  }
  int low = trim;
  int high = trim;
#if VM_TRACE
  if (argc == 4)
    harness.start_trace(argv[3]);
#endif
  double track_end = harness.t + plant.track_runs * TRACK_RUN_CLK * 2.0 / plant.f_ref;
  while (harness.t < track_end) {
    harness.period();
    int code = signed_trim(harness.code());
    low = std::min(low, code);
    high = std::max(high, code);
    if (harness.state() != TRACKING) {
      std::fprintf(stderr, "the controller left tracking for state %d\n", harness.state());
      return 1;
    }
  }
  std::printf("tracked = %d\n", signed_trim(harness.code()));
  std::printf("tracked_low = %d\n", low);
  std::printf("tracked_high = %d\n", high);
  std::printf("err_trim_tracked = %d\n", harness.err_trim() ? 1 : 0);
  return 0;
}
