#include "Vpll_logic.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <memory>
#include <random>
#include <sstream>
#include <string>
#include <vector>

namespace {

constexpr double reference_hz = 245.76e6;
constexpr double reference_period = 1.0 / reference_hz;
constexpr double clock_period = 2.0 * reference_period;

// each side of the differential filter, as in circuits/filter.spice
constexpr double filter_r = 11.7e3;
constexpr double filter_c1 = 30e-12;
constexpr double filter_c2 = 1.9e-12;
// the PFD delivers about this many times the pump's nominal charge per radian (2.29 at ss_hot)
constexpr double charge_gain = 2.3;
constexpr double preset_r = 5e3;
constexpr double vd_centre = -0.4;
constexpr double vd_low = -0.8;
constexpr double vd_high = 0.0;
constexpr double trip_lo = -0.65;
constexpr double trip_hi = -0.12;
// a PFD pulse this long marks a loop still pulling in, for the bench's own checks
constexpr double long_pulse = 500e-12;
constexpr double settled_error = 20e-12;
constexpr double oscillator_start = 30e-9;
// least number of clk cycles that pump_en must lead run at a release (bench/pump_lead.sp)
constexpr int pump_lead_least = 12;
constexpr double substep = 0.5e-9;

// reset values of the registers
constexpr int band_reset = 64;
constexpr int dac_reset = 32;
constexpr int pump_reset = 3;

enum Address { CTRL = 0, PUMP = 1, BAND = 2, DAC_P1 = 3, DAC_P2 = 4, DAC_N1 = 5, DAC_N2 = 6, STATUS = 7 };
enum Ctrl { START = 1, STANDBY = 2, TRACK = 4, N31 = 8, SEARCH = 16 };

struct BandTable {
    std::string name;
    double kvco = 0.0;
    double coefficients[3] = {0.0, 0.0, 0.0};

    double frequency(int code) const {
        double inverse_square = coefficients[0] + coefficients[1] * code + coefficients[2] * code * code;
        return 1.0 / std::sqrt(inverse_square);
    }
};

// three codes of a corner, 1/f^2 taken as a quadratic in the code through them
bool read_table(const std::string &path, BandTable &table, std::string &error) {
    std::ifstream stream(path);
    if (!stream) {
        error = "cannot read " + path;
        return false;
    }
    std::vector<double> codes, frequencies;
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        std::string key;
        fields >> key;
        if (key == "kvco") {
            if (!(fields >> table.kvco) || table.kvco <= 0.0) {
                error = path + ":" + std::to_string(number) + ": bad kvco";
                return false;
            }
        } else if (key == "code") {
            double code, frequency;
            if (!(fields >> code >> frequency) || code < 0 || code > 127 || frequency < 1e9 || frequency > 20e9) {
                error = path + ":" + std::to_string(number) + ": bad code line";
                return false;
            }
            codes.push_back(code);
            frequencies.push_back(frequency);
        } else {
            error = path + ":" + std::to_string(number) + ": unknown line";
            return false;
        }
        std::string rest;
        if (fields >> rest) {
            error = path + ":" + std::to_string(number) + ": trailing text";
            return false;
        }
    }
    if (codes.size() != 3 || table.kvco <= 0.0) {
        error = path + ": needs kvco and exactly three code lines";
        return false;
    }

    // Lagrange form of the quadratic through the three points
    double a = 0, b = 0, c = 0;
    for (int i = 0; i < 3; ++i) {
        int j = (i + 1) % 3, k = (i + 2) % 3;
        double y = 1.0 / (frequencies[i] * frequencies[i]);
        double denominator = (codes[i] - codes[j]) * (codes[i] - codes[k]);
        if (denominator == 0.0) {
            error = path + ": repeated code";
            return false;
        }
        double scale = y / denominator;
        a += scale * codes[j] * codes[k];
        b -= scale * (codes[j] + codes[k]);
        c += scale;
    }
    table.coefficients[0] = a;
    table.coefficients[1] = b;
    table.coefficients[2] = c;
    for (int code = 1; code < 128; ++code) {
        if (!(table.frequency(code) < table.frequency(code - 1))) {
            error = path + ": frequency does not fall with code";
            return false;
        }
    }
    return true;
}

struct Case {
    std::string name;
    const BandTable *table = nullptr;
    int n = 30;
    bool search = true;
    bool track = true;
    int band = band_reset;
    int pump = pump_reset;
    double scale = 1.0;
    double start_error = 30e-12;
    double carry_code = -1;
    double carry_hz = 0.0;
    double offset_hz = 0.0;
    double drift_start = 0.0;
    double drift_rate = 0.0;
    double leak = 0.0;
};

class Bench {
public:
    Bench(const Case &test, int &failures) : test(test), failures(failures) {
        context = std::make_unique<VerilatedContext>();
        logic = std::make_unique<Vpll_logic>(context.get());
        logic->clk = 0;
        logic->rstb = 1;
        logic->fb = 0;
        logic->hi = 0;
        logic->lo = 0;
        logic->host_write = 0;
        logic->host_address = 0;
        logic->host_write_data = 0;
        logic->eval();
        next_reference = reference_period;
        next_falling = reference_period / 2;
    }

    ~Bench() { logic->final(); }

    // host
    void write(int address, int data) { host.push_back({address, data, true}); }

    int read(int address) {
        host.push_back({address, 0, false});
        run_until([&] { return host.empty() && !host_busy; }, 2e-6, "host read");
        return logic->host_read_data;
    }

    void settle_host() { run_until([&] { return host.empty() && !host_busy; }, 2e-6, "host writes"); }

    void program(int ctrl) {
        write(PUMP, test.pump);
        write(BAND, test.band);
        write(DAC_P1, 20);
        write(DAC_P2, 6);
        write(DAC_N1, 41);
        write(DAC_N2, 59);
        write(CTRL, ctrl);
        settle_host();
    }

    int base_ctrl() const {
        return START | (test.track ? TRACK : 0) | (test.n == 31 ? N31 : 0) | (test.search ? SEARCH : 0);
    }

    // from reset to a lock held for 5 us
    void lock_from_reset() {
        reset(20e-9);
        program(base_ctrl());
        run_until([&] { return logic->locked || logic->cal_fail; }, 400e-6, "lock");
        run_for(5e-6);
    }

    // standby, with the band watched while the tank is off
    void sleep() {
        write(CTRL, base_ctrl() | STANDBY);
        settle_host();
        run_for(3 * clock_period);
        standby_band = logic->band;
        standby_watch = true;
    }

    void reset(double length) {
        logic->rstb = 0;
        logic->eval();
        check_reset_values();
        run_for(length);
        check_reset_values();
        logic->rstb = 1;
        logic->eval();
        host.clear();
        host_busy = false;
    }

    // every output at its reset value, checked while rstb is low
    void check_reset_values() {
        std::string wrong;
        auto need = [&](bool ok, const char *name) {
            if (!ok)
                wrong += std::string(wrong.empty() ? "" : ", ") + name;
        };
        need(logic->band == band_reset, "band");
        need(logic->dac_p1 == dac_reset && logic->dac_p2 == dac_reset && logic->dac_n1 == dac_reset && logic->dac_n2 == dac_reset, "dac");
        need(logic->icp == pump_reset, "icp");
        need(!logic->n31, "n31");
        need(!logic->tank_en && !logic->div_en && !logic->out_en && !logic->ref_en, "enables");
        need(!logic->pump_en, "pump_en");
        need(logic->preset, "preset");
        need(!logic->run, "run");
        need(!logic->locked && !logic->lost && !logic->cal_fail && !logic->hunt && !logic->busy, "status");
        need(logic->host_read_data == 0, "host_read_data");
        expect(wrong.empty(), "off its reset value while rstb is low: " + wrong);
    }

    void expect(bool condition, const std::string &message) {
        if (condition)
            return;
        ++failures;
        std::printf("FAIL %s at %.3f us: %s\n", test.name.c_str(), now * 1e6, message.c_str());
    }

    void run_for(double length) {
        double stop = now + length;
        run_until([&] { return now >= stop; }, length + 1e-9, "");
    }

    bool run_until(const std::function<bool()> &done, double limit, const std::string &what) {
        double stop = now + limit;
        while (!done()) {
            if (now >= stop) {
                if (!what.empty())
                    expect(false, what + " not reached within " + std::to_string(limit * 1e6) + " us");
                return false;
            }
            step();
        }
        return true;
    }

    double target() const { return test.n * reference_hz; }

    double frequency(int code, double vd) const {
        double f = test.table->frequency(code) * test.scale + test.offset_hz;
        if (test.carry_code >= 0 && code <= test.carry_code)
            f += test.carry_hz;
        if (now > test.drift_start)
            f += test.drift_rate * (now - test.drift_start);
        return f + test.table->kvco * (std::clamp(vd, vd_low, vd_high) - vd_centre);
    }

    // code nearest the target at the centre of the control range
    int best_band() const {
        int best = 0;
        for (int code = 1; code < 128; ++code)
            if (std::fabs(frequency(code, vd_centre) - target()) < std::fabs(frequency(best, vd_centre) - target()))
                best = code;
        return best;
    }

    double vd() const { return 2.0 * side_c2; }

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vpll_logic> logic;

    // figures kept by the bench
    double now = 0.0;
    int tracker_steps_down = 0;
    int tracker_steps_up = 0;
    int band_changes_after = 0;
    double first_lock = -1.0;
    double last_lock = -1.0;
    double last_long = -1.0;
    double last_unsettled = -1.0;
    double last_slip = -1.0;
    double release_time = -1.0;
    double run_rise = -1.0;
    int lock_rises = 0;
    int lost_rises = 0;
    bool watch_band = false;
    bool standby_watch = false;
    int standby_band = 0;
    int pfd_state = 0;

private:
    struct HostOp {
        int address;
        int data;
        bool write;
    };

    void advance(double until) {
        while (now < until) {
            double dt = std::min(substep, until - now);
            double current = 0.0;
            if (logic->pump_en && released)
                current = pump_current() * (pfd_state + test.leak);
            if (logic->preset)
                current += (vd_centre / 2 - side_c2) / preset_r;
            double through_r = (side_c2 - side_c1) / filter_r;
            side_c2 += (current - through_r) * dt / filter_c2;
            side_c1 += through_r * dt / filter_c1;
            side_c2 = std::clamp(side_c2, -0.55, 0.15);
            side_c1 = std::clamp(side_c1, -0.55, 0.15);
            now += dt;
        }
    }

    double pump_current() const { return charge_gain * 160e-6 * std::pow(1.12, static_cast<int>(logic->icp)); }

    bool oscillating() const { return logic->tank_en && logic->div_en && oscillator_on >= 0 && now - oscillator_on >= oscillator_start; }

    void set_pfd(int state) {
        if (state == pfd_state)
            return;
        pfd_state = state;
        if (state != 0)
            next_long_check = now + long_pulse;
        else
            next_long_check = 1e9;
    }

    void step() {
        double next = std::min({next_reference, next_falling, next_fb_rise, next_fb_fall, next_long_check});
        advance(next);
        now = next;

        if (next == next_long_check) {
            next_long_check = 1e9;
            if (pfd_state != 0)
                last_long = now;
        } else if (next == next_fb_rise) {
            fb_edges++;
            logic->fb = 1;
            logic->eval();
            if (released && std::fabs(now - std::round(now / reference_period) * reference_period) >= settled_error)
                last_unsettled = now;
            if (released && pfd_state > -1)
                set_pfd(pfd_state - 1);
            double period = test.n / frequency(logic->band, vd());
            next_fb_fall = now + period / 2;
            next_fb_rise = now + period;
        } else if (next == next_fb_fall) {
            logic->fb = 0;
            logic->eval();
            next_fb_fall = 1e9;
        } else if (next == next_reference) {
            reference_rising();
            next_reference += reference_period;
        } else {
            reference_falling();
            next_falling += reference_period;
        }
    }

    // refbuf's flop retimes run on the rising edge of ref
    void reference_rising() {
        bool run = logic->run;
        if (run && !released) {
            released = true;
            release_time = now;
            fb_edges = 0;
            reference_edges = 0;
            slip_base_valid = false;
            set_pfd(0);
            if (oscillating()) {
                next_fb_rise = now + reference_period + test.start_error;
            } else {
                next_fb_rise = 1e9;
            }
            return;
        }
        if (!run && released) {
            released = false;
            set_pfd(0);
            stop_fb();
            return;
        }
        if (released) {
            reference_edges++;
            if (pfd_state < 1)
                set_pfd(pfd_state + 1);
            if (!oscillating())
                stop_fb();
            else if (next_fb_rise > 1e8)
                next_fb_rise = now + test.n / frequency(logic->band, vd());
        }
    }

    void stop_fb() {
        next_fb_rise = 1e9;
        if (logic->fb) {
            logic->fb = 0;
            logic->eval();
        }
        next_fb_fall = 1e9;
    }

    void reference_falling() {
        clock_high = !clock_high;
        if (!clock_high) {
            logic->clk = 0;
            drive_host();
            logic->eval();
            return;
        }

        int band_before = logic->band;
        bool locked_before = logic->locked;
        bool lost_before = logic->lost;
        bool run_before = logic->run;
        bool preset_before = logic->preset;
        bool tank_before = logic->tank_en && logic->div_en;
        logic->clk = 1;
        logic->eval();
        host_busy = false;

        if (logic->tank_en && logic->div_en && !tank_before)
            oscillator_on = now;
        if (!(logic->tank_en && logic->div_en))
            oscillator_on = -1;
        if (logic->run && !run_before)
            run_rise = now;

        // window comparator, clocked on clk
        bool hi_before = logic->hi, lo_before = logic->lo;
        logic->hi = vd() > trip_hi;
        logic->lo = vd() < trip_lo;
        logic->eval();
        if (watch_band && std::getenv("LOGIC_BENCH_TRACE") && (hi_before != logic->hi || lo_before != logic->lo))
            std::printf("trace %s %.4f us: hi %d, lo %d, vd %.3f, locked %d\n", test.name.c_str(), now * 1e6,
                        int(logic->hi), int(logic->lo), vd(), int(logic->locked));

        if (released) {
            long long difference = fb_edges - reference_edges;
            if (slip_base_valid && difference != slip_base)
                last_slip = now;
            slip_base = difference;
            slip_base_valid = true;
        }

        if (logic->band != band_before) {
            if (watch_band) {
                if (std::getenv("LOGIC_BENCH_TRACE"))
                    std::printf("trace %s %.4f us: band %d to %d, vd %.3f, hunt %d\n", test.name.c_str(), now * 1e6,
                                band_before, int(logic->band), vd(), int(logic->hunt));
                band_changes_after++;
                if (logic->band == band_before - 1)
                    tracker_steps_down++;
                else if (logic->band == band_before + 1)
                    tracker_steps_up++;
                else
                    expect(false, "band moved by more than one code while tracking");
            }
        }
        if (logic->locked && !locked_before) {
            lock_rises++;
            if (first_lock < 0)
                first_lock = now;
            last_lock = now;
            locked_since = now;
        }
        if (logic->lost && !lost_before) {
            lost_rises++;
            if (std::getenv("LOGIC_BENCH_TRACE"))
                std::printf("trace %s %.4f us: lost, vd %.3f, last long %.4f us, last slip %.4f us, release %.4f us\n",
                            test.name.c_str(), now * 1e6, vd(), last_long * 1e6, last_slip * 1e6, release_time * 1e6);
        }
        check_invariants(locked_before, run_before, preset_before);
    }

    void check_invariants(bool locked_before, bool run_before, bool preset_before) {
        // with the preset closed the pump may only run ahead of a release, while run is low,
        // and in the release cycle itself, after which the preset must open
        bool release_cycle = logic->pump_en && logic->preset && logic->run;
        expect(!logic->pump_en || !logic->preset || !logic->run || !run_before,
               "pump enabled with run high and the preset closed after the release cycle");
        if (release_last)
            expect(!logic->preset && logic->pump_en, "preset closed or pump off on the clk edge after the release");
        release_last = release_cycle;

        pump_cycles = logic->pump_en ? pump_cycles + 1 : 0;
        if (logic->run && !run_before)
            lead_at_run = pump_cycles - 1;
        if (preset_before && !logic->preset)
            expect(lead_at_run >= pump_lead_least,
                   "pump_en led run by " + std::to_string(lead_at_run) + " cycles at the release, under " +
                       std::to_string(pump_lead_least));

        expect(!(logic->pump_en && !logic->tank_en), "pump enabled with the tank off");
        expect(logic->preset || released, "preset open before the counter and PFD are released");
        expect(!logic->busy || logic->preset, "preset open during the sequence");
        if (logic->locked && !locked_before) {
            double clean = 28 * clock_period;
            expect(last_slip < now - clean, "locked asserted within four windows of a cycle slip");
            expect(run_rise >= 0 && now - run_rise >= 32 * clock_period, "locked asserted before four windows after release");
        }
        if (logic->locked) {
            double late = 12 * clock_period;
            if (last_slip > locked_since && now - last_slip > late && !reported_slip) {
                expect(false, "locked held after a cycle slip");
                reported_slip = true;
            }
        }
        if (standby_watch) {
            expect(logic->preset, "preset open in standby");
            expect(!logic->tank_en && !logic->div_en && !logic->pump_en && !logic->out_en && !logic->run,
                   "tank, divider, pump, output or run on in standby");
            expect(logic->band == standby_band, "band changed in standby");
            expect(!logic->locked, "locked asserted in standby");
        }
    }

    // host signals change on the falling edge of clk
    void drive_host() {
        logic->host_write = 0;
        if (host.empty())
            return;
        HostOp op = host.front();
        host.erase(host.begin());
        logic->host_address = op.address;
        logic->host_write_data = op.data;
        logic->host_write = op.write;
        host_busy = true;
    }

    const Case &test;
    int &failures;
    std::vector<HostOp> host;
    bool host_busy = false;

    double next_reference = 0, next_falling = 0;
    double next_fb_rise = 1e9, next_fb_fall = 1e9, next_long_check = 1e9;
    bool clock_high = false;
    bool released = false;
    double oscillator_on = -1;
    double side_c1 = vd_centre / 2;
    double side_c2 = vd_centre / 2;
    long long fb_edges = 0, reference_edges = 0, slip_base = 0;
    bool slip_base_valid = false;
    double locked_since = 0;
    bool reported_slip = false;
    bool release_last = false;
    int pump_cycles = 0;
    int lead_at_run = -1;
};

int failures = 0;
int misses = 0;
int cases_run = 0;

void report(const std::string &name, const std::string &result) {
    cases_run++;
    std::printf("case %-28s %s\n", name.c_str(), result.c_str());
}

std::string format(const char *pattern, double a = 0, double b = 0, double c = 0) {
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

// calibration, release and lock at one corner and N
void calibration(const Case &test) {
    int before = failures;
    Bench bench(test, failures);
    bench.reset(20e-9);
    bench.program(bench.base_ctrl());
    bench.run_until([&] { return bench.logic->locked || bench.logic->cal_fail; }, 400e-6, "lock after calibration");
    int band = bench.read(BAND);
    int best = bench.best_band();
    double error_best = std::fabs(bench.frequency(best, vd_centre) - bench.target());
    double error_band = std::fabs(bench.frequency(band, vd_centre) - bench.target());
    // two counts of 4096 each side of the choice
    double resolution = 2.0 * 2.0 / 4096 * bench.target();
    bench.expect(band == best || error_band - error_best < resolution, "search chose band " + std::to_string(band) + ", nearest is " + std::to_string(best));
    int status = bench.read(STATUS);
    bench.expect(!(status & 4), "cal_fail asserted");
    bench.expect(status & 1, "not locked");
    bench.run_for(20e-6);
    status = bench.read(STATUS);
    bench.expect((status & 0x0b) == 1, "locked, lost or hunt wrong 20 us after lock");
    bench.expect(bench.lost_rises == 0, "lost asserted during a clean acquisition");
    bench.expect(bench.vd() > trip_lo && bench.vd() < trip_hi, "vd outside the tracking window in lock");
    report(test.name, failures == before ? format("band %.0f (nearest %.0f), locked at %.1f us", band, best, bench.first_lock * 1e6) : "FAILED");
}


// host registers read back, status read only, outputs follow the registers
void registers(const BandTable &table) {
    int before = failures;
    Case test;
    test.name = "registers";
    test.table = &table;
    Bench bench(test, failures);
    bench.reset(20e-9);
    const int values[][2] = {{PUMP, 5}, {BAND, 101}, {DAC_P1, 63}, {DAC_P2, 1}, {DAC_N1, 42}, {DAC_N2, 21}, {CTRL, N31 | TRACK}};
    for (auto &value : values)
        bench.write(value[0], value[1]);
    bench.write(STATUS, 0x1f);
    bench.settle_host();
    for (auto &value : values)
        bench.expect(bench.read(value[0]) == value[1], "register " + std::to_string(value[0]) + " read back wrong");
    bench.expect(bench.read(STATUS) == 0, "status written by the host");
    bench.expect(bench.logic->icp == 5 && bench.logic->band == 101 && bench.logic->dac_p1 == 63 && bench.logic->dac_p2 == 1 &&
                     bench.logic->dac_n1 == 42 && bench.logic->dac_n2 == 21 && bench.logic->n31,
                 "an output does not follow its register");
    bench.expect(!bench.logic->tank_en && bench.logic->preset && !bench.logic->busy, "sequence moved without start");
    report(test.name, failures == before ? "read back, status read only" : "FAILED");
}

// no band reaches the target: the search must end on the bank's end and assert cal_fail
void unreachable(const std::string &name, const BandTable &table, double scale, int end) {
    int before = failures;
    Case test;
    test.name = name;
    test.table = &table;
    test.scale = scale;
    Bench bench(test, failures);
    bench.reset(20e-9);
    bench.program(bench.base_ctrl());
    bench.run_until([&] { return bench.logic->cal_fail || bench.logic->locked; }, 400e-6, "end of the search");
    bench.run_for(50e-6);
    bench.expect(bench.logic->cal_fail, "cal_fail not asserted");
    bench.expect(bench.first_lock < 0, "locked asserted");
    bench.expect(bench.logic->band == end, "search ended on band " + std::to_string(bench.logic->band));
    bench.expect(!bench.logic->busy && !bench.logic->pump_en && !bench.logic->tank_en && bench.logic->preset, "sequence not halted");
    report(test.name, failures == before ? format("cal_fail on band %.0f", bench.logic->band) : "FAILED");
}

// the target in the middle of a 40 MHz gap, so the nearest band misses it by more than a step and two counts
void gap(const BandTable &table) {
    int before = failures;
    Case test;
    test.name = "gap_at_target";
    test.table = &table;
    test.carry_hz = 40e6;
    int code;
    {
        Bench probe(test, failures);
        code = probe.best_band();
        test.carry_code = code;
        test.offset_hz = probe.target() - (probe.frequency(code, vd_centre) + probe.frequency(code + 1, vd_centre)) / 2;
    }
    Bench bench(test, failures);
    bench.reset(20e-9);
    bench.program(bench.base_ctrl());
    bench.run_until([&] { return bench.logic->cal_fail || bench.logic->locked; }, 400e-6, "end of the search");
    bench.expect(bench.logic->cal_fail, "cal_fail not asserted");
    bench.expect(bench.first_lock < 0, "locked asserted");
    int band = bench.logic->band;
    bench.expect(band == code || band == code + 1, "search ended on band " + std::to_string(band) + ", not beside the gap");
    report(test.name, failures == before ? format("cal_fail on band %.0f, %.1f MHz from the target", band, std::fabs(bench.frequency(band, vd_centre) - bench.target()) / 1e6) : "FAILED");
}

// lock, then a drift of the tank across several bands
void drift(const std::string &name, const BandTable &table, double rate, int direction) {
    int before = failures;
    Case test;
    test.name = name;
    test.table = &table;
    test.drift_rate = rate;
    test.drift_start = 1e9;
    Bench bench(test, failures);
    bench.reset(20e-9);
    bench.program(bench.base_ctrl());
    bench.run_until([&] { return bench.logic->locked || bench.logic->cal_fail; }, 400e-6, "lock");
    int start_band = bench.logic->band;
    test.drift_start = bench.now;
    bench.watch_band = true;
    int lost_before = bench.lost_rises;
    bench.run_for(120e-6);
    int steps = direction > 0 ? bench.tracker_steps_up : bench.tracker_steps_down;
    int wrong = direction > 0 ? bench.tracker_steps_down : bench.tracker_steps_up;
    bench.expect(steps >= 3, "only " + std::to_string(steps) + " tracker steps the right way");
    bench.expect(wrong == 0, std::to_string(wrong) + " tracker steps the wrong way");
    bench.expect(!bench.logic->hunt, "hunt asserted");
    bench.expect(!bench.logic->cal_fail, "cal_fail asserted");
    bench.expect(bench.logic->locked && bench.lost_rises == lost_before && bench.lock_rises == 1, "lock not held through the steps");
    report(test.name, failures == before ? format("band %.0f to %.0f in %.0f steps, locked held", start_band, bench.logic->band, steps) : "FAILED");
}

// a carry step wider than the tracking window: the tracker steps back, hunt asserts and stepping stops
void carry(const BandTable &table) {
    int before = failures;
    Case test;
    test.name = "carry_hunt";
    test.table = &table;
    test.drift_start = 1e9;
    test.drift_rate = -0.6e12;
    {
        Bench probe(test, failures);
        test.carry_code = probe.best_band() - 1;
    }
    test.carry_hz = 30e6;
    Bench bench(test, failures);
    bench.reset(20e-9);
    bench.program(bench.base_ctrl());
    bench.run_until([&] { return bench.logic->locked || bench.logic->cal_fail; }, 400e-6, "lock");
    bench.expect(bench.logic->band == test.carry_code + 1, "locked on band " + std::to_string(bench.logic->band) + ", not above the carry");
    test.drift_start = bench.now;
    bench.watch_band = true;
    bench.run_until([&] { return bench.logic->hunt; }, 150e-6, "hunt");
    // the step that sets hunt reaches the band register a cycle later
    bench.run_for(2 * clock_period);
    int changes = bench.band_changes_after;
    bench.run_for(200e-6);
    bench.expect(bench.logic->hunt, "hunt cleared");
    bench.expect(changes <= 3, std::to_string(changes) + " tracker steps before hunt");
    bench.expect(bench.band_changes_after == changes, "tracker stepped after hunt");
    report(test.name, failures == before ? format("hunt after %.0f steps, none in the next 200 us", changes) : "FAILED");
}

// lock on band 1 and drift down: the tracker steps to band 0, then a request past the end sets cal_fail
void tracker_end(const BandTable &table) {
    int before = failures;
    Case test;
    test.name = "tracker_end";
    test.table = &table;
    test.search = false;
    test.band = 1;
    test.drift_start = 1e9;
    test.drift_rate = -0.6e12;
    {
        Bench probe(test, failures);
        test.offset_hz = probe.target() - probe.frequency(1, vd_centre);
    }
    Bench bench(test, failures);
    bench.reset(20e-9);
    bench.program(bench.base_ctrl());
    bench.run_until([&] { return bench.logic->locked; }, 60e-6, "lock");
    test.drift_start = bench.now;
    bench.watch_band = true;
    bench.run_until([&] { return bench.logic->cal_fail; }, 100e-6, "cal_fail at the end of the bank");
    bench.run_for(20e-6);
    bench.expect(bench.logic->band == 0, "band " + std::to_string(bench.logic->band) + " after the end of the bank");
    bench.expect(bench.tracker_steps_down == 1 && bench.tracker_steps_up == 0, "tracker steps other than one from band 1 to 0");
    report(test.name, failures == before ? "one step to band 0, then cal_fail" : "FAILED");
}

// from the wake request until the phase error stays under 20 ps with locked asserted
double relock_time(const Bench &bench, double wake) { return std::max(bench.last_lock, bench.last_unsettled) - wake; }

// standby with a tank that moves while it sleeps, then wake and relock without a search
void standby(const BandTable &table) {
    int before = failures;
    Case test;
    test.name = "standby_wake";
    test.table = &table;
    Bench bench(test, failures);
    bench.lock_from_reset();
    int band = bench.logic->band;
    int dacs = bench.logic->dac_p1 | bench.logic->dac_p2 << 6 | bench.logic->dac_n1 << 12 | bench.logic->dac_n2 << 18;
    bench.sleep();
    bench.run_for(15e-6);
    // the tank falls 5 MHz while it sleeps, about 10 C of warming
    test.offset_hz = -5e6;
    bench.run_for(15e-6);
    bench.standby_watch = false;
    int dacs_after = bench.logic->dac_p1 | bench.logic->dac_p2 << 6 | bench.logic->dac_n1 << 12 | bench.logic->dac_n2 << 18;
    bench.expect(dacs == dacs_after && bench.logic->band == band, "codes lost in standby");
    bench.expect(bench.read(BAND) == band, "band register lost in standby");

    double wake = bench.now;
    bench.write(CTRL, bench.base_ctrl());
    bench.settle_host();
    bool run_seen = false, order_ok = true, pump_ok = true;
    bench.run_until([&] {
        if (bench.logic->run)
            run_seen = true;
        if (!bench.logic->preset && !run_seen)
            order_ok = false;
        if (bench.logic->run && !bench.logic->pump_en)
            pump_ok = false;
        return bench.logic->locked;
    }, 20e-6, "relock after wake");
    bench.run_for(5e-6);
    double relock = relock_time(bench, wake);
    bench.expect(order_ok, "preset opened before run");
    bench.expect(pump_ok, "pump off while run is high after the wake");
    bench.expect(bench.logic->band == band, "band moved at wake");
    bench.expect(relock < 2e-6, format("relock %.2f us after the wake", relock * 1e6));
    report(test.name, failures == before ? format("preset closed through standby, relocked %.2f us after wake, vd %.3f V", relock * 1e6, bench.vd()) : "FAILED");
}

struct Wake {
    std::string name;
    const BandTable *table = nullptr;
    // lock point before standby (the search's own if NaN) and after it (unchanged if NaN)
    double vd_lock = NAN;
    double vd_wake = NAN;
    double start_error = 30e-12;
    int steps_down = 0;
    int steps_up = 0;
    // +1 when hi, -1 when lo must be reported after the release
    int flag = 0;
};

// wake with the lock point moved in standby and the counter released start_error off its edge
void wake_moved(const Wake &wake) {
    int before = failures;
    Case test;
    test.name = wake.name;
    test.table = wake.table;
    if (!std::isnan(wake.vd_lock)) {
        test.search = false;
        Bench probe(test, failures);
        test.band = probe.best_band();
        test.offset_hz = probe.target() - probe.frequency(test.band, wake.vd_lock);
    }
    Bench bench(test, failures);
    bench.lock_from_reset();
    double vd_locked = bench.vd();
    bench.sleep();
    if (!std::isnan(wake.vd_wake))
        test.offset_hz += wake.table->kvco * (vd_locked - wake.vd_wake);
    test.start_error = wake.start_error;
    bench.run_for(20e-6);
    bench.standby_watch = false;

    double wake_time = bench.now;
    bench.watch_band = true;
    bench.write(CTRL, bench.base_ctrl());
    bench.settle_host();
    bool flag_seen = false;
    bench.run_until([&] {
        if (bench.logic->run && ((wake.flag > 0 && bench.logic->hi) || (wake.flag < 0 && bench.logic->lo)))
            flag_seen = true;
        return bench.logic->locked;
    }, 20e-6, "relock after wake");
    bench.run_for(10e-6);
    double relock = relock_time(bench, wake_time);
    if (wake.flag != 0)
        bench.expect(flag_seen, std::string("the window never reported ") + (wake.flag > 0 ? "hi" : "lo") +
                                    " after the wake, so the case tests nothing");
    bench.expect(bench.tracker_steps_down == wake.steps_down && bench.tracker_steps_up == wake.steps_up,
                 format("%.0f steps down and %.0f up after the wake, expected %.0f", bench.tracker_steps_down,
                        bench.tracker_steps_up, wake.steps_down + wake.steps_up));
    bench.expect(relock < 2e-6, format("relock %.2f us after the wake", relock * 1e6));
    bench.expect(bench.logic->locked && bench.lock_rises == 2 && !bench.logic->hunt && !bench.logic->cal_fail,
                 "lock not held after the relock, or hunt or cal_fail asserted");
    bench.expect(bench.vd() > trip_lo && bench.vd() < trip_hi, "vd outside the tracking window after the relock");
    int steps = wake.steps_down + wake.steps_up;
    std::string stepped = steps == 0 ? "no band step" : steps == 1 ? (wake.steps_up ? "one band step up" : "one band step down") : format("%.0f band steps", steps);
    std::string figures = format("locked at vd %.3f V, relocked %.2f us after wake, vd %.3f V", vd_locked, relock * 1e6, bench.vd());
    report(test.name, failures == before ? stepped + ", " + figures : "FAILED, " + figures);
}

// a loop that cannot hold its frequency, or that holds it with long pump pulses, must never read locked
void never_locked(const std::string &name, const BandTable &table, int band_offset, double leak, bool expect_slips) {
    int before = failures;
    Case test;
    test.name = name;
    test.table = &table;
    test.search = false;
    test.track = false;
    test.leak = leak;
    {
        Bench probe(test, failures);
        test.band = probe.best_band() + band_offset;
    }
    Bench bench(test, failures);
    bench.reset(20e-9);
    bench.program(bench.base_ctrl());
    bench.run_for(300e-6);
    bench.expect(bench.first_lock < 0, "locked asserted");
    bench.expect(bench.logic->lost, "lost not asserted");
    if (expect_slips)
        bench.expect(bench.last_slip > 0, "the loop did not slip, so the case tests nothing");
    else
        bench.expect(bench.last_slip < 0 && bench.last_long > 100e-6, "no long pulses without slips, so the case tests nothing");
    report(test.name, failures == before ? format("never locked, lost asserted, vd %.3f V", bench.vd()) : "FAILED");
}

// a case known to fail, run all the same: its failures are counted as one miss, and a pass fails
void listed_miss(const std::string &name, const std::string &reason, const std::function<void()> &run) {
    int before = failures;
    run();
    if (failures > before) {
        failures = before;
        misses++;
        std::printf("miss %s: %s\n", name.c_str(), reason.c_str());
    } else {
        failures++;
        std::printf("FAIL %s: listed as a miss (%s) but passed\n", name.c_str(), reason.c_str());
    }
}

// release with a counter phase anywhere in the reference period
void random_phase(const BandTable &table, unsigned seed) {
    int before = failures;
    std::mt19937 generator(seed);
    std::uniform_real_distribution<double> phase(-0.5 * reference_period, 0.5 * reference_period);
    Case test;
    test.name = "random_phase_" + std::to_string(seed);
    test.table = &table;
    test.search = false;
    test.start_error = phase(generator);
    {
        Bench probe(test, failures);
        test.band = probe.best_band();
    }
    Bench bench(test, failures);
    bench.reset(20e-9);
    bench.program(bench.base_ctrl());
    bench.watch_band = true;
    bench.run_until([&] { return bench.logic->locked; }, 60e-6, "lock");
    bench.run_for(5e-6);
    // the band already holds the target, so a step can only come from the release transient
    bench.expect(bench.band_changes_after == 0, format("%.0f tracker steps after the release", bench.band_changes_after));
    report(test.name, failures == before ? format("start %.0f ps, locked %.2f us after release", test.start_error * 1e12, (bench.first_lock - bench.release_time) * 1e6) : "FAILED");
}

// reset in each phase of the sequence, then a clean calibration
void reset_in_phase(const BandTable &table, const std::string &phase) {
    int before = failures;
    Case test;
    test.name = "reset_in_" + phase;
    test.table = &table;
    test.drift_start = 1e9;
    Bench bench(test, failures);
    bench.reset(20e-9);
    bench.program(bench.base_ctrl() | (phase == "standby" ? STANDBY : 0));
    if (phase == "bias")
        bench.run_for(1e-6);
    else if (phase == "start")
        bench.run_until([&] { return bench.logic->tank_en; }, 10e-6, "oscillator start");
    else if (phase == "search")
        bench.run_for(80e-6);
    else if (phase == "release")
        bench.run_until([&] { return bench.logic->run && bench.logic->preset && bench.now > 100e-6; }, 400e-6, "release");
    else if (phase == "acquire")
        bench.run_until([&] { return !bench.logic->preset; }, 400e-6, "preset opening");
    else if (phase == "locked")
        bench.run_until([&] { return bench.logic->locked; }, 400e-6, "lock");
    else if (phase == "standby")
        bench.run_for(10e-6);
    else if (phase == "halt") {
        test.scale = 0.85;
        bench.run_until([&] { return bench.logic->cal_fail; }, 400e-6, "cal_fail");
    }
    bench.run_for(3.3e-9);
    bench.reset(20e-9);
    test.scale = 1.0;
    bench.first_lock = -1;
    bench.program(bench.base_ctrl());
    bench.run_until([&] { return bench.logic->locked || bench.logic->cal_fail; }, 400e-6, "lock after reset");
    bench.expect(bench.logic->locked && !bench.logic->cal_fail, "no clean lock after reset");
    report(test.name, failures == before ? "reset values, then locked" : "FAILED");
}

}  // namespace

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);
    if (argc < 2) {
        std::fprintf(stderr, "usage: logic_bench CASE_DIR\n");
        return 2;
    }
    std::string directory = argv[1];

    BandTable tt, ss_hot, ff_cold;
    std::string error;
    if (!read_table(directory + "/band_tt.txt", tt, error) || !read_table(directory + "/band_ss_hot.txt", ss_hot, error) ||
        !read_table(directory + "/band_ff_cold.txt", ff_cold, error)) {
        std::fprintf(stderr, "logic bench: %s\n", error.c_str());
        return 2;
    }

    for (auto *table : {&tt, &ss_hot, &ff_cold}) {
        for (int n : {30, 31}) {
            Case test;
            test.table = table;
            test.n = n;
            test.name = std::string("calibrate_") + (table == &tt ? "tt" : table == &ss_hot ? "ss_hot" : "ff_cold") + "_n" + std::to_string(n);
            calibration(test);
        }
    }

    registers(tt);
    unreachable("target_above_top", tt, 0.85, 0);
    unreachable("target_below_bottom", tt, 1.10, 127);
    gap(tt);
    carry(tt);
    drift("drift_down", tt, -0.6e12, -1);
    drift("drift_up", tt, 0.6e12, 1);
    tracker_end(tt);
    standby(tt);

    Wake past_hi;
    past_hi.name = "standby_wake_past_hi";
    past_hi.table = &tt;
    past_hi.vd_wake = trip_hi + 0.07;
    past_hi.start_error = -1.39e-9;
    past_hi.steps_down = 1;
    past_hi.flag = 1;
    wake_moved(past_hi);

    Wake overshoot;
    overshoot.name = "standby_wake_overshoot";
    overshoot.table = &tt;
    overshoot.vd_wake = trip_hi - 0.04;
    overshoot.start_error = 100e-12;
    overshoot.flag = 1;
    wake_moved(overshoot);

    // locked at -0.60 V and cooled 20 C in standby, the loop needs -0.84 V, where lo holds and
    // locked cannot assert until the tracker has stepped
    Wake past_lo;
    past_lo.name = "standby_wake_past_lo";
    past_lo.table = &tt;
    past_lo.vd_lock = -0.60;
    past_lo.vd_wake = -0.84;
    past_lo.steps_up = 1;
    past_lo.flag = -1;
    wake_moved(past_lo);

    // the worst release error of the counter at ss_hot
    Wake late;
    late.name = "standby_wake_late_release";
    late.table = &ss_hot;
    late.start_error = 560e-12;
    listed_miss(late.name, "the lock point lies about 40 mV inside the lo trip, and after a +560 ps release the "
                "acquisition holds lo for longer than START_WAIT and the hold, so the tracker takes a step that the "
                "lock point does not need", [&] { wake_moved(late); });

    Wake late_near_hi;
    late_near_hi.name = "standby_wake_late_near_hi";
    late_near_hi.table = &tt;
    late_near_hi.vd_wake = trip_hi - 0.04;
    late_near_hi.start_error = 560e-12;
    late_near_hi.flag = 1;
    listed_miss(late_near_hi.name, "the acquisition holds hi for longer than START_WAIT and the hold, so the tracker "
                "takes a step that the lock point does not need", [&] { wake_moved(late_near_hi); });
    never_locked("slip_off_band", tt, 2, 0.0, true);
    listed_miss("long_pulse_leak", "the logic has no long-pulse flag, so a static offset with exact counts reads locked",
                [&] { never_locked("long_pulse_leak", tt, 0, 0.16, false); });
    for (unsigned seed : {1u, 2u, 3u})
        random_phase(tt, seed);
    for (const char *phase : {"bias", "start", "search", "release", "acquire", "locked", "standby", "halt"})
        reset_in_phase(tt, phase);

    std::printf("%d cases run\n", cases_run);
    std::printf("misses = %d\n", misses);
    std::printf("failures = %d\n", failures);
    return 0;
}
