// dq_ctrl's offset and quadrature trim searches around a plant fitted to transistor runs
#include <cmath>
#include <cstdio>
#include <fstream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vdq_ctrl.h"
#include "verilated.h"

namespace {

constexpr int SUBSTEPS = 8;
constexpr int STATUS = 1;
constexpr int TRIM = 6;
constexpr double TIME_LIMIT = 40e-6;

struct Plant {
  double f_ref = 250e6;
  double tau = 5e-9;
  std::vector<int> shorted;
  std::vector<double> codes;
  std::vector<double> averages;
  double threshold[2] = {NAN, NAN};
  int polarity[2] = {0, 0};
  int ofs = -1;
  double x1 = 0;
  double x2 = 0;

  // XOR average at a code, straight between the measured codes and
  // extended along the end segments beyond them
  double average(int code) const {
    size_t k = 1;
    while (k + 1 < codes.size() && code > codes[k])
      k++;
    double slope = (averages[k] - averages[k - 1]) / (codes[k] - codes[k - 1]);
    return averages[k - 1] + slope * (code - codes[k - 1]);
  }

  // two-pole RC average of the detector
  void settle(int code, double dt) {
    x1 += (average(code) - x1) * dt / tau;
    x2 += (x1 - x2) * dt / tau;
  }

  bool dec(bool chop, bool shorted_inputs, int code) const {
    if (shorted_inputs)
      return shorted[code] != 0;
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
    } else if (key == "average") {
      double code, volts;
      ok = static_cast<bool>(words >> code >> volts);
      plant.codes.push_back(code);
      plant.averages.push_back(volts);
    } else if (key == "straight" || key == "swapped") {
      int side = key == "swapped";
      ok = static_cast<bool>(words >> plant.threshold[side] >> plant.polarity[side]);
    } else if (key == "ofs") {
      ok = static_cast<bool>(words >> plant.ofs);
    } else {
      ok = false;
    }
    if (!ok) {
      std::fprintf(stderr, "%s: cannot read '%s'\n", path, line.c_str());
      return false;
    }
  }
  if (plant.shorted.size() != 32) {
    std::fprintf(stderr, "%s: %zu decisions with the inputs shorted, not 32\n", path, plant.shorted.size());
    return false;
  }
  if (plant.codes.size() < 2) {
    std::fprintf(stderr, "%s: %zu XOR averages, two or more needed\n", path, plant.codes.size());
    return false;
  }
  for (size_t k = 1; k < plant.codes.size(); k++)
    if (plant.codes[k] <= plant.codes[k - 1]) {
      std::fprintf(stderr, "%s: average codes must rise\n", path);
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

  explicit Harness(Plant &p) : plant(p), dt(1.0 / p.f_ref / SUBSTEPS) {
    dut->rst_n = 0;
    dut->reg_addr = STATUS;
    dut->eval();
  }

  int state() const { return dut->reg_rdata >> 4; }
  bool err_trim() const { return (dut->reg_rdata >> 3) & 1; }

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
      plant.settle(signed_trim(dut->trim), dt);
      t += dt;
    }
  }
};

}  // namespace

int main(int argc, char **argv) {
  Verilated::commandArgs(argc, argv);
  if (argc != 3 || (std::string(argv[1]) != "offset" && std::string(argv[1]) != "trim")) {
    std::fprintf(stderr, "usage: %s offset|trim PLANT\n", argv[0]);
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

  // quadrature search, each of its twelve decisions logged as the code moves on
  bool trim_seen = false;
  int last_chop = -1;
  int last_trim = -1;
  int decision = 0;
  while (harness.t < TIME_LIMIT && !(trim_seen && harness.state() != TRIM)) {
    harness.period();
    if (harness.dut->ofs != ofs) {
      std::fprintf(stderr, "ofs moved from %d to %d after its search\n", ofs, harness.dut->ofs);
      return 1;
    }
    if (harness.state() != TRIM)
      continue;
    trim_seen = true;
    if (harness.dut->clk && (harness.dut->chop != last_chop || harness.dut->trim != last_trim)) {
      if (last_chop >= 0 && decision < 12)
        std::printf("decision %d: chop %d, code %+d, average %.4f mV, dec %d\n", ++decision, last_chop,
                    signed_trim(last_trim), harness.decided_on * 1e3, harness.dut->dec);
      last_chop = harness.dut->chop;
      last_trim = harness.dut->trim;
    }
  }
  if (!trim_seen || harness.state() == TRIM) {
    std::fprintf(stderr, "the trim search did not run to its end within %.0f us\n", TIME_LIMIT * 1e6);
    return 1;
  }
  if (ofs != plant.ofs) {
    std::fprintf(stderr, "the offset search picked %d here, the thresholds were measured at %d\n", ofs, plant.ofs);
    return 1;
  }
  std::printf("trim = %d\n", signed_trim(harness.dut->trim));
  std::printf("err_trim = %d\n", harness.err_trim() ? 1 : 0);
  std::printf("trim_done_us = %.3f\n", harness.t * 1e6);
  return 0;
}
