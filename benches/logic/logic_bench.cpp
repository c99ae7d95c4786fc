#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <memory>
#include <random>
#include <set>
#include <string>
#include <vector>

#include "Vhokdroop_cal.h"
#include "Vhokdroop_cal_hokdroop_cal.h"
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

// Regulator, per 8 ns cycle, fitted to the rail-move deck's moves at ff. The pass device slews
// while the rail is more than LINEAR_RANGE low, then the loop settles with TAU_CYCLES, the time
// constant of a move up by one code. Larger moves up settle faster on transistors than here.
constexpr double TAU_CYCLES = 5.5;
constexpr double RISE_LIMIT = 0.06;
constexpr double LINEAR_RANGE = 0.020;
constexpr double SINK_SLEW = 0.018;
// the pass device cannot sink, so a downward move without the sink falls only at the array's current
constexpr double LEAK_SLEW = 0.0005;

// 1.14 us at 125 MHz, less the synchroniser and the output register that the circuit adds
constexpr int CYCLES_LIMIT = 135;

// the INL budget gives the span trim's resolution 0.17 LSB at the end transitions, which lie seven
// codes from mid-scale; one offset step is C_STEP / 25 of the ratio
constexpr double SPAN_BUDGET_LSB = 0.17;
constexpr double LSB_PER_SPAN_STEP = 7.0 * C_STEP / 25.0;

constexpr int OFFSET_NOMINAL = 29;
constexpr int RAIL_NOMINAL = 16;

// the span code's designed worth and sign come from the logic itself
using Logic = Vhokdroop_cal_hokdroop_cal;
constexpr int SPAN_NOMINAL = Logic::SPAN_NOMINAL;
constexpr int SPAN_STEP_CODES = static_cast<int32_t>(Logic::SPAN_STEP_CODES);
constexpr int SPAN_DIRECTION = static_cast<int32_t>(Logic::SPAN_DIRECTION);

// outermost span codes, the one that needs the highest rail code and the one that needs the lowest
constexpr int SPAN_RAISING = SPAN_DIRECTION > 0 ? 3 : 0;
constexpr int SPAN_LOWERING = 3 - SPAN_RAISING;

// change of the span factor for one span code, set in main so that one code is worth
// SPAN_STEP_CODES rail codes at the nominal thresholds
double span_step = 0.0;

double rail_voltage(double code) { return 1.20 + 0.4 * code / 31.0; }

struct Model {
  double vref = 1.200;
  double vrail = 1.680;
  double span = 1.0;
  double step_scale = 1.0;
  double offset = 0.0;
  double noise = 0.0;
  double middle_shift = 0.0;
  double high_shift = 0.0;

  // span fingers move each threshold in proportion to its distance from mid-scale
  double threshold(int k, double vcmp, int span_code) const {
    double spread = span - SPAN_DIRECTION * step_scale * span_step * (span_code - SPAN_NOMINAL);
    double base = 0.672 + spread * 0.014 * (k - 8) + offset + (k == 8 ? middle_shift : 0.0)
                  + (k == 15 ? high_shift : 0.0);
    // threshold sensitivity to the comparator rail, from the array's sweeps at tt
    double slope = 0.215 + (k - 1) * (0.57 - 0.215) / 14.0;
    return base + slope * (vcmp - 1.40);
  }

  // trim code that puts x exactly on a threshold for a sampled charge
  static double trim_for(double charge, double level) { return (charge / level - C_FIXED) / C_STEP; }

  double offset_ideal(double rail_code, int span_code) const {
    return trim_for(RAIL_MIDDLE * UNITS_RAIL, threshold(8, rail_voltage(rail_code), span_code));
  }

  double difference(double rail_code, int span_code) const {
    double vcmp = rail_voltage(rail_code);
    return trim_for(RAIL_HIGH * UNITS_RAIL, threshold(15, vcmp, span_code))
           - trim_for(RAIL_LOW * UNITS_RAIL, threshold(1, vcmp, span_code));
  }

  double span_error(double rail_code, int span_code) const {
    double vcmp = rail_voltage(rail_code);
    return (threshold(15, vcmp, span_code) - threshold(1, vcmp, span_code)) / threshold(8, vcmp, span_code)
           - (RAIL_HIGH - RAIL_LOW) / RAIL_MIDDLE;
  }

  // the span error rises with the rail code; a root beyond the search range gives its end
  double rail_ideal(int span_code) const {
    double low = -60.0, high = 90.0;
    if (span_error(low, span_code) > 0) return low;
    if (span_error(high, span_code) < 0) return high;
    for (int i = 0; i < 60; ++i) {
      double middle = 0.5 * (low + high);
      if ((span_error(middle, span_code) > 0) == (span_error(low, span_code) > 0)) low = middle;
      else high = middle;
    }
    return 0.5 * (low + high);
  }
};

double designed_span_step() {
  Model nominal;
  double target = nominal.rail_ideal(SPAN_NOMINAL) + SPAN_STEP_CODES;
  double low = 0.0, high = 1.0;
  for (int i = 0; i < 60; ++i) {
    Model narrowed;
    narrowed.span = 1.0 - 0.5 * (low + high);
    if (narrowed.rail_ideal(SPAN_NOMINAL) < target) low = 0.5 * (low + high);
    else high = 0.5 * (low + high);
  }
  return 0.5 * (low + high);
}

struct Regulator {
  double vcmp = 0.0;

  void advance(int code, bool sink, bool enabled) {
    if (!enabled) {
      vcmp = 0.0;
      return;
    }
    double target = rail_voltage(code);
    double low = target - vcmp;
    if (low > 0.0) {
      double rise = low * (1.0 - std::exp(-1.0 / TAU_CYCLES));
      if (low > LINEAR_RANGE) rise = std::max(rise, std::min(RISE_LIMIT, low - LINEAR_RANGE));
      vcmp += rise;
    } else {
      vcmp = std::max(target, vcmp - LEAK_SLEW);
    }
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
  int trim_offset, trim_rail, trim_span, selection;
  bool sink, valid, done;
};

struct Case {
  std::string name;
  Model model;
  int cycles = 300;
  int drop_at = -1;
  int drop_for = 0;
  int reference_at = -1;
  bool expect_valid = true;
  bool expect_failure = false;
  int expect_span = -1;
  int expect_rail = -1;
  bool expect_first_move = false;
  int least_searches = 0;
  bool timed = true;
  bool gated = true;
};

// settling of the comparator rail that each search needs, in volts
constexpr double ENDS_SETTLED = 0.003;
constexpr double MIDDLE_SETTLED = 0.001;

class Bench {
 public:
  int failures = 0;
  int failed_cases = 0;
  int late_cases = 0;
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
    int enable_cycle = 0, valid_cycle = -1, done_cycle = -1, searches = 0, previous_selection = 0;
    int search_samples = 0, first_move_rail = -1;
    std::set<std::string> search_faults;
    double worst_ends_error = 0.0, worst_middle_error = 0.0;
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
          done_cycle = -1;
          previous_selection = 0;
          worst_ends_error = worst_middle_error = 0.0;
          samples.clear();
        }
        drive(false);
      }
      Model model = test.model;
      if (test.reference_at >= 0 && cycle < test.reference_at) model.vref = 0.0;

      // rising edge, the gate stops the calibration clock once done is high
      bool gated = enable && !(test.gated && Outputs(top->outputs).done);
      drive(gated);
      Outputs now(top->outputs);

      if (!enable) {
        if (now.trim_offset != OFFSET_NOMINAL || now.trim_rail != RAIL_NOMINAL || now.trim_span != SPAN_NOMINAL
            || now.selection || now.sink || now.valid || now.done)
          fail("outputs not reset with enable low at cycle " + std::to_string(cycle));
        regulator.advance(now.trim_rail, false, false);
        continue;
      }

      // the previous sample's decisions reach the logic just after the edge
      std::copy(pending, pending + 3, captured);
      drive(gated);

      double vcmp = regulator.vcmp;
      double rail_error = vcmp - rail_voltage(now.trim_rail);
      double units_reference = UNITS_RAIL * now.mcal() + 2.0 * (now.ma() + now.mb() + now.mc()) + C_HALF * now.mq();
      double units_rail = now.mcal() ? 0.0 : UNITS_RAIL;
      double x = (model.vref * units_reference + model.vrail * units_rail)
                 / (C_FIXED + now.trim_offset * C_STEP);
      pending[0] = x + model.noise * gaussian(generator) > model.threshold(1, vcmp, now.trim_span);
      pending[1] = x + model.noise * gaussian(generator) > model.threshold(8, vcmp, now.trim_span);
      pending[2] = x + model.noise * gaussian(generator) > model.threshold(15, vcmp, now.trim_span);

      // a search sample must see the comparator rail settled at its code
      if (now.mcal() && !now.mq())
        worst_ends_error = std::max(worst_ends_error, std::fabs(rail_error));
      if (now.mcal() && now.mq()) worst_middle_error = std::max(worst_middle_error, std::fabs(rail_error));

      samples.push_back({now.trim_offset, now.trim_rail, now.trim_span, now.selection, now.sink, now.valid,
                         now.done});

      // every search, in every round, tries all six bits from the top one
      if (now.mcal() && !(previous_selection & 16)) {
        ++searches;
        search_samples = 0;
        if (searches == 2) first_move_rail = now.trim_rail;
        if (now.trim_offset != 32) search_faults.insert("a search began at code " + std::to_string(now.trim_offset));
      }
      if (now.mcal()) ++search_samples;
      else if ((previous_selection & 16) && search_samples != 12)
        search_faults.insert("a search took " + std::to_string(search_samples) + " samples");
      previous_selection = now.selection;
      if (now.valid && valid_cycle < 0) valid_cycle = cycle;
      if (now.done && done_cycle < 0) done_cycle = cycle;

      // falling edge
      drive(false);
      regulator.advance(now.trim_rail, now.sink, true);
    }

    for (const std::string& fault : search_faults) fail(fault);

    const Sample& last = samples.back();
    Model model = test.model;
    double rail_ideal = model.rail_ideal(last.trim_span);
    double offset_ideal = model.offset_ideal(last.trim_rail, last.trim_span);
    double difference_error = model.difference(last.trim_rail, last.trim_span)
                              - model.difference(rail_ideal, last.trim_span);
    int cycles = -1;

    if (test.expect_valid) {
      if (valid_cycle < 0) {
        fail("valid never rose");
      } else {
        cycles = valid_cycle - enable_cycle + 1;
        if (test.timed) {
          worst_cycles = std::max(worst_cycles, cycles);
          if (cycles > CYCLES_LIMIT) {
            fail("valid after " + std::to_string(cycles) + " cycles");
            ++late_cases;
          }
        }

        // a code leaves the output register two rising edges after its sample
        int index = valid_cycle - enable_cycle;
        auto final_sample = [&](const Sample& s) {
          return s.selection == 0 && s.trim_offset == last.trim_offset && s.trim_rail == last.trim_rail
                 && s.trim_span == last.trim_span;
        };
        if (index < 3 || !final_sample(samples[index - 2]) || final_sample(samples[index - 3]))
          fail("valid does not rise with the first calibrated code");

        for (size_t i = index; i < samples.size(); ++i)
          if (samples[i].trim_offset != last.trim_offset || samples[i].trim_rail != last.trim_rail
              || samples[i].trim_span != last.trim_span) {
            fail("a trim changed after valid");
            break;
          }
        if (!samples.back().valid) fail("valid fell before enable");

        if (std::fabs(last.trim_offset - offset_ideal) > 1.0)
          fail("offset trim " + std::to_string(last.trim_offset) + " against " + std::to_string(offset_ideal));
        if (std::fabs(difference_error) * LSB_PER_SPAN_STEP > SPAN_BUDGET_LSB)
          fail("rail trim " + std::to_string(last.trim_rail) + " against " + std::to_string(rail_ideal));
        if (test.expect_span >= 0 && last.trim_span != test.expect_span)
          fail("span code " + std::to_string(last.trim_span) + " against " + std::to_string(test.expect_span));
        if (worst_ends_error > ENDS_SETTLED)
          fail("end points searched " + std::to_string(1e3 * worst_ends_error) + " mV from the rail code");
        if (worst_middle_error > MIDDLE_SETTLED)
          fail("mid-scale searched " + std::to_string(1e3 * worst_middle_error) + " mV from the rail code");
      }
    } else if (valid_cycle >= 0) {
      fail("valid rose at cycle " + std::to_string(valid_cycle));
    }

    // a failed calibration ends after its second search round and then holds every output
    if (test.expect_failure) {
      if (done_cycle < 0) {
        fail("the calibration never ended");
      } else {
        const Sample& stop = samples[done_cycle - enable_cycle];
        for (size_t i = done_cycle - enable_cycle; i < samples.size(); ++i)
          if (samples[i].trim_offset != stop.trim_offset || samples[i].trim_rail != stop.trim_rail
              || samples[i].trim_span != stop.trim_span || samples[i].selection || samples[i].sink
              || samples[i].valid || !samples[i].done) {
            fail("outputs moved after the calibration failed");
            break;
          }
      }
      if (searches != 2) fail(std::to_string(searches) + " searches, a failed calibration takes two");
      if (test.expect_span >= 0 && last.trim_span != test.expect_span)
        fail("stopped at span code " + std::to_string(last.trim_span));
      if (test.expect_rail >= 0 && last.trim_rail != test.expect_rail)
        fail("stopped at rail code " + std::to_string(last.trim_rail));
      if (test.expect_first_move && last.trim_rail != first_move_rail)
        fail("stopped at rail code " + std::to_string(last.trim_rail) + ", not where the first move left it");
    }
    if (searches < test.least_searches) fail(std::to_string(searches) + " searches, too few for a restart");

    if (!quiet || case_failures)
      std::printf("%-22s valid %4d  span %d  rail %2d ideal %6.1f  offset %2d ideal %5.1f  span error %+6.2f step  "
                  "searches %2d  %s\n",
                  test.name.c_str(), cycles, last.trim_span, last.trim_rail, rail_ideal, last.trim_offset,
                  offset_ideal, difference_error, searches, case_failures ? "failed" : "passed");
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

// the span factor at which a span code needs a given rail code
double span_for(int span_code, double rail_code) {
  double low = 0.0, high = 3.0;
  for (int i = 0; i < 60; ++i) {
    Model model;
    model.span = 0.5 * (low + high);
    if (model.rail_ideal(span_code) > rail_code) low = model.span;
    else high = model.span;
  }
  return 0.5 * (low + high);
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  span_step = designed_span_step();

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
      with("comparator15_dead", [](Case& c) {
        c.model.high_shift = 0.5;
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

  // each span code, near the middle and near both ends of its rail range
  for (int code = 0; code < 4; ++code)
    for (double rail : {code == SPAN_RAISING ? 4.0 : 8.0, 15.5, code == SPAN_LOWERING ? 27.0 : 23.0})
      cases.push_back(with("span_code" + std::to_string(code) + "_rail" + std::to_string(int(rail)), [&](Case& c) {
        c.model.span = span_for(code, rail);
        c.model.noise = 0.0005;
        c.expect_span = code;
      }));

  // span steps off their designed worth, with the outermost codes
  for (double scale : {0.8, 1.2})
    for (int code : {SPAN_LOWERING, SPAN_RAISING})
      cases.push_back(with("step" + std::to_string(int(100 * scale)) + "_span_code" + std::to_string(code),
                           [&](Case& c) {
                             c.model.step_scale = scale;
                             c.model.span = span_for(code, 15.5);
                             c.model.noise = 0.0005;
                           }));

  // A span step much stronger than designed leaves the rail far from the first move's target but
  // within its range, which only the span budget catches.
  cases.push_back(with("step_strong_span_code" + std::to_string(SPAN_RAISING), [](Case& c) {
    int steps = std::abs(SPAN_RAISING - SPAN_NOMINAL);
    c.model.step_scale = 1.0 + 1.2 / steps;
    c.model.span = span_for(SPAN_NOMINAL, 3.0 - steps * SPAN_STEP_CODES);
    c.expect_valid = false;
    c.expect_failure = true;
    c.expect_span = SPAN_RAISING;
    c.expect_first_move = true;
  }));

  // spans beyond the rail range at the outermost span codes, failed with the clock running or stopped
  for (bool gated : {true, false}) {
    std::string clock = gated ? "" : "_clock_on";
    cases.push_back(with("too_wide" + clock, [&](Case& c) {
      c.model.span = span_for(SPAN_RAISING, -8.0);
      c.gated = gated;
      c.expect_valid = false;
      c.expect_failure = true;
      c.expect_span = SPAN_RAISING;
      c.expect_rail = 0;
    }));
    cases.push_back(with("far_too_wide" + clock, [&](Case& c) {
      c.model.span = span_for(SPAN_RAISING, -22.0);
      c.gated = gated;
      c.expect_valid = false;
      c.expect_failure = true;
      c.expect_first_move = true;
      c.expect_span = SPAN_RAISING;
      c.expect_rail = 0;
    }));
    cases.push_back(with("too_narrow" + clock, [&](Case& c) {
      c.model.span = span_for(SPAN_LOWERING, 39.0);
      c.gated = gated;
      c.expect_valid = false;
      c.expect_failure = true;
      c.expect_span = SPAN_LOWERING;
      c.expect_rail = 31;
    }));
    cases.push_back(with("far_too_narrow" + clock, [&](Case& c) {
      c.model.span = span_for(SPAN_LOWERING, 58.0);
      c.gated = gated;
      c.expect_valid = false;
      c.expect_failure = true;
      c.expect_first_move = true;
      c.expect_span = SPAN_LOWERING;
      c.expect_rail = 31;
    }));
  }

  Bench bench;
  for (const Case& test : cases) bench.run(test);

  // The sweeps are reported and not counted, since a few of their cases are expected outside one
  // step of span, but a late valid in any of them is a failure.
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

  Bench wide;
  wide.quiet = true;
  int wide_cases = 0;
  double span_widest = span_for(SPAN_RAISING, 3.0), span_narrowest = span_for(SPAN_LOWERING, 28.0);
  for (int i = 0; i <= 60; ++i, ++wide_cases)
    wide.run(with("span " + std::to_string(i), [&](Case& c) {
      c.model.span = span_narrowest + (span_widest - span_narrowest) * i / 60.0;
      c.model.noise = 0.0005;
    }));
  std::printf("span sweep over every span code with 0.5 mV noise: %d of %d cases failed\n", wide.failed_cases,
              wide_cases);

  int worst = std::max({bench.worst_cycles, sweep.worst_cycles, wide.worst_cycles});
  int late = sweep.late_cases + wide.late_cases;
  std::printf("cycles to valid, worst case: %d (limit %d)\n", worst, CYCLES_LIMIT);
  std::printf("failures = %d\n", bench.failures + late);
  return 0;
}
