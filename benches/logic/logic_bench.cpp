#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vhokdroop_cal.h"
#include "verilated.h"

namespace {

// divider, in cap_mim_m3_1 units on x
constexpr double C_FIXED = 20.5;
constexpr double C_STEP = 0.18;
constexpr double C_HALF = 0.05;
constexpr double UNITS_RAIL = 10.0;

// rail transitions 1, 8 and 15
constexpr double RAIL_LOW = 1.435;
constexpr double RAIL_MIDDLE = 1.680;
constexpr double RAIL_HIGH = 1.925;

// regulator, per 8 ns cycle
constexpr double TAU_CYCLES = 2.0;
constexpr double RISE_LIMIT = 0.06;
constexpr double SINK_SLEW = 0.010;
// the pass device cannot sink, so a downward move without the sink falls only at the array's current
constexpr double LEAK_SLEW = 0.0005;

// 1.2 us at 125 MHz
constexpr int CYCLES_LIMIT = 150;

// the INL budget gives the span trim's resolution 0.17 LSB at the end transitions, which lie seven
// codes from mid-scale; one offset step is C_STEP / 25 of the ratio
constexpr double SPAN_BUDGET_LSB = 0.17;
constexpr double LSB_PER_SPAN_STEP = 7.0 * C_STEP / 25.0;

constexpr int OFFSET_NOMINAL = 29;
constexpr int RAIL_NOMINAL = 16;

double rail_voltage(double code) { return 1.20 + 0.4 * code / 31.0; }

struct Model {
  double vref = 1.200;
  double vrail = 1.680;
  double span = 1.0;
  double offset = 0.0;
  double noise = 0.0;
  double middle_shift = 0.0;

  double threshold(int k, double vcmp) const {
    double base = 0.672 + span * 0.014 * (k - 8) + offset + (k == 8 ? middle_shift : 0.0);
    // threshold sensitivity to the comparator rail, from the array's sweeps at tt
    double slope = 0.215 + (k - 1) * (0.57 - 0.215) / 14.0;
    return base + slope * (vcmp - 1.40);
  }

  // trim code that puts x exactly on a threshold for a sampled charge
  static double trim_for(double charge, double level) { return (charge / level - C_FIXED) / C_STEP; }

  double offset_ideal(double rail_code) const {
    return trim_for(RAIL_MIDDLE * UNITS_RAIL, threshold(8, rail_voltage(rail_code)));
  }

  double difference(double rail_code) const {
    double vcmp = rail_voltage(rail_code);
    return trim_for(RAIL_HIGH * UNITS_RAIL, threshold(15, vcmp))
           - trim_for(RAIL_LOW * UNITS_RAIL, threshold(1, vcmp));
  }

  double span_error(double rail_code) const {
    double vcmp = rail_voltage(rail_code);
    return (threshold(15, vcmp) - threshold(1, vcmp)) / threshold(8, vcmp)
           - (RAIL_HIGH - RAIL_LOW) / RAIL_MIDDLE;
  }

  double rail_ideal() const {
    double low = -20.0, high = 51.0;
    for (int i = 0; i < 60; ++i) {
      double middle = 0.5 * (low + high);
      if ((span_error(middle) > 0) == (span_error(low) > 0)) low = middle;
      else high = middle;
    }
    return 0.5 * (low + high);
  }
};

struct Regulator {
  double vcmp = 0.0;

  void advance(int code, bool sink, bool enabled) {
    if (!enabled) {
      vcmp = 0.0;
      return;
    }
    double target = rail_voltage(code);
    if (vcmp < target) vcmp += std::min((target - vcmp) * (1.0 - std::exp(-1.0 / TAU_CYCLES)), RISE_LIMIT);
    else vcmp = std::max(target, vcmp - LEAK_SLEW);
    if (sink) vcmp -= SINK_SLEW;
  }
};

struct Outputs {
  int trim_offset, trim_rail, trim_span, selection;
  bool sink, valid, done;

  explicit Outputs(unsigned bits)
      : trim_offset((bits >> 15) & 63), trim_rail((bits >> 10) & 31), trim_span((bits >> 8) & 3),
        selection((bits >> 3) & 31),
        sink((bits >> 2) & 1), valid((bits >> 1) & 1), done(bits & 1) {}

  bool mcal() const { return selection & 16; }
  bool ma() const { return selection & 8; }
  bool mb() const { return selection & 4; }
  bool mc() const { return selection & 2; }
  bool mq() const { return selection & 1; }
};

struct Sample {
  int trim_offset, trim_rail, selection;
  bool valid;
};

struct Case {
  std::string name;
  Model model;
  int cycles = 300;
  int drop_at = -1;
  int drop_for = 0;
  int reference_at = -1;
  bool expect_valid = true;
  int least_searches = 0;
  bool timed = true;
};

class Bench {
 public:
  int failures = 0;
  int failed_cases = 0;
  int worst_cycles = 0;
  bool quiet = false;

  void run(const Case& test) {
    auto context = std::make_unique<VerilatedContext>();
    auto top = std::make_unique<Vhokdroop_cal>(context.get());
    Regulator regulator;
    std::mt19937 generator(1);
    std::normal_distribution<double> gaussian(0.0, 1.0);
    std::vector<Sample> samples;
    // k1, k8 and k15 as captured, and the decisions of the sample now in its share phase
    bool captured[3] = {false, false, false};
    bool pending[3] = {false, false, false};
    bool enable = false;
    int enable_cycle = 0, valid_cycle = -1, searches = 0, previous_selection = 0;
    int case_failures = 0;

    auto fail = [&](const std::string& what) {
      if (!quiet) std::printf("FAIL %s: %s\n", test.name.c_str(), what.c_str());
      ++case_failures;
    };
    auto drive = [&](bool clk) {
      top->inputs = (clk << 4) | (enable << 3) | (captured[0] << 2) | (captured[1] << 1) | captured[2];
      top->eval();
    };

    enable = true;
    drive(false);

    for (int cycle = 0; cycle < test.cycles; ++cycle) {
      bool dropped = test.drop_at >= 0 && cycle >= test.drop_at && cycle < test.drop_at + test.drop_for;
      if (dropped != !enable) {
        enable = !dropped;
        if (enable) {
          enable_cycle = cycle;
          valid_cycle = -1;
          samples.clear();
        }
        drive(false);
      }
      Model model = test.model;
      if (test.reference_at >= 0 && cycle < test.reference_at) model.vref = 0.0;

      // rising edge, the gate stops the calibration clock once done is high
      bool gated = enable && !Outputs(top->outputs).done;
      drive(gated);
      Outputs now(top->outputs);

      if (!enable) {
        if (now.trim_offset != OFFSET_NOMINAL || now.trim_rail != RAIL_NOMINAL || now.selection
            || now.sink || now.valid || now.done)
          fail("outputs not reset with enable low at cycle " + std::to_string(cycle));
        regulator.advance(now.trim_rail, false, false);
        continue;
      }

      // the previous sample's decisions reach the logic just after the edge
      std::copy(pending, pending + 3, captured);
      drive(gated);

      double vcmp = regulator.vcmp;
      double units_reference = UNITS_RAIL * now.mcal() + 2.0 * (now.ma() + now.mb() + now.mc()) + C_HALF * now.mq();
      double units_rail = now.mcal() ? 0.0 : UNITS_RAIL;
      double x = (model.vref * units_reference + model.vrail * units_rail)
                 / (C_FIXED + now.trim_offset * C_STEP);
      pending[0] = x + model.noise * gaussian(generator) > model.threshold(1, vcmp);
      pending[1] = x + model.noise * gaussian(generator) > model.threshold(8, vcmp);
      pending[2] = x + model.noise * gaussian(generator) > model.threshold(15, vcmp);

      samples.push_back({now.trim_offset, now.trim_rail, now.selection, now.valid});
      if (now.mcal() && !(previous_selection & 16)) ++searches;
      previous_selection = now.selection;
      if (now.valid && valid_cycle < 0) valid_cycle = cycle;

      // falling edge
      drive(false);
      regulator.advance(now.trim_rail, now.sink, true);
    }

    const Sample& last = samples.back();
    Model model = test.model;
    double rail_ideal = model.rail_ideal();
    double offset_ideal = model.offset_ideal(last.trim_rail);
    double difference_error = model.difference(last.trim_rail) - model.difference(rail_ideal);

    if (test.expect_valid) {
      if (valid_cycle < 0) {
        fail("valid never rose");
      } else {
        int cycles = valid_cycle - enable_cycle + 1;
        if (test.timed) {
          worst_cycles = std::max(worst_cycles, cycles);
          if (cycles > CYCLES_LIMIT) fail("valid after " + std::to_string(cycles) + " cycles");
        }

        // a code leaves the output register two rising edges after its sample
        int index = valid_cycle - enable_cycle;
        auto final_sample = [&](const Sample& s) {
          return s.selection == 0 && s.trim_offset == last.trim_offset && s.trim_rail == last.trim_rail;
        };
        if (index < 3 || !final_sample(samples[index - 2]) || final_sample(samples[index - 3]))
          fail("valid does not rise with the first calibrated code");

        for (size_t i = index; i < samples.size(); ++i)
          if (samples[i].trim_offset != last.trim_offset || samples[i].trim_rail != last.trim_rail) {
            fail("a trim changed after valid");
            break;
          }
        if (!samples.back().valid) fail("valid fell before enable");

        if (std::fabs(last.trim_offset - offset_ideal) > 1.0)
          fail("offset trim " + std::to_string(last.trim_offset) + " against " + std::to_string(offset_ideal));
        if (std::fabs(difference_error) * LSB_PER_SPAN_STEP > SPAN_BUDGET_LSB)
          fail("rail trim " + std::to_string(last.trim_rail) + " against " + std::to_string(rail_ideal));
      }
    } else if (valid_cycle >= 0) {
      fail("valid rose at cycle " + std::to_string(valid_cycle));
    }
    if (searches < test.least_searches) fail(std::to_string(searches) + " searches, too few for a restart");

    if (!quiet || case_failures)
      std::printf("%-18s valid %4d  rail %2d ideal %5.1f  offset %2d ideal %5.1f  span %+5.2f step  searches %d  %s\n",
                test.name.c_str(), valid_cycle < 0 ? -1 : valid_cycle - enable_cycle + 1, last.trim_rail,
                rail_ideal, last.trim_offset, offset_ideal, difference_error, searches,
                case_failures ? "failed" : "passed");
    failures += case_failures;
    failed_cases += case_failures != 0;
  }
};

Case with(const std::string& name, const std::function<void(Case&)>& change) {
  Case test;
  test.name = name;
  change(test);
  return test;
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);

  std::vector<Case> cases = {
      with("nominal", [](Case&) {}),
      with("span_high", [](Case& c) { c.model.span = 1.06; }),
      with("span_low", [](Case& c) { c.model.span = 0.94; }),
      with("offset_high", [](Case& c) { c.model.offset = 0.025; }),
      with("offset_low", [](Case& c) { c.model.offset = -0.025; }),
      with("rail_bottom", [](Case& c) { c.model.span = 1.16; }),
      with("rail_top", [](Case& c) { c.model.span = 0.84; }),
      with("span_offset", [](Case& c) { c.model.span = 1.08; c.model.offset = -0.02; }),
      with("noise", [](Case& c) { c.model.noise = 0.0005; }),
      with("noise_span_low", [](Case& c) { c.model.noise = 0.0005; c.model.span = 0.94; }),
      with("enable_drop", [](Case& c) { c.drop_at = 70; c.drop_for = 6; c.cycles = 400; }),
      with("enable_drop_late", [](Case& c) { c.drop_at = 112; c.drop_for = 3; c.cycles = 400; }),
      with("reference_missing", [](Case& c) {
        c.model.vref = 0.0;
        c.cycles = 2000;
        c.expect_valid = false;
        c.least_searches = 5;
      }),
      with("reference_high", [](Case& c) {
        c.model.vref = 1.6;
        c.cycles = 2000;
        c.expect_valid = false;
        c.least_searches = 5;
      }),
      with("comparator8_dead", [](Case& c) {
        c.model.middle_shift = 0.5;
        c.cycles = 2000;
        c.expect_valid = false;
        c.least_searches = 6;
      }),
      with("reference_late", [](Case& c) {
        c.reference_at = 150;
        c.timed = false;
        c.cycles = 600;
        c.least_searches = 4;
      }),
  };

  Bench bench;
  for (const Case& test : cases) bench.run(test);

  // the sweep is reported and not counted, since a few of its cases are expected outside one step
  Bench sweep;
  sweep.quiet = true;
  int sweep_cases = 0;
  for (int i = 0; i <= 30; ++i)
    for (int j = 0; j <= 6; ++j, ++sweep_cases)
      sweep.run(with("span " + std::to_string(85 + i) + "% offset " + std::to_string(10 * j - 30) + " mV", [&](Case& c) {
        c.model.span = 0.85 + 0.01 * i;
        c.model.offset = -0.03 + 0.01 * j;
        c.model.noise = 0.0005;
      }));
  std::printf("span and offset sweep with 0.5 mV noise: %d of %d cases failed\n", sweep.failed_cases, sweep_cases);
  std::printf("cycles to valid, worst case: %d\n", bench.worst_cycles);
  std::printf("failures = %d\n", bench.failures);
  return 0;
}
