// ------------------------------------------------------------------------
// sibpipe_model_run.h   conversions through the Verilated converter model
// ------------------------------------------------------------------------
#ifndef SIBPIPE_MODEL_RUN_H
#define SIBPIPE_MODEL_RUN_H

#include <cstdint>
#include <memory>
#include <string>
#include <vector>

#include "verilated.h"

class Vsibpipe_model;

// One LSB of dc1 and dc2 is 2^-20 of mismatch
constexpr double ESTIMATE_LSB = 1.0 / 1048576.0;

struct RunSettings {
    bool                swap_en     = true;
    bool                cal_en      = true;
    uint64_t            learn       = 0;
    uint64_t            samples     = 4096;
    uint64_t            records     = 1;
    uint64_t            signal_bin  = 829;
    uint64_t            seed        = 1;
    uint64_t            trace_every = 65536;
    double              dc1         = 0.0;
    double              dc2         = 0.0;
    double              amplitude   = 0.6 * 0.94406087628592339;
    double              noise       = 0.0;
    bool                noise_given = false;
    double              vdda        = 0.0;
    bool                vdda_given  = false;
    std::vector<double> inputs;
};

struct RunResult {
    std::vector<int> codes;
    double           dc1_final   = 0.0;
    double           dc2_final   = 0.0;
    uint64_t         conversions = 0;
    int              latency     = 0;
    double           noise       = 0.0;
};

class ModelRun {
public:
    explicit ModelRun(const std::string& params);
    ~ModelRun();

    bool ok() const;
    double noise_file() const;
    double vdd_file() const;

    // Static residue of one stage with the circuit's own mismatch
    double static_residue(int stage, double x, int decision, int swap);

    // Low-level use: set the run, reset, then one conversion a call. The
    // code returned belongs to the sample given `latency` calls earlier.
    void configure(double dc1, double dc2, double noise, double vdda, uint64_t seed);
    void reset();
    void set_modes(bool swap_en, bool cal_en);
    bool convert(double vin, int& code, int64_t& sample);

    int    latency() const { return first_valid_ < 0 ? -1 : first_valid_ + 1; }
    int    dout() const;
    bool   valid() const;
    bool   n1() const;
    bool   n2() const;
    double dc1() const;
    double dc2() const;
    int    dc1_code() const;
    int    dc2_code() const;

    // Largest excursion of u outside a stage's fitted span so far, the
    // stage (1 to 8) and the u where it happened
    double span_excess() const;
    int    span_stage() const;
    double span_u() const;

    // Whole record run of the driver
    bool run(const RunSettings& settings, const std::string& trace, RunResult& result);

private:
    void edge(bool level);

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vsibpipe_model>   top_;
    int64_t                           edges_       = 0;
    int64_t                           first_valid_ = -1;
};

bool write_record(const std::string& path, const std::vector<int>& codes, uint64_t signal_bin,
                  const std::vector<std::string>& comments);

#endif
