#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vcattail.h"
#include "verilated.h"

namespace {

const char *const PARAMETER_NAMES[] = {
    "common_mode",     "buffer_offset",     "buffer_gain_error", "buffer_quadratic",
    "buffer_cubic",    "switch_offset",     "switch_gain_error", "switch_quadratic",
    "switch_cubic",    "tau",               "noise_rms",
};

const int STEPS_PER_PERIOD = 1000;  // 50 ps at 20 MS/s
const int WARMUP_PERIODS = 20;
const double READ_BEFORE = 2e-9;    // held samples are read this long before each rising clk edge

struct Options {
    std::string params;
    std::string out;
    int samples = 128;
    int cycles = 31;
    double rate = 20e6;
    double amplitude = 0.25;
    double step = 0.0;
    bool noise_given = false;
    double noise_rms = 0.0;
};

class Failure : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

std::string trim(const std::string &text) {
    const char *space = " \t\r";
    size_t first = text.find_first_not_of(space);
    if (first == std::string::npos) return "";
    size_t last = text.find_last_not_of(space);
    return text.substr(first, last - first + 1);
}

bool parse_number(const std::string &text, double &value) {
    if (text.empty()) return false;
    char *end = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &end);
    return errno == 0 && *end == '\0' && std::isfinite(value);
}

// PARAMETER FILE
// One "name = value" a line in SI units, '#' starts a comment. Every name
// must be given exactly once, and nothing else may stand in the file.
std::map<std::string, double> read_parameters(const std::string &path) {
    std::ifstream file(path);
    if (!file) throw Failure("cannot read parameter file " + path + ": " + std::strerror(errno));

    std::map<std::string, double> values;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::string where = path + " line " + std::to_string(number) + ": ";
        std::string text = trim(line.substr(0, line.find('#')));
        if (text.empty()) continue;

        size_t equals = text.find('=');
        if (equals == std::string::npos)
            throw Failure(where + "expected 'name = value', got '" + text + "'");
        std::string name = trim(text.substr(0, equals));
        std::string field = trim(text.substr(equals + 1));

        bool known = false;
        for (const char *parameter : PARAMETER_NAMES) known = known || name == parameter;
        if (!known) throw Failure(where + "unknown parameter '" + name + "'");
        if (values.count(name)) throw Failure(where + "parameter '" + name + "' given twice");
        double value;
        if (!parse_number(field, value))
            throw Failure(where + "value of '" + name + "' is not a finite number: '" + field + "'");
        values[name] = value;
    }

    std::string missing;
    for (const char *parameter : PARAMETER_NAMES)
        if (!values.count(parameter)) missing += std::string(missing.empty() ? "" : ", ") + parameter;
    if (!missing.empty()) throw Failure("parameter file " + path + " lacks " + missing);
    if (values["tau"] < 0) throw Failure("parameter file " + path + ": tau is negative");
    if (values["noise_rms"] < 0) throw Failure("parameter file " + path + ": noise_rms is negative");
    return values;
}

// COMMAND LINE
Options parse_options(int argc, char **argv) {
    Options options;
    for (int index = 1; index < argc; ++index) {
        std::string flag = argv[index];
        if (index + 1 >= argc) throw Failure("option " + flag + " needs a value");
        std::string text = argv[++index];
        double value;
        bool numeric = parse_number(text, value);
        if (flag == "--params") {
            options.params = text;
        } else if (flag == "--out") {
            options.out = text;
        } else if (!numeric) {
            throw Failure("option " + flag + " needs a number, got '" + text + "'");
        } else if (flag == "--samples") {
            options.samples = static_cast<int>(value);
        } else if (flag == "--cycles") {
            options.cycles = static_cast<int>(value);
        } else if (flag == "--rate") {
            options.rate = value;
        } else if (flag == "--amplitude") {
            options.amplitude = value;
        } else if (flag == "--step") {
            options.step = value;
        } else if (flag == "--noise-rms") {
            options.noise_given = true;
            options.noise_rms = value;
        } else {
            throw Failure("unknown option " + flag);
        }
    }
    if (options.params.empty() || options.out.empty())
        throw Failure("usage: cattail_tb --params FILE --out FILE [--samples N] [--cycles N] "
                      "[--rate HZ] [--amplitude V] [--step V] [--noise-rms V]");
    if (options.samples < 2 || options.cycles < 0 || options.rate <= 0)
        throw Failure("--samples, --cycles and --rate must be positive");
    if (options.noise_given && options.noise_rms < 0) throw Failure("--noise-rms is negative");
    return options;
}

void run(const Options &options) {
    std::map<std::string, double> parameters = read_parameters(options.params);
    if (options.noise_given) parameters["noise_rms"] = options.noise_rms;

    auto context = std::make_unique<VerilatedContext>();
    auto model = std::make_unique<Vcattail>(context.get());
    model->common_mode = parameters["common_mode"];
    model->buffer_offset = parameters["buffer_offset"];
    model->buffer_gain_error = parameters["buffer_gain_error"];
    model->buffer_quadratic = parameters["buffer_quadratic"];
    model->buffer_cubic = parameters["buffer_cubic"];
    model->switch_offset = parameters["switch_offset"];
    model->switch_gain_error = parameters["switch_gain_error"];
    model->switch_quadratic = parameters["switch_quadratic"];
    model->switch_cubic = parameters["switch_cubic"];
    model->tau = parameters["tau"];
    model->noise_rms = parameters["noise_rms"];

    // STIMULUS
    // clk is high for the first half of each period. The sine runs from time
    // zero, the step (if any) starts with the first recorded period.
    const double period = 1.0 / options.rate;
    const double step_time = period / STEPS_PER_PERIOD;
    const double freq = options.cycles * options.rate / options.samples;
    const double pi = 3.14159265358979323846;
    const int read_step = STEPS_PER_PERIOD - static_cast<int>(std::lround(READ_BEFORE / step_time));
    const double common_mode = parameters["common_mode"];
    model->step = step_time;

    std::ofstream out(options.out);
    if (!out) throw Failure("cannot write " + options.out + ": " + std::strerror(errno));
    out << "time outp outn\n";
    char row[128];

    for (int period_index = 0; period_index < WARMUP_PERIODS + options.samples; ++period_index) {
        for (int index = 1; index <= STEPS_PER_PERIOD; ++index) {
            double time = (period_index * STEPS_PER_PERIOD + index) * step_time;
            double sine = options.amplitude * std::sin(2 * pi * freq * time);
            double step = period_index >= WARMUP_PERIODS ? options.step / 2 : 0.0;
            model->inp = common_mode + sine + step;
            model->inn = common_mode - sine - step;
            model->clk = index <= STEPS_PER_PERIOD / 2;
            model->tick = 0;
            model->eval();
            model->tick = 1;
            model->eval();

            if (period_index >= WARMUP_PERIODS && index == read_step) {
                std::snprintf(row, sizeof row, "%.12e %.12e %.12e\n", time, model->outp, model->outn);
                out << row;
            }
        }
    }
    model->final();
    out.close();
    if (!out) throw Failure("writing " + options.out + " failed");
}

}  // namespace

int main(int argc, char **argv) {
    try {
        run(parse_options(argc, argv));
    } catch (const Failure &error) {
        std::fprintf(stderr, "cattail_tb: %s\n", error.what());
        return 1;
    }
    return 0;
}
