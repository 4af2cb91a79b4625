// ------------------------------------------------------------------------
// sibpipe_model_tb.cpp   self-checking bench of the logic around the model
// ------------------------------------------------------------------------
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include "sibpipe_model_run.h"

namespace {

// ------------------------------------------------------------------------
// Settings
// ------------------------------------------------------------------------
constexpr double   VREF            = 0.6;
constexpr double   AMPLITUDE       = 0.6 * 0.94406087628592339;
constexpr uint64_t LEARN           = uint64_t(1) << 24;
constexpr uint64_t DC_HOLD         = uint64_t(1) << 20;
constexpr uint64_t SINE_AFTER      = uint64_t(1) << 20;
constexpr int      LATENCY         = 6;
constexpr double   MISMATCH        = 0.005;
constexpr double   HALF_LSB        = 2.0;

// The final estimates wander with the swap sequence. Over twenty runs
// (six input bins, both mismatch signs, three pairs of LFSR seeds) their
// error was 0.10 % rms and 0.30 % at worst, and 0.11 % at worst for this
// bench's bin 829 with the logic's own seeds.
constexpr double   CONVERGED       = 0.002;

// Without the freeze, N alone would walk an estimate about 0.1 % rms over
// the full-scale DC hold, so the drift limit sits well below that
constexpr double   DC_DRIFT        = 0.0002;

int failures = 0;

void check(const std::string& name, bool pass, const std::string& detail)
{
    std::printf("%s %-34s %s\n", pass ? "pass" : "FAIL", name.c_str(), detail.c_str());
    if (!pass)
        ++failures;
}

std::string format(const char* pattern, double a = 0.0, double b = 0.0, double c = 0.0, double d = 0.0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

double sine(uint64_t k, uint64_t signal_bin)
{
    return AMPLITUDE * std::sin(2.0 * M_PI * double(signal_bin) * double(k) / 4096.0);
}

// Ideal quarter-LSB value of a differential input
double ideal_code(double vin)
{
    return 2048.0 * vin / VREF;
}

struct Paths {
    std::string ideal   = "tests/cases/model_params_ideal.txt";
    std::string example = "tests/cases/model_params_example.txt";
};

// ------------------------------------------------------------------------
// Reset and valid
// ------------------------------------------------------------------------
void reset_and_valid(const Paths& paths)
{
    ModelRun model(paths.ideal);
    model.configure(0.0, 0.0, 0.0, 1.8, 1);
    model.set_modes(true, true);
    model.reset();

    bool cleared = model.dout() == 0 && !model.valid() && model.n1() && model.n2()
                   && model.dc1_code() == 0 && model.dc2_code() == 0;
    check("reset clears the outputs", cleared,
          format("dout %g, valid %g, n1 %g, n2 %g", model.dout(), model.valid(), model.n1(), model.n2()));

    int rise = -1;
    bool dropped = false;
    for (int k = 0; k < 40; ++k) {
        int code;
        int64_t sample;
        model.convert(0.1, code, sample);
        if (model.valid() && rise < 0)
            rise = k + 1;
        if (rise > 0 && !model.valid())
            dropped = true;
    }
    check("valid after the latency", rise == LATENCY && !dropped,
          format("valid rose with rising edge %g after release, expected %g", rise, LATENCY));

    // Reset again with the clock running and the estimates away from zero
    model.configure(MISMATCH, -MISMATCH, 0.0, 1.8, 1);
    for (uint64_t k = 0; k < (uint64_t(1) << 18); ++k) {
        int code;
        int64_t sample;
        model.convert(sine(k, 829), code, sample);
    }
    bool moved = model.dc1_code() != 0 || model.dc2_code() != 0;
    model.reset();
    cleared = model.dout() == 0 && !model.valid() && model.n1() && model.n2() && model.dc1_code() == 0
              && model.dc2_code() == 0;
    check("reset while running clears again", moved && cleared,
          format("estimates before %g, after dc1 %g dc2 %g", moved, model.dc1_code(), model.dc2_code()));
}

// ------------------------------------------------------------------------
// Ideal converter
// ------------------------------------------------------------------------
// A slow ramp over the whole range, then random inputs, which also show
// that each code is matched with its own sample
void ideal_converter(const Paths& paths)
{
    for (int swap = 0; swap <= 1; ++swap) {
        ModelRun model(paths.ideal);
        model.configure(0.0, 0.0, 0.0, 1.8, 1);
        model.set_modes(swap, false);
        model.reset();

        const uint64_t ramp = 1 << 16;
        const uint64_t random = 1 << 14;
        std::vector<double> inputs;
        for (uint64_t k = 0; k < ramp; ++k)
            inputs.push_back(0.99 * VREF * (-1.0 + 2.0 * double(k) / double(ramp - 1)));
        uint64_t state = 0x9E3779B97F4A7C15ull;
        for (uint64_t k = 0; k < random; ++k) {
            state ^= state << 13;
            state ^= state >> 7;
            state ^= state << 17;
            inputs.push_back(0.99 * VREF * (2.0 * double(state >> 11) / 9007199254740992.0 - 1.0));
        }

        double worst_ramp = 0.0;
        double worst_random = 0.0;
        uint64_t seen = 0;
        for (uint64_t k = 0; k < inputs.size() + LATENCY + 1; ++k) {
            int code;
            int64_t sample;
            if (model.convert(k < inputs.size() ? inputs[k] : 0.0, code, sample) && uint64_t(sample) < inputs.size()) {
                double error = std::fabs(code - ideal_code(inputs[sample]));
                double& worst = uint64_t(sample) < ramp ? worst_ramp : worst_random;
                worst = std::fmax(worst, error);
                ++seen;
            }
        }
        std::string mode = swap ? " (swap alone)" : " (neither)";
        check("ideal ramp within 1/2 LSB" + mode, seen == inputs.size() && worst_ramp <= HALF_LSB,
              format("largest error %.3f quarter LSB, limit %.1f", worst_ramp, HALF_LSB));
        check("ideal random inputs within 1/2 LSB" + mode, worst_random <= HALF_LSB,
              format("largest error %.3f quarter LSB, limit %.1f", worst_random, HALF_LSB));
    }
}

// ------------------------------------------------------------------------
// Modes
// ------------------------------------------------------------------------
struct Watch {
    uint64_t n1_low      = 0;
    uint64_t n2_low      = 0;
    uint64_t conversions = 0;
    bool     estimates_zero = true;
    bool     estimates_held = true;
};

Watch watch(ModelRun& model, uint64_t count, uint64_t start, int held1, int held2)
{
    Watch result;
    for (uint64_t k = 0; k < count; ++k) {
        int code;
        int64_t sample;
        model.convert(sine(start + k, 829), code, sample);
        result.n1_low += !model.n1();
        result.n2_low += !model.n2();
        result.estimates_zero &= model.dc1_code() == 0 && model.dc2_code() == 0;
        result.estimates_held &= model.dc1_code() == held1 && model.dc2_code() == held2;
        ++result.conversions;
    }
    return result;
}

void modes(const Paths& paths)
{
    ModelRun model(paths.example);
    model.configure(MISMATCH, -MISMATCH, model.noise_file(), model.vdd_file(), 3);

    // Neither: N held at +1, estimates at zero
    model.set_modes(false, false);
    model.reset();
    Watch neither = watch(model, 1 << 18, 0, 0, 0);
    check("neither holds N at +1", neither.n1_low == 0 && neither.n2_low == 0,
          format("N = -1 in %g and %g conversions", neither.n1_low, neither.n2_low));
    check("neither keeps the estimates at zero", neither.estimates_zero, "");

    // Swapping alone: N random, estimates at zero
    model.set_modes(true, false);
    model.reset();
    Watch swap = watch(model, 1 << 18, 0, 0, 0);
    double share1 = double(swap.n1_low) / swap.conversions;
    double share2 = double(swap.n2_low) / swap.conversions;
    check("swap alone draws N from both values", std::fabs(share1 - 0.5) < 0.01 && std::fabs(share2 - 0.5) < 0.01,
          format("N = -1 in %.4f and %.4f of conversions, limit 0.5 +/- 0.01", share1, share2));
    check("swap alone keeps the estimates at zero", swap.estimates_zero, "");

    // Learning, then swapping off with the estimates frozen and applied
    model.set_modes(true, true);
    model.reset();
    watch(model, 1 << 20, 0, 0, 0);
    int learned1 = model.dc1_code();
    int learned2 = model.dc2_code();
    check("learning moves both estimates toward the mismatch", learned1 > 0 && learned2 < 0,
          format("dc1 %g, dc2 %g LSB after 2^20 conversions", learned1, learned2));

    model.set_modes(false, true);
    Watch frozen = watch(model, 1 << 18, 1 << 20, learned1, learned2);
    check("swap_en low with cal_en high freezes", frozen.estimates_held && frozen.n1_low == 0 && frozen.n2_low == 0,
          format("dc1 %g, dc2 %g LSB at the end, %g and %g held", model.dc1_code(), model.dc2_code(), learned1,
                 learned2));

    // cal_en low returns the estimates to zero and holds them there
    model.set_modes(true, false);
    for (int k = 0; k < 2; ++k) {
        int code;
        int64_t sample;
        model.convert(0.0, code, sample);
    }
    Watch dropped = watch(model, 1 << 18, 0, 0, 0);
    check("cal_en low holds the estimates at zero", dropped.estimates_zero,
          format("dc1 %g, dc2 %g LSB", model.dc1_code(), model.dc2_code()));
}

// ------------------------------------------------------------------------
// Convergence and a long full-scale input
// ------------------------------------------------------------------------
void convergence(const Paths& paths, int sign)
{
    const double dc1 = sign * MISMATCH;
    const double dc2 = -sign * MISMATCH;
    const std::string label = sign > 0 ? " (+0.5 %, -0.5 %)" : " (-0.5 %, +0.5 %)";

    ModelRun model(paths.example);
    model.configure(dc1, dc2, model.noise_file(), model.vdd_file(), 1);
    model.set_modes(true, true);
    model.reset();

    uint64_t k = 0;
    for (; k < LEARN; ++k) {
        int code;
        int64_t sample;
        model.convert(sine(k, 829), code, sample);
    }
    double error1 = model.dc1() - dc1;
    double error2 = model.dc2() - dc2;
    check("dc1 converges" + label, std::fabs(error1) <= CONVERGED,
          format("dc1 %.4f %% for %.2f %%, error %.4f %%, limit %.2f %%", 100 * model.dc1(), 100 * dc1,
                 100 * error1, 100 * CONVERGED));
    check("dc2 converges" + label, std::fabs(error2) <= CONVERGED,
          format("dc2 %.4f %% for %.2f %%, error %.4f %%, limit %.2f %%", 100 * model.dc2(), 100 * dc2,
                 100 * error2, 100 * CONVERGED));
    if (sign < 0)
        return;

    // Full-scale DC after convergence: every residue sits beyond 3/4 of full
    // scale, and the estimates must not drift
    double start1 = model.dc1();
    double start2 = model.dc2();
    double drift = 0.0;
    for (uint64_t j = 0; j < DC_HOLD; ++j, ++k) {
        int code;
        int64_t sample;
        model.convert(0.99 * VREF, code, sample);
        drift = std::fmax(drift, std::fmax(std::fabs(model.dc1() - start1), std::fabs(model.dc2() - start2)));
    }
    check("estimates hold through a full-scale DC input", drift <= DC_DRIFT,
          format("largest drift %.4f %% over 2^20 conversions at +0.99 of full scale, limit %.2f %%",
                 100 * drift, 100 * DC_DRIFT));

    for (uint64_t j = 0; j < SINE_AFTER; ++j, ++k) {
        int code;
        int64_t sample;
        model.convert(sine(k, 829), code, sample);
    }
    error1 = model.dc1() - dc1;
    error2 = model.dc2() - dc2;
    check("estimates converged after the DC input", std::fabs(error1) <= CONVERGED && std::fabs(error2) <= CONVERGED,
          format("errors %.4f %% and %.4f %%, limit %.2f %%", 100 * error1, 100 * error2, 100 * CONVERGED));
}

} // namespace

// ------------------------------------------------------------------------
// Main
// ------------------------------------------------------------------------
int main(int argc, char** argv)
{
    Paths paths;
    for (int i = 1; i + 1 < argc; i += 2) {
        std::string option = argv[i];
        if (option == "--ideal")
            paths.ideal = argv[i + 1];
        else if (option == "--example")
            paths.example = argv[i + 1];
        else {
            std::fprintf(stderr, "sibpipe_model_tb: unknown option %s\n", option.c_str());
            return 2;
        }
    }
    for (const std::string& path : {paths.ideal, paths.example}) {
        ModelRun probe(path);
        if (!probe.ok()) {
            std::fprintf(stderr, "sibpipe_model_tb: %s cannot be read\n", path.c_str());
            return 2;
        }
    }

    reset_and_valid(paths);
    ideal_converter(paths);
    modes(paths);
    convergence(paths, +1);
    convergence(paths, -1);

    std::printf("failures = %d\n", failures);
    return 0;
}
