#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "rinft_model.h"

namespace {

// REGISTERS
constexpr unsigned kCtrl = 0x0;
constexpr unsigned kStatus = 0x1;
constexpr unsigned kBand = 0x2;
constexpr unsigned kFine = 0x3;
constexpr unsigned kLockConfig = 0x4;
constexpr unsigned kCount = 0x5;
constexpr unsigned kStartConfig = 0x6;

constexpr uint16_t kEnable = 1u << 0;
constexpr uint16_t kStart = 1u << 6;
constexpr uint16_t kManual = 1u << 7;
constexpr uint16_t kGearFreeze = 2u << 8;

constexpr uint16_t kLocked = 1u << 0;
constexpr uint16_t kLockLost = 1u << 1;
constexpr uint16_t kCalibrationFailed = 1u << 2;
constexpr uint16_t kReferenceLost = 1u << 3;

// SEQUENCER STATES
enum State {
  kIdle = 0,
  kBiasSettle = 1,
  kBandSearch = 2,
  kMediumSearch = 3,
  kPhaseAlignment = 4,
  kPullIn = 5,
  kDcdlSearch = 6,
  kAcquisition = 7,
  kTracking = 8,
  kFailed = 9,
  kReferenceLostState = 10,
};

// TIMES AND LIMITS
constexpr double kReferencePs = 5000.0;
constexpr double kLockLimitNs = 20000.0;
constexpr double kT1T0LimitPs = 8.0;
constexpr double kLockWaitNs = 40000.0;   // longest wait for a lock that is not timed
constexpr int kQuietCycles = 4;           // halved prescaler cycles without a reference edge
constexpr int kSyncCycles = 3;            // synchroniser and edge detect ahead of that count

std::string format(const char *pattern, ...) {
  char text[512];
  va_list args;
  va_start(args, pattern);
  std::vsnprintf(text, sizeof text, pattern, args);
  va_end(args);
  return text;
}

std::string state_list(const std::vector<int> &states) {
  std::string text;
  for (int state : states)
    text += (text.empty() ? "" : " ") + std::to_string(state);
  return text;
}

uint16_t ctrl_word(int n, uint16_t flags) {
  return static_cast<uint16_t>(((n & 0x1f) << 1) | flags);
}

int program_count(int n) { return n >= 16 ? 4 : 3; }

// Every case collects its misses and a short note of its figures.
struct Result {
  std::vector<std::string> misses;
  std::string note;

  void miss(const std::string &reason) {
    if (misses.size() < 8)
      misses.push_back(reason);
  }
};

struct Codes {
  int band;
  int medium;
  int fine;
};

// MODEL WRAPPER
class Loop {
 public:
  Loop(const std::string &params, double celsius) {
    char error[512] = "";
    model_ = rinft_model_open(params.c_str(), error, sizeof error);
    if (!model_)
      throw std::runtime_error("cannot open the model with " + params + ": " + error);
    rinft_model_set_temperature(model_, celsius);
    rinft_model_set_reference(model_, 1, kReferencePs);
  }
  ~Loop() { rinft_model_close(model_); }
  Loop(const Loop &) = delete;
  Loop &operator=(const Loop &) = delete;

  uint16_t read(unsigned address) { return rinft_model_read(model_, address); }
  void write(unsigned address, uint16_t data) { rinft_model_write(model_, address, data); }
  void advance(double ns) { rinft_model_advance(model_, ns); }
  double now() { return rinft_model_time_ns(model_); }
  bool locked() { return rinft_model_locked(model_) != 0; }
  double t1_t0() { return rinft_model_t1_t0_ps(model_); }
  void temperature(double celsius) { rinft_model_set_temperature(model_, celsius); }
  void reference(bool present) { rinft_model_set_reference(model_, present ? 1 : 0, kReferencePs); }

  int state() { return (read(kStatus) >> 4) & 0xf; }
  Codes codes() {
    uint16_t band = read(kBand);
    return {band & 0x7, (band >> 8) & 0x7f, read(kFine) & 0x3f};
  }

  // Enable and control word first, then the start bit, as bring-up does.
  void start(int n, uint16_t flags = 0) {
    write(kCtrl, ctrl_word(n, kEnable | flags));
    write(kCtrl, ctrl_word(n, kEnable | flags | kStart));
  }

 private:
  rinft_model *model_ = nullptr;
};

// Waits for the lock pin, polling every 10 ns; returns the time of lock or a negative value.
// Every state the sequencer passes through is appended to states.
double wait_lock(Loop &loop, double limit_ns, std::vector<int> *states = nullptr) {
  double end = loop.now() + limit_ns;
  while (loop.now() < end) {
    loop.advance(10.0);
    if (states) {
      int state = loop.state();
      if (states->empty() || states->back() != state)
        states->push_back(state);
    }
    if (loop.locked())
      return loop.now();
  }
  return -1.0;
}

// Appends every sequencer state seen over a span, polled every 10 ns.
void record_states(Loop &loop, double span_ns, std::vector<int> &states) {
  for (double end = loop.now() + span_ns; loop.now() < end;) {
    loop.advance(10.0);
    int state = loop.state();
    if (states.empty() || states.back() != state)
      states.push_back(state);
  }
}

// Largest |T1 - T0| over a span once locked, with the lock pin checked every reference cycle.
double hold_lock(Loop &loop, double span_ns, Result &result, const char *where) {
  double largest = 0.0;
  bool dropped = false;
  for (double end = loop.now() + span_ns; loop.now() < end;) {
    loop.advance(kReferencePs * 1e-3);
    double error = loop.t1_t0();
    if (!std::isfinite(error)) {
      result.miss(format("T1 - T0 is not a number %s", where));
      return INFINITY;
    }
    largest = std::fmax(largest, std::fabs(error));
    if (!loop.locked() && !dropped) {
      result.miss(format("lock pin dropped at %.0f ns %s", loop.now(), where));
      dropped = true;
    }
  }
  if (largest > kT1T0LimitPs)
    result.miss(format("largest |T1 - T0| %.2f ps %s, limit 8 ps", largest, where));
  return largest;
}

void expect_tracking(Loop &loop, Result &result, const char *where) {
  uint16_t status = loop.read(kStatus);
  int state = (status >> 4) & 0xf;
  if (!(status & kLocked))
    result.miss(format("status locked bit clear %s", where));
  if (status & (kLockLost | kCalibrationFailed | kReferenceLost))
    result.miss(format("status 0x%04x has a fault flag %s", status, where));
  if (state != kTracking)
    result.miss(format("sequencer state %d %s, expected 8 (tracking)", state, where));
}

// CASE 1: COLD START
Result cold_start(const std::string &folder, int n) {
  Result result;
  Loop loop(folder + "/nominal.params", 27.0);
  double started = loop.now();
  loop.start(n);

  double lock = wait_lock(loop, kLockWaitNs);
  if (lock < 0) {
    result.miss(format("no lock within %.0f us", kLockWaitNs * 1e-3));
    return result;
  }
  double lock_us = (lock - started) * 1e-3;
  if (lock_us > kLockLimitNs * 1e-3)
    result.miss(format("locked after %.2f us, limit 20 us", lock_us));

  double largest = hold_lock(loop, 5000.0, result, "over 5 us after lock");
  expect_tracking(loop, result, "5 us after lock");
  result.note = format("locked after %.2f us, largest |T1 - T0| %.2f ps", lock_us, largest);
  return result;
}

// CASE 2: CALIBRATION THAT CANNOT SUCCEED
// Injection is not on the model's interface, so the sequencer state stands for it: none of
// phase alignment to tracking (states 4 to 8) may be reached.
Result calibration_fails(const std::string &params, int n) {
  Result result;
  Loop loop(params, 27.0);
  loop.start(n);

  std::set<int> seen;
  bool ever_locked = false;
  for (double end = loop.now() + kLockWaitNs; loop.now() < end;) {
    loop.advance(10.0);
    uint16_t status = loop.read(kStatus);
    seen.insert((status >> 4) & 0xf);
    if (loop.locked() || (status & kLocked))
      ever_locked = true;
  }
  uint16_t status = loop.read(kStatus);
  int state = (status >> 4) & 0xf;

  if (!(status & kCalibrationFailed))
    result.miss(format("calibration failed not set after %.0f us (status 0x%04x)",
                       kLockWaitNs * 1e-3, status));
  if (state != kFailed)
    result.miss(format("sequencer state %d at the end, expected 9 (failed)", state));
  if (ever_locked)
    result.miss("locked was set");
  for (int injecting = kPhaseAlignment; injecting <= kTracking; ++injecting)
    if (seen.count(injecting))
      result.miss(format("sequencer reached state %d, where the select pulse is enabled", injecting));
  result.note = format("status 0x%04x", status);
  return result;
}

// CASE 2B: TARGET OUT OF REACH AFTER THE SEARCHES
// The bank and medium searches pass, but the DACs cannot reach the control word. The loop must
// end in calibration failed or lock lost, and the lock pin and the locked bit must never be set,
// however the comparator's signs balance. Polled every reference cycle.
Result out_of_reach(const std::string &params, int n) {
  Result result;
  Loop loop(params, 27.0);
  loop.start(n);

  bool ever_locked = false;
  double largest = 0.0;
  for (double end = loop.now() + kLockWaitNs; loop.now() < end;) {
    loop.advance(kReferencePs * 1e-3);
    uint16_t status = loop.read(kStatus);
    if (loop.locked() || (status & kLocked)) {
      if (!ever_locked)
        result.miss(format("locked at %.2f us with T1 - T0 at %.1f ps", loop.now() * 1e-3, loop.t1_t0()));
      ever_locked = true;
    }
    if (((status >> 4) & 0xf) >= kPhaseAlignment && ((status >> 4) & 0xf) <= kTracking)
      largest = std::fmax(largest, std::fabs(loop.t1_t0()));
  }
  uint16_t status = loop.read(kStatus);
  int state = (status >> 4) & 0xf;
  if (!(status & (kCalibrationFailed | kLockLost)))
    result.miss(format("neither calibration failed nor lock lost after %.0f us (status 0x%04x, state %d)",
                       kLockWaitNs * 1e-3, status, state));
  if ((status & kCalibrationFailed) && state != kFailed)
    result.miss(format("calibration failed with the sequencer in state %d, expected 9", state));
  result.note = format("status 0x%04x, largest |T1 - T0| %.1f ps while injecting", status, largest);
  return result;
}

// CASE 3: TEMPERATURE RAMP
// Each code change seen between two polls is one tracker decision, because polls are 5 ns
// apart and T1 decisions come every second logic cycle (20 ns).
Result temperature_ramp(const std::string &params) {
  Result result;
  const int n = 16;
  Loop loop(params, -40.0);
  loop.start(n);
  if (wait_lock(loop, kLockWaitNs) < 0) {
    result.miss("no lock at -40 C");
    return result;
  }
  loop.advance(5000.0);

  const double half_ns = 1.0e6;
  const double poll_ns = 5.0;
  double origin = loop.now();
  Codes last = loop.codes();
  int band = last.band;

  int carries_up = 0, carries_down = 0, bad_steps = 0;
  int carry_direction = 0;          // direction of the carry still in single steps, 0 when none
  double carry_last_step = 0.0;
  int carry_steps = 0;
  double last_carry = -1.0;
  double largest = 0.0;
  int drops = 0;
  bool was_locked = true;

  for (double elapsed = 0.0; elapsed < 2.0 * half_ns;) {
    loop.advance(poll_ns);
    elapsed = loop.now() - origin;
    double fraction = elapsed < half_ns ? elapsed / half_ns : 2.0 - elapsed / half_ns;
    double celsius = -40.0 + 165.0 * std::fmin(std::fmax(fraction, 0.0), 1.0);
    loop.temperature(celsius);

    largest = std::fmax(largest, std::fabs(loop.t1_t0()));
    Codes now = loop.codes();
    bool is_locked = loop.locked();
    if (was_locked && !is_locked && ++drops == 1)
      result.miss(format("lock pin dropped %.2f us into the ramp (%.1f C) at medium %d fine %d, "
                         "%.0f ns after the last carry", elapsed * 1e-3, celsius, now.medium, now.fine,
                         last_carry < 0 ? -1.0 : elapsed - last_carry));
    was_locked = is_locked;

    if (now.band != band) {
      result.miss(format("bank changed from %d to %d at %.1f us", band, now.band, elapsed * 1e-3));
      band = now.band;
    }

    int medium_step = now.medium - last.medium;
    int fine_step = now.fine - last.fine;
    if (medium_step != 0 || fine_step != 0) {
      bool carry_up = medium_step == 1 && last.fine == 63 && now.fine == 32;
      bool carry_down = medium_step == -1 && last.fine == 0 && now.fine == 32;
      bool single = medium_step == 0 && std::abs(fine_step) == 1;

      if (carry_up || carry_down) {
        carry_up ? ++carries_up : ++carries_down;
        carry_direction = carry_up ? 1 : -1;
        carry_last_step = elapsed;
        carry_steps = 0;
        last_carry = elapsed;
      } else if (!single) {
        ++bad_steps;
        bool after_carry = carry_direction != 0;
        carry_direction = 0;
        result.miss(format("step from medium %d fine %d to medium %d fine %d at %.3f us%s",
                           last.medium, last.fine, now.medium, now.fine, elapsed * 1e-3,
                           after_carry ? ", after a carry" : ""));
      } else if (carry_direction != 0) {
        // Single steps on every decision until the first step back, none in the two decisions
        // right after the carry (about 40 ns).
        if (carry_steps == 0 && elapsed - last_carry < 45.0)
          result.miss(format("fine step %.0f ns after the carry at %.3f us, within the two ignored "
                             "decisions", elapsed - last_carry, last_carry * 1e-3));
        if (fine_step != carry_direction) {
          carry_direction = 0;
        } else {
          carry_last_step = elapsed;
          ++carry_steps;
        }
      }
      last = now;
    }

    // The tracker ignores two decisions after a carry while the DACs settle, so the third must
    // step. A later pause of more than one decision ends the single steps, because a reversal
    // may be taken into the fraction without a step.
    if (carry_direction != 0 && elapsed - carry_last_step > (carry_steps == 0 ? 70.0 : 30.0)) {
      if (carry_steps == 0)
        result.miss(format("no fine step in the third decision after the carry at %.3f us",
                           carry_last_step * 1e-3));
      carry_direction = 0;
    }
  }

  uint16_t status = loop.read(kStatus);
  if (drops > 1)
    result.miss(format("%d lock pin drops in all", drops));
  if (status & kLockLost)
    result.miss("lock lost set after the ramp");
  if (carries_up == 0)
    result.miss("no carry up from fine 63");
  if (carries_down == 0)
    result.miss("no carry down from fine 0");
  result.note = format("%d carries up, %d down, %d other steps, largest |T1 - T0| %.2f ps",
                       carries_up, carries_down, bad_steps, largest);
  if (!result.misses.empty())
    result.miss(result.note);
  return result;
}

// CASE 3B: DCDL DRIFT FROM A HOT START
// The DCDL's delay grows with temperature more than the ring's period, so a code stored at
// 125 C must rise by more than the fine range holds as the die cools. The code must then carry
// into the coarse code, one coarse step a carry, and the loop must stay within the
// specification's |T1 - T0| throughout.
Result dcdl_drift_hot_start(const std::string &params) {
  Result result;
  const int n = 16;
  const double limit_ps = 8.0;
  Loop loop(params, 125.0);
  loop.start(n);
  if (wait_lock(loop, kLockWaitNs) < 0) {
    result.miss("no lock at 125 C");
    return result;
  }
  loop.advance(5000.0);

  const double half_ns = 1.0e6;
  const double poll_ns = 5.0;
  double origin = loop.now();
  auto dcdl = [&loop]() { return (loop.read(kFine) >> 6) & 0x1ff; };
  int last = dcdl();
  int stored = last;
  int carries = 0, drops = 0;
  double largest = 0.0;
  bool was_locked = true;

  for (double elapsed = 0.0; elapsed < 2.0 * half_ns;) {
    loop.advance(poll_ns);
    elapsed = loop.now() - origin;
    double fraction = elapsed < half_ns ? elapsed / half_ns : 2.0 - elapsed / half_ns;
    double celsius = 125.0 - 165.0 * std::fmin(std::fmax(fraction, 0.0), 1.0);
    loop.temperature(celsius);

    bool is_locked = loop.locked();
    if (was_locked && !is_locked)
      ++drops;
    was_locked = is_locked;
    if (is_locked && std::fabs(loop.t1_t0()) > largest) {
      if (largest <= limit_ps && std::fabs(loop.t1_t0()) > limit_ps)
        result.miss(format("|T1 - T0| passed %.0f ps at %.1f C, DCDL code %d/%d", limit_ps, celsius,
                           dcdl() >> 5, dcdl() & 31));
      largest = std::fabs(loop.t1_t0());
    }

    int now = dcdl();
    if (now >> 5 != last >> 5) {
      bool up = (now >> 5) == (last >> 5) + 1 && (last & 31) == 31 && (now & 31) == 21;
      bool down = (now >> 5) == (last >> 5) - 1 && (last & 31) == 0 && (now & 31) == 10;
      if (up || down)
        ++carries;
      else
        result.miss(format("DCDL code went from %d/%d to %d/%d at %.1f C, not a carry", last >> 5, last & 31,
                           now >> 5, now & 31, celsius));
    }
    last = now;
  }

  if (drops > 0)
    result.miss(format("%d lock pin drops", drops));
  if (carries == 0)
    result.miss("no carry of the DCDL code");
  result.note = format("DCDL code %d/%d at lock, %d carries, %d/%d at the end, largest |T1 - T0| %.2f ps",
                       stored >> 5, stored & 31, carries, last >> 5, last & 31, largest);
  if (!result.misses.empty())
    result.miss(result.note);
  return result;
}

// CASE 4: LOSS OF LOCK WITH BOTH DACS AT ONE END
// Heating walks the frozen bank's codes down to medium 0 and fine 0, and at 125 C the target
// is 3 ps of period out of reach. Lock must hold until the DACs reach the end, drop there,
// and stay lost.
Result lock_loss_at_end(const std::string &folder) {
  Result result;
  const int n = 16;
  Loop loop(folder + "/dac_end.params", -40.0);
  loop.start(n);
  if (wait_lock(loop, kLockWaitNs) < 0) {
    result.miss("no lock at -40 C");
    return result;
  }
  loop.advance(5000.0);
  int band = loop.codes().band;

  const double ramp_ns = 4.0e6;
  double origin = loop.now();
  double at_end = -1.0, lost_at_end = -1.0;
  int early_drops = 0;
  bool was_locked = true;
  Codes codes{};
  while (loop.now() - origin < ramp_ns) {
    loop.advance(5.0);
    double elapsed = loop.now() - origin;
    double celsius = -40.0 + 165.0 * std::fmin(elapsed / ramp_ns, 1.0);
    loop.temperature(celsius);
    codes = loop.codes();
    bool is_locked = loop.locked();
    bool end = (codes.medium == 0 && codes.fine == 0) || (codes.medium == 127 && codes.fine == 63);
    if (end && at_end < 0)
      at_end = elapsed;
    if (was_locked && !is_locked) {
      if (at_end < 0 && ++early_drops == 1)
        result.miss(format("lock pin dropped %.2f us into the ramp (%.1f C) at medium %d fine %d, "
                           "before the DACs reached an end", elapsed * 1e-3, celsius, codes.medium,
                           codes.fine));
      if (at_end >= 0 && lost_at_end < 0)
        lost_at_end = elapsed;
    }
    was_locked = is_locked;
  }
  if (early_drops > 1)
    result.miss(format("%d lock pin drops before the end", early_drops));
  if (at_end < 0) {
    result.miss(format("DACs never reached an end up to 125 C (medium %d, fine %d)", codes.medium,
                       codes.fine));
    return result;
  }
  if (lost_at_end < 0 && !was_locked)
    lost_at_end = at_end;
  if (lost_at_end < 0)
    result.miss(format("lock pin never dropped in the %.1f us after the DACs reached an end",
                       (ramp_ns - at_end) * 1e-3));
  else if (lost_at_end - at_end > 100.0)
    result.miss(format("lock pin dropped %.0f ns after the DACs reached an end", lost_at_end - at_end));

  // At 125 C
  loop.advance(2000.0);
  uint16_t status = loop.read(kStatus);
  codes = loop.codes();
  if (!(status & kLockLost))
    result.miss(format("lock lost not set at 125 C (status 0x%04x)", status));
  if (status & kLocked)
    result.miss("status locked bit set at 125 C");
  if (loop.locked())
    result.miss("lock pin set at 125 C");
  if (codes.band != band)
    result.miss("bank changed");
  if (codes.medium != 0 || codes.fine != 0)
    result.miss(format("codes at 125 C are medium %d fine %d, not both 0", codes.medium, codes.fine));
  result.note = format("DACs at an end %.1f us into the ramp, lock pin dropped %.0f ns later",
                       at_end * 1e-3, lost_at_end - at_end);
  return result;
}

// CASE 5: REFERENCE OUTAGE FROM -40 C, RETURN AT 125 C
Result reference_return(const std::string &folder) {
  Result result;
  const int n = 18;
  const int m = program_count(n);
  Loop loop(folder + "/nominal.params", -40.0);
  loop.start(n);
  if (wait_lock(loop, kLockWaitNs) < 0) {
    result.miss("no lock at -40 C");
    return result;
  }
  loop.advance(2000.0);
  int band = loop.codes().band;

  // Outage
  // A register write ends on the clk_ctl rise that samples it, so the reference stopped right
  // after one has its last edge there. A halved prescaler cycle holds two prescaler cycles of
  // four or five ring periods. The four quiet cycles are counted once the last clk_ctl edge
  // has crossed into the div_half domain; at the fastest bands clk_ctl edges come only 2.5
  // div_half cycles apart, so no shorter count from the edge itself could tell an outage.
  double ring_ps = kReferencePs / n;
  double deadline_ns = (kQuietCycles + kSyncCycles) * 10.0 * ring_ps * 1e-3;
  double mean_cycle_ns = 2.0 * kReferencePs * 1e-3 / m;
  loop.write(kLockConfig, loop.read(kLockConfig));
  double stopped = loop.now();
  loop.reference(false);
  double cleared = -1.0;
  bool reference_lost_seen = false;
  bool relocked = false;
  bool heated = false;
  while (loop.now() - stopped < 2000.0) {
    loop.advance(0.5);
    if (!loop.locked() && cleared < 0)
      cleared = loop.now() - stopped;
    if (cleared >= 0 && loop.locked() && !relocked) {
      result.miss(format("lock pin set again %.1f ns into the outage", loop.now() - stopped));
      relocked = true;
    }
    if (loop.read(kStatus) & kReferenceLost)
      reference_lost_seen = true;
    if (!heated && loop.now() - stopped >= 1000.0) {
      loop.temperature(125.0);
      heated = true;
    }
  }
  if (cleared < 0)
    result.miss("lock pin still set 2 us into the outage");
  else if (cleared > deadline_ns)
    result.miss(format("lock pin cleared %.2f ns (%.1f halved prescaler cycles) after the last "
                       "logic clock edge, limit %d cycles (%.2f ns)", cleared,
                       cleared / mean_cycle_ns, kQuietCycles + kSyncCycles, deadline_ns));

  // Return
  int before_return = loop.state();
  loop.reference(true);
  double returned = loop.now();
  std::vector<int> states;
  int gate_count = -1;
  double lock = -1.0;
  while (loop.now() - returned < kLockWaitNs) {
    loop.advance(5.0);
    uint16_t status = loop.read(kStatus);
    int state = (status >> 4) & 0xf;
    if (status & kReferenceLost)
      reference_lost_seen = true;
    if (!states.empty() && states.back() == kMediumSearch && state >= kPhaseAlignment &&
        state <= kTracking && gate_count < 0)
      gate_count = loop.read(kCount);
    if (states.empty() || states.back() != state)
      states.push_back(state);
    if (loop.codes().band != band) {
      result.miss(format("bank changed from %d after the return", band));
      band = loop.codes().band;
    }
    if (loop.locked()) {
      lock = loop.now() - returned;
      break;
    }
  }
  if (!reference_lost_seen)
    result.miss("status never showed reference lost");
  if (!(loop.read(kStatus) & kLockLost))
    result.miss("lock lost not set after the outage");

  // Only the medium search and injection states after the return, medium search first
  size_t first = 0;
  while (first < states.size() &&
         (states[first] == before_return || states[first] == kReferenceLostState))
    ++first;
  if (first == states.size() || states[first] != kMediumSearch)
    result.miss("sequencer did not restart at the medium search (states " + state_list(states) + ")");
  for (size_t index = first; index < states.size(); ++index)
    if (int state = states[index];
        state == kIdle || state == kBiasSettle || state == kBandSearch || state == kFailed) {
      result.miss("sequencer passed state " + std::to_string(state) + " after the return (states " +
                  state_list(states) + ")");
      break;
    }

  // A quarter period a reference cycle is 1/(4N) of the count 64 M.
  double gate = 64.0 * m / (4.0 * n);
  if (gate_count < 0)
    result.miss("never left the medium search for injection");
  else if (std::fabs(gate_count - 64.0 * m) >= gate)
    result.miss(format("injection after a count of %d, target %d, error must be below %.2f",
                       gate_count, 64 * m, gate));

  if (lock < 0) {
    result.miss(format("no lock within %.0f us of the return", kLockWaitNs * 1e-3));
    return result;
  }
  if (lock > kLockLimitNs)
    result.miss(format("locked %.2f us after the return, limit 20 us", lock * 1e-3));
  double largest = hold_lock(loop, 2000.0, result, "over 2 us after relock");
  result.note = format("lock pin cleared %.2f ns into the outage, states %s after the return, count "
                       "%d at injection, relocked after %.2f us, largest |T1 - T0| %.2f ps", cleared,
                       state_list(states).c_str(), gate_count, lock * 1e-3, largest);
  if (!result.misses.empty())
    result.miss(result.note);
  return result;
}

// CASE 6: ENABLE CLEARED AND SET AGAIN
// The bias enable is not on the model's interface; the idle state and the lock pin stand for
// it, and a restart must pass bias settle again.
Result enable_restart(const std::string &folder) {
  Result result;
  const int n = 16;
  Loop loop(folder + "/nominal.params", 27.0);
  loop.start(n);
  if (wait_lock(loop, kLockWaitNs) < 0) {
    result.miss("no first lock");
    return result;
  }
  loop.advance(2000.0);

  loop.write(kCtrl, ctrl_word(n, 0));
  loop.advance(30.0);
  if (loop.read(kCtrl) & kEnable)
    result.miss("enable still reads 1");
  for (double end = loop.now() + 2000.0; loop.now() < end;) {
    loop.advance(10.0);
    int state = loop.state();
    if (state != kIdle) {
      result.miss(format("sequencer state %d with enable clear, expected 0 (idle)", state));
      break;
    }
    if (loop.locked() || (loop.read(kStatus) & kLocked)) {
      result.miss("locked with enable clear");
      break;
    }
  }

  double started = loop.now();
  loop.start(n);
  std::vector<int> states;
  double lock = wait_lock(loop, kLockWaitNs, &states);
  if (lock < 0) {
    result.miss("no lock after enable was set again (states " + state_list(states) + ")");
    return result;
  }
  double lock_us = (lock - started) * 1e-3;
  if (lock_us > kLockLimitNs * 1e-3)
    result.miss(format("relocked after %.2f us, limit 20 us", lock_us));
  bool settled = false, searched = false;
  for (int state : states) {
    settled |= state == kBiasSettle;
    searched |= state == kBandSearch;
  }
  if (!settled || !searched)
    result.miss("restart skipped bias settle or band search (states " + state_list(states) + ")");

  double largest = hold_lock(loop, 2000.0, result, "over 2 us after relock");
  expect_tracking(loop, result, "after relock");
  result.note = format("relocked after %.2f us, largest |T1 - T0| %.2f ps", lock_us, largest);
  return result;
}

// CASE 7: REGISTERS
Result registers(const std::string &folder) {
  Result result;
  const int n = 16;
  Loop loop(folder + "/nominal.params", 27.0);

  // Unused addresses
  for (unsigned address = 0x7; address <= 0xf; ++address) {
    loop.write(address, 0xffff);
    if (uint16_t value = loop.read(address))
      result.miss(format("address 0x%x reads 0x%04x", address, value));
  }

  // Lock configuration read and write
  uint16_t lock_config = loop.read(kLockConfig);
  loop.write(kLockConfig, 0x1555);
  if ((loop.read(kLockConfig) & 0x3fff) != 0x1555)
    result.miss(format("lockcfg reads 0x%04x after 0x1555 was written", loop.read(kLockConfig)));
  loop.write(kLockConfig, lock_config);

  // Start counts read and write
  uint16_t start_config = loop.read(kStartConfig);
  if (start_config != 0x1008)
    result.miss(format("startcfg reads 0x%04x after reset, expected 0x1008", start_config));
  loop.write(kStartConfig, 0xa53c);
  if (loop.read(kStartConfig) != 0xa53c)
    result.miss(format("startcfg reads 0x%04x after 0xa53c was written", loop.read(kStartConfig)));
  loop.write(kStartConfig, start_config);

  loop.start(n);
  if (loop.read(kCtrl) & kStart)
    result.miss("start reads 1");
  if (wait_lock(loop, kLockWaitNs) < 0) {
    result.miss("no lock");
    return result;
  }
  loop.advance(2000.0);

  // Read-only fields
  uint16_t count = loop.read(kCount);
  loop.write(kCount, static_cast<uint16_t>(~count));
  if (loop.read(kCount) == static_cast<uint16_t>(~count))
    result.miss("count took a write");
  loop.write(kStatus, 0xffff ^ kLocked);
  expect_tracking(loop, result, "after a write to status");

  // Codes are not taken outside manual mode
  Codes before = loop.codes();
  int dcdl = (loop.read(kFine) >> 6) & 0x1ff;
  int other_band = (before.band + 4) & 7;
  int other_medium = (before.medium + 64) & 0x7f;
  int other_fine = (before.fine + 20) & 0x3f;
  int other_dcdl = dcdl ^ 0x1ff;
  loop.write(kBand, static_cast<uint16_t>((other_medium << 8) | other_band));
  loop.write(kFine, static_cast<uint16_t>((other_dcdl << 6) | other_fine));
  loop.advance(20.0);
  Codes after = loop.codes();
  int dcdl_after = (loop.read(kFine) >> 6) & 0x1ff;
  if (after.band != before.band || std::abs(after.medium - before.medium) > 1 ||
      std::abs(after.fine - before.fine) > 1)
    result.miss(format("automatic mode took a code write: band %d medium %d fine %d became %d %d %d",
                       before.band, before.medium, before.fine, after.band, after.medium, after.fine));
  if (std::abs(dcdl_after - dcdl) > 1)
    result.miss(format("DCDL code %d became %d after a write", dcdl, dcdl_after));

  // A manual start with frozen codes takes 0x2 and 0x3 and skips the searches. The codes
  // written above in automatic mode must not be among them.
  std::vector<int> states;
  loop.start(n, kManual | kGearFreeze);
  record_states(loop, 3000.0, states);
  after = loop.codes();
  if (after.band == other_band && after.medium == other_medium && after.fine == other_fine)
    result.miss("a manual start took the codes written in automatic mode");

  loop.write(kBand, static_cast<uint16_t>((66 << 8) | 3));
  loop.write(kFine, static_cast<uint16_t>((other_dcdl << 6) | 32));
  dcdl_after = (loop.read(kFine) >> 6) & 0x1ff;
  if (dcdl_after == other_dcdl && other_dcdl != dcdl)
    result.miss("DCDL code took a write in manual mode");
  loop.start(n, kManual | kGearFreeze);
  record_states(loop, 3000.0, states);
  after = loop.codes();
  if (after.band != 3 || after.medium != 66 || after.fine != 32)
    result.miss(format("manual start runs band %d medium %d fine %d after 3 66 32 were written",
                       after.band, after.medium, after.fine));
  for (int state : states)
    if (state == kBandSearch || state == kMediumSearch) {
      result.miss("manual start searched (states " + state_list(states) + ")");
      break;
    }

  // Released, the loop locks from the manual codes
  double started = loop.now();
  loop.write(kCtrl, ctrl_word(n, kEnable | kManual));
  double lock = wait_lock(loop, kLockWaitNs);
  if (lock < 0)
    result.miss("no lock from manual codes");
  else if (lock - started > kLockLimitNs)
    result.miss(format("locked %.2f us after the manual codes were released", (lock - started) * 1e-3));
  if (loop.codes().band != 3)
    result.miss(format("manual band moved to %d", loop.codes().band));

  // Control words out of range
  const int refused[] = {0, 13, 19, 31};
  for (int word : refused) {
    loop.start(word);
    loop.advance(2000.0);
    uint16_t status = loop.read(kStatus);
    if (!(status & kCalibrationFailed))
      result.miss(format("control word %d not refused (status 0x%04x)", word, status));
    if (loop.locked() || (status & kLocked))
      result.miss(format("locked with control word %d", word));
  }

  // A valid start after a refusal
  started = loop.now();
  loop.start(n);
  lock = wait_lock(loop, kLockWaitNs);
  if (lock < 0)
    result.miss("no lock from a valid start after a refused control word");
  else if (loop.read(kStatus) & kCalibrationFailed)
    result.miss("calibration failed still set after a valid start locked");
  result.note = lock < 0 ? "" : format("relocked after %.2f us", (lock - started) * 1e-3);
  return result;
}

}  // namespace

int main(int argc, char **argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: %s CASE_FOLDER\n", argv[0]);
    return 2;
  }
  const std::string folder = argv[1];

  struct Case {
    std::string name;
    Result (*run)(const std::string &, int);
    std::string params;
    int n;
  };
  auto cold = [](const std::string &folder, int n) { return cold_start(folder, n); };
  auto fails = [](const std::string &params, int n) { return calibration_fails(params, n); };
  auto reach = [](const std::string &params, int n) { return out_of_reach(params, n); };
  auto ramp = [](const std::string &params, int) { return temperature_ramp(params); };
  auto drift = [](const std::string &params, int) { return dcdl_drift_hot_start(params); };
  auto end = [](const std::string &folder, int) { return lock_loss_at_end(folder); };
  auto outage = [](const std::string &folder, int) { return reference_return(folder); };
  auto enable = [](const std::string &folder, int) { return enable_restart(folder); };
  auto regs = [](const std::string &folder, int) { return registers(folder); };

  const std::vector<Case> cases = {
      {"cold_start_n14", cold, folder, 14},
      {"cold_start_n15", cold, folder, 15},
      {"cold_start_n16", cold, folder, 16},
      {"cold_start_n17", cold, folder, 17},
      {"cold_start_n18", cold, folder, 18},
      {"calibration_n19", fails, folder + "/nominal.params", 19},
      {"calibration_n13", fails, folder + "/nominal.params", 13},
      {"calibration_bands_miss", fails, folder + "/bands_miss.params", 16},
      {"reach_short_dac_end", reach, folder + "/reach_short.params", 16},
      {"false_lock_beyond_capture", reach, folder + "/beyond_capture.params", 16},
      {"temperature_ramp", ramp, folder + "/nominal.params", 0},
      {"temperature_ramp_slow_settle", ramp, folder + "/slow_settle.params", 0},
      {"temperature_ramp_dcdl_drift", ramp, folder + "/ramp_drift.params", 0},
      {"dcdl_drift_hot_start", drift, folder + "/dcdl_drift.params", 0},
      {"lock_loss_dac_end", end, folder, 0},
      {"reference_return", outage, folder, 0},
      {"enable_restart", enable, folder, 0},
      {"registers", regs, folder, 0},
  };

  int failures = 0;
  for (const Case &item : cases) {
    Result result;
    try {
      result = item.run(item.params, item.n);
    } catch (const std::exception &error) {
      std::fprintf(stderr, "%s: %s\n", item.name.c_str(), error.what());
      return 2;
    }
    if (result.misses.empty()) {
      std::printf("PASS %s%s\n", item.name.c_str(),
                  result.note.empty() ? "" : (" (" + result.note + ")").c_str());
    } else {
      ++failures;
      std::string reasons;
      for (const std::string &miss : result.misses)
        reasons += (reasons.empty() ? "" : "; ") + miss;
      std::printf("FAIL %s: %s\n", item.name.c_str(), reasons.c_str());
    }
    std::fflush(stdout);
  }

  std::printf("failures = %d\n", failures);
  std::printf("cases = %zu\n", cases.size());
  return 0;
}
