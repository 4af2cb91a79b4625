// ------------------------------------------------------------------------
// sibpipe_model_run.cpp   conversions through the Verilated converter model
// ------------------------------------------------------------------------
#include "sibpipe_model_run.h"

#include <cmath>
#include <cstdio>

#include "Vsibpipe_model.h"

ModelRun::ModelRun(const std::string& params)
    : context_(new VerilatedContext)
{
    std::string argument = "+params=" + params;
    const char* arguments[] = {"sibpipe_model", argument.c_str()};
    context_->commandArgs(2, arguments);
    top_.reset(new Vsibpipe_model(context_.get()));

    top_->clk = 0;
    top_->rst_n = 1;
    top_->swap_en = 0;
    top_->cal_en = 0;
    top_->vin = 0.0;
    top_->vdda = 0.0;
    top_->dc1_run = 0.0;
    top_->dc2_run = 0.0;
    top_->noise_rms = 0.0;
    top_->seed = 1;
    top_->probe_stage = 0;
    top_->eval();
    top_->vdda = top_->vdd_file;
    top_->noise_rms = top_->noise_file;
    top_->eval();
}

ModelRun::~ModelRun()
{
    top_->final();
}

bool ModelRun::ok() const { return top_->params_ok; }
double ModelRun::noise_file() const { return top_->noise_file; }
double ModelRun::vdd_file() const { return top_->vdd_file; }

double ModelRun::static_residue(int stage, double x, int decision, int swap)
{
    top_->probe_stage = stage;
    top_->probe_x = x;
    top_->probe_d = static_cast<uint32_t>(decision);
    top_->probe_n = static_cast<uint32_t>(swap);
    top_->eval();
    return top_->probe_r;
}

void ModelRun::configure(double dc1, double dc2, double noise, double vdda, uint64_t seed)
{
    top_->dc1_run = dc1;
    top_->dc2_run = dc2;
    top_->noise_rms = noise;
    top_->vdda = vdda;
    top_->seed = seed;
    top_->eval();
}

void ModelRun::edge(bool level)
{
    top_->clk = level;
    top_->eval();
}

// The reset level must meet a clock edge, since a level present from the
// start gives Verilator no event. It is released while clk is low.
void ModelRun::reset()
{
    top_->vin = 0.0;
    top_->rst_n = 0;
    top_->eval();
    for (int cycle = 0; cycle < 2; ++cycle) {
        edge(true);
        edge(false);
    }
    top_->rst_n = 1;
    top_->eval();
    edges_ = 0;
    first_valid_ = -1;
}

void ModelRun::set_modes(bool swap_en, bool cal_en)
{
    top_->swap_en = swap_en;
    top_->cal_en = cal_en;
    top_->eval();
}

// valid rises with the first whole sample, whose p1 began one rising edge
// before the first edge counted here, so the latency is one edge more
bool ModelRun::convert(double vin, int& code, int64_t& sample)
{
    top_->vin = vin;
    edge(true);
    bool produced = false;
    if (top_->valid) {
        if (first_valid_ < 0)
            first_valid_ = edges_;
        sample = edges_ - latency();
        if (sample >= 0) {
            code = dout();
            produced = true;
        }
    }
    edge(false);
    ++edges_;
    return produced;
}

int ModelRun::dout() const
{
    int value = top_->dout & 0xfff;
    return value >= 0x800 ? value - 0x1000 : value;
}

bool ModelRun::valid() const { return top_->valid; }
bool ModelRun::n1() const { return top_->n1; }
bool ModelRun::n2() const { return top_->n2; }

int ModelRun::dc1_code() const { return static_cast<int16_t>(top_->dc1); }
int ModelRun::dc2_code() const { return static_cast<int16_t>(top_->dc2); }
double ModelRun::dc1() const { return dc1_code() * ESTIMATE_LSB; }
double ModelRun::dc2() const { return dc2_code() * ESTIMATE_LSB; }

double ModelRun::span_excess() const { return top_->span_excess; }
int ModelRun::span_stage() const { return top_->span_stage; }
double ModelRun::span_u() const { return top_->span_u; }

// ------------------------------------------------------------------------
// Record run
// ------------------------------------------------------------------------
bool ModelRun::run(const RunSettings& settings, const std::string& trace, RunResult& result)
{
    double noise = settings.noise_given ? settings.noise : noise_file();
    double vdda = settings.vdda_given ? settings.vdda : vdd_file();
    configure(settings.dc1, settings.dc2, noise, vdda, settings.seed);
    set_modes(settings.swap_en, settings.cal_en);
    reset();

    FILE* trace_file = nullptr;
    if (!trace.empty()) {
        trace_file = std::fopen(trace.c_str(), "w");
        if (!trace_file) {
            std::fprintf(stderr, "sibpipe_model: cannot write %s\n", trace.c_str());
            return false;
        }
        std::fprintf(trace_file, "# conversion dc1 dc2 (fractions), run dc1 %.6g dc2 %.6g\n", settings.dc1,
                     settings.dc2);
    }

    // Input of conversion k; a given input list repeats before the record.
    // Consecutive records follow each other with the same coherent sine.
    const uint64_t length = settings.samples * settings.records;
    const uint64_t last = settings.learn + length;
    const double   omega = 2.0 * M_PI * double(settings.signal_bin) / double(settings.samples);
    auto value = [&](uint64_t k) {
        if (!settings.inputs.empty()) {
            int64_t count = int64_t(settings.inputs.size());
            int64_t index = (int64_t(k) - int64_t(settings.learn)) % count;
            return settings.inputs[size_t(index < 0 ? index + count : index)];
        }
        return settings.amplitude * std::sin(omega * double(k));
    };

    result.codes.assign(length, 0);
    uint64_t got = 0;
    uint64_t k = 0;
    for (; got < length; ++k) {
        if (k > last + 64) {
            std::fprintf(stderr, "sibpipe_model: valid never rose within %llu conversions\n",
                         static_cast<unsigned long long>(k));
            if (trace_file)
                std::fclose(trace_file);
            return false;
        }
        int code;
        int64_t sample;
        if (convert(value(k), code, sample) && uint64_t(sample) >= settings.learn
            && uint64_t(sample) < last) {
            result.codes[sample - settings.learn] = code;
            ++got;
        }
        if (trace_file && (k + 1) % settings.trace_every == 0)
            std::fprintf(trace_file, "%llu %.9f %.9f\n", static_cast<unsigned long long>(k + 1), dc1(), dc2());
    }
    if (trace_file)
        std::fclose(trace_file);

    // A fitted line holds only over the points that fixed it
    if (span_excess() > 0.0) {
        std::fprintf(stderr, "sibpipe_model: stage %d reached u = %.4f, %.4f outside the span of its fitted "
                     "points\n", span_stage(), span_u(), span_excess());
        return false;
    }

    result.dc1_final = dc1();
    result.dc2_final = dc2();
    result.conversions = k;
    result.latency = latency();
    result.noise = noise;
    return true;
}

bool write_record(const std::string& path, const std::vector<int>& codes, uint64_t signal_bin,
                  const std::vector<std::string>& comments)
{
    FILE* file = std::fopen(path.c_str(), "w");
    if (!file) {
        std::fprintf(stderr, "sibpipe_model: cannot write %s\n", path.c_str());
        return false;
    }
    for (const auto& comment : comments)
        std::fprintf(file, "# %s\n", comment.c_str());
    std::fprintf(file, "sibpipe-record width=12 fraction=2 order=msb-first samples=%zu bin=%llu\n",
                 codes.size(), static_cast<unsigned long long>(signal_bin));
    for (int code : codes) {
        if (code < -2048 || code > 2047) {
            std::fprintf(stderr, "sibpipe_model: code %d does not fit 12 bits\n", code);
            std::fclose(file);
            return false;
        }
        char bits[13];
        for (int bit = 0; bit < 12; ++bit)
            bits[bit] = ((code >> (11 - bit)) & 1) ? '1' : '0';
        bits[12] = '\0';
        std::fprintf(file, "%s\n", bits);
    }
    return std::fclose(file) == 0;
}
