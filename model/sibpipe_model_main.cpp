// ------------------------------------------------------------------------
// sibpipe_model_main.cpp   command-line driver of the converter model
// ------------------------------------------------------------------------
#include <cerrno>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <ctime>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "sibpipe_model_run.h"

namespace {

void usage(FILE* out)
{
    std::fprintf(out,
        "usage: sibpipe_model --params FILE --mode neither|swap|cal [--learn N] [--samples N]\n"
        "                     [--records N] [--bin B] [--dc1 F] [--dc2 F] [--seed S] --record FILE\n"
        "                     [--trace FILE]\n"
        "       sibpipe_model --params FILE --input FILE --record FILE [--mode M] [--learn N] [--bin B] ...\n"
        "       sibpipe_model --params FILE --static STAIRCASE\n"
        "options: --amplitude V (differential peak, default -0.5 dBFS), --noise V (rms, default the\n"
        "         file's noise_in), --vdda V (default the file's vdd), --trace-every N (default 65536)\n");
}

bool parse_double(const char* text, double& value)
{
    char* end = nullptr;
    errno = 0;
    value = std::strtod(text, &end);
    return errno == 0 && end != text && *end == '\0' && std::isfinite(value);
}

bool parse_count(const char* text, uint64_t& value)
{
    char* end = nullptr;
    errno = 0;
    if (*text == '-')
        return false;
    value = std::strtoull(text, &end, 0);
    return errno == 0 && end != text && *end == '\0';
}

// Lines of numbers, '#' starts a comment
bool read_table(const std::string& path, size_t columns, std::vector<std::vector<double>>& rows)
{
    std::ifstream file(path);
    if (!file) {
        std::fprintf(stderr, "sibpipe_model: cannot open %s\n", path.c_str());
        return false;
    }
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::vector<double> row;
        std::string word;
        while (words >> word) {
            double value;
            if (!parse_double(word.c_str(), value)) {
                std::fprintf(stderr, "sibpipe_model: %s:%d: %s is not a number\n", path.c_str(), number,
                             word.c_str());
                return false;
            }
            row.push_back(value);
        }
        if (row.empty())
            continue;
        if (row.size() != columns) {
            std::fprintf(stderr, "sibpipe_model: %s:%d: expected %zu values, found %zu\n", path.c_str(),
                         number, columns, row.size());
            return false;
        }
        rows.push_back(row);
    }
    return true;
}

// ------------------------------------------------------------------------
// Static comparison with the staircase sweep
// ------------------------------------------------------------------------
int run_static(ModelRun& model, const std::string& path)
{
    std::vector<std::vector<double>> rows;
    if (!read_table(path, 5, rows))
        return 2;

    double gap[9] = {0.0};
    int    count[9] = {0};
    for (const auto& row : rows) {
        int stage = static_cast<int>(row[0]);
        int decision = static_cast<int>(row[2]);
        int swap = static_cast<int>(row[3]);
        if (stage != row[0] || stage < 1 || stage > 8 || decision != row[2] || decision < -1 || decision > 1
            || (swap != 1 && swap != -1) || swap != row[3]) {
            std::fprintf(stderr, "sibpipe_model: %s: bad point %g %g %g %g\n", path.c_str(), row[0], row[1],
                         row[2], row[3]);
            return 2;
        }
        double residue = model.static_residue(stage, row[1], decision, swap);
        gap[stage] = std::fmax(gap[stage], std::fabs(residue - row[4]));
        ++count[stage];
    }
    if (count[1] == 0 || count[2] == 0) {
        std::fprintf(stderr, "sibpipe_model: %s holds no point of stage %d\n", path.c_str(),
                     count[1] == 0 ? 1 : 2);
        return 2;
    }

    for (int stage = 1; stage <= 8; ++stage)
        if (count[stage] > 0)
            std::printf("residue_gap_s%d_uv = %.3f\n", stage, 1e6 * gap[stage]);
    std::printf("residue_gap_uv = %.3f\n", 1e6 * std::fmax(gap[1], gap[2]));
    return 0;
}

// NAME.rec becomes NAME_01.rec and so on
std::string numbered(const std::string& path, uint64_t index)
{
    char suffix[8];
    std::snprintf(suffix, sizeof suffix, "_%02llu", static_cast<unsigned long long>(index));
    size_t slash = path.find_last_of('/');
    size_t dot = path.find_last_of('.');
    if (dot == std::string::npos || (slash != std::string::npos && dot < slash))
        return path + suffix;
    return path.substr(0, dot) + suffix + path.substr(dot);
}

} // namespace

// ------------------------------------------------------------------------
// Command line
// ------------------------------------------------------------------------
int main(int argc, char** argv)
{
    std::string params, mode = "cal", record, trace, input, staircase;
    RunSettings settings;
    bool learn_given = false;
    bool mode_given = false;
    bool amplitude_given = false;

    for (int i = 1; i < argc; ++i) {
        std::string option = argv[i];
        if (option == "--help" || option == "-h") {
            usage(stdout);
            return 0;
        }
        if (i + 1 >= argc) {
            std::fprintf(stderr, "sibpipe_model: %s needs a value\n", option.c_str());
            return 2;
        }
        const char* value = argv[++i];
        bool ok = true;
        if (option == "--params")
            params = value;
        else if (option == "--mode") {
            mode = value;
            mode_given = true;
        } else if (option == "--record")
            record = value;
        else if (option == "--trace")
            trace = value;
        else if (option == "--input")
            input = value;
        else if (option == "--static")
            staircase = value;
        else if (option == "--learn") {
            ok = parse_count(value, settings.learn);
            learn_given = true;
        } else if (option == "--samples")
            ok = parse_count(value, settings.samples);
        else if (option == "--records")
            ok = parse_count(value, settings.records) && settings.records >= 1 && settings.records <= 99;
        else if (option == "--bin")
            ok = parse_count(value, settings.signal_bin);
        else if (option == "--seed")
            ok = parse_count(value, settings.seed);
        else if (option == "--trace-every")
            ok = parse_count(value, settings.trace_every) && settings.trace_every > 0;
        else if (option == "--dc1")
            ok = parse_double(value, settings.dc1);
        else if (option == "--dc2")
            ok = parse_double(value, settings.dc2);
        else if (option == "--amplitude") {
            ok = parse_double(value, settings.amplitude);
            amplitude_given = true;
        } else if (option == "--noise") {
            ok = parse_double(value, settings.noise) && settings.noise >= 0.0;
            settings.noise_given = true;
        } else if (option == "--vdda") {
            ok = parse_double(value, settings.vdda);
            settings.vdda_given = true;
        } else {
            std::fprintf(stderr, "sibpipe_model: unknown option %s\n", option.c_str());
            usage(stderr);
            return 2;
        }
        if (!ok) {
            std::fprintf(stderr, "sibpipe_model: bad value %s for %s\n", value, option.c_str());
            return 2;
        }
    }

    if (params.empty()) {
        std::fprintf(stderr, "sibpipe_model: --params is required\n");
        usage(stderr);
        return 2;
    }

    ModelRun model(params);
    if (!model.ok())
        return 2;

    if (!staircase.empty())
        return run_static(model, staircase);

    if (mode == "neither") {
        settings.swap_en = false;
        settings.cal_en = false;
    } else if (mode == "swap") {
        settings.swap_en = true;
        settings.cal_en = false;
    } else if (mode == "cal") {
        settings.swap_en = true;
        settings.cal_en = true;
    } else {
        std::fprintf(stderr, "sibpipe_model: mode %s is not neither, swap or cal\n", mode.c_str());
        return 2;
    }
    if (!mode_given && input.empty()) {
        std::fprintf(stderr, "sibpipe_model: --mode is required\n");
        return 2;
    }
    if (record.empty()) {
        std::fprintf(stderr, "sibpipe_model: --record is required\n");
        return 2;
    }

    // Learning in the calibrated mode defaults to 2^24 conversions, the
    // other modes only fill the pipeline
    if (!learn_given)
        settings.learn = settings.cal_en ? (uint64_t(1) << 24) : 64;

    if (!input.empty()) {
        std::vector<std::vector<double>> rows;
        if (!read_table(input, 1, rows))
            return 2;
        for (const auto& row : rows)
            settings.inputs.push_back(row[0]);
        if (settings.inputs.size() < 8) {
            std::fprintf(stderr, "sibpipe_model: %s holds %zu values, at least 8 are needed\n",
                         input.c_str(), settings.inputs.size());
            return 2;
        }
        settings.samples = settings.inputs.size();
        if (settings.records != 1) {
            std::fprintf(stderr, "sibpipe_model: --records takes a sine, not --input\n");
            return 2;
        }
        if (amplitude_given)
            std::fprintf(stderr, "sibpipe_model: --amplitude has no effect with --input\n");
    }
    if (settings.samples < 8 || settings.signal_bin < 1 || 2 * settings.signal_bin >= settings.samples) {
        std::fprintf(stderr, "sibpipe_model: bin %llu does not fit %llu samples\n",
                     static_cast<unsigned long long>(settings.signal_bin),
                     static_cast<unsigned long long>(settings.samples));
        return 2;
    }

    std::clock_t start = std::clock();
    RunResult result;
    if (!model.run(settings, trace, result))
        return 1;
    double cpu = double(std::clock() - start) / CLOCKS_PER_SEC;

    std::vector<std::string> comments = {
        "sibpipe model, mode " + mode + ", params " + params,
        "learn " + std::to_string(settings.learn) + ", dc1 " + std::to_string(settings.dc1) + ", dc2 "
            + std::to_string(settings.dc2) + ", seed " + std::to_string(settings.seed),
    };
    if (settings.records == 1) {
        if (!write_record(record, result.codes, settings.signal_bin, comments))
            return 1;
    } else {
        for (uint64_t index = 0; index < settings.records; ++index) {
            auto first = result.codes.begin() + index * settings.samples;
            std::vector<int> codes(first, first + settings.samples);
            auto extra = comments;
            extra.push_back("record " + std::to_string(index + 1) + " of " + std::to_string(settings.records));
            if (!write_record(numbered(record, index + 1), codes, settings.signal_bin, extra))
                return 1;
        }
    }

    std::printf("dc1_applied = %.6g\n", settings.dc1);
    std::printf("dc2_applied = %.6g\n", settings.dc2);
    std::printf("dc1_final = %.9f\n", result.dc1_final);
    std::printf("dc2_final = %.9f\n", result.dc2_final);
    std::printf("conversions = %llu\n", static_cast<unsigned long long>(result.conversions));
    std::printf("latency = %d\n", result.latency);
    std::printf("noise_rms_v = %.6g\n", result.noise);
    std::printf("cpu_s = %.2f\n", cpu);
    return 0;
}
