// Controller harness

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vifc_ctrl.h"
#include "verilated.h"

namespace {

const int64_t HALF_PERIOD_PS = 5000;

struct Change {
    int64_t time_ps;
    std::string signal;
    int level;
};

struct Output {
    const char *name;
    uint32_t value;
};

int64_t to_ps(double time_ns) { return static_cast<int64_t>(std::llround(time_ns * 1000.0)); }

bool parse_time(const std::string &word, double &time_ns) {
    const char *text = word.c_str();
    char *end = nullptr;
    errno = 0;
    time_ns = std::strtod(text, &end);
    return errno == 0 && end != text && *end == '\0' && std::isfinite(time_ns) && time_ns >= 0.0;
}

// Read the stimulus, rejecting any line that is not 'time_ns signal level'
bool read_stimulus(const char *path, std::vector<Change> &changes) {
    std::ifstream file(path);
    if (!file) {
        std::fprintf(stderr, "ifc_ctrl_tb: cannot read stimulus %s\n", path);
        return false;
    }
    std::string line;
    int number = 0;
    int64_t last_ps = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream words(line);
        std::string time_word, signal, level_word, extra;
        if (!(words >> time_word)) continue;
        double time_ns = 0.0;
        bool good = static_cast<bool>(words >> signal >> level_word) && !(words >> extra) &&
                    parse_time(time_word, time_ns) && (level_word == "0" || level_word == "1") &&
                    (signal == "rst_n" || signal == "en" || signal == "start" || signal == "fire");
        if (!good) {
            std::fprintf(stderr, "ifc_ctrl_tb: %s:%d: malformed line '%s'\n", path, number, line.c_str());
            return false;
        }
        int64_t time_ps = to_ps(time_ns);
        if (time_ps < last_ps) {
            std::fprintf(stderr, "ifc_ctrl_tb: %s:%d: time %s goes back\n", path, number, time_word.c_str());
            return false;
        }
        last_ps = time_ps;
        changes.push_back({time_ps, signal, level_word == "1" ? 1 : 0});
    }
    return true;
}

void apply(Vifc_ctrl &top, const Change &change) {
    if (change.signal == "rst_n") top.rst_n = change.level;
    else if (change.signal == "en") top.en = change.level;
    else if (change.signal == "start") top.start = change.level;
    else top.fire = change.level;
}

void sample(const Vifc_ctrl &top, std::vector<Output> &outputs) {
    const uint32_t values[] = {top.ana_en, top.cal,       top.column_enable, top.done,
                               top.busy,   top.cal_error, top.code,          top.tcnt};
    for (size_t i = 0; i < outputs.size(); ++i) outputs[i].value = values[i];
}

void write_changes(FILE *trace, int64_t time_ps, const std::vector<Output> &before,
                   const std::vector<Output> &after, bool all) {
    for (size_t i = 0; i < after.size(); ++i) {
        if (all || before[i].value != after[i].value)
            std::fprintf(trace, "%.3f %s %u\n", time_ps / 1000.0, after[i].name, after[i].value);
    }
}

}  // namespace

int main(int argc, char **argv) {
    if (argc != 4) {
        std::fprintf(stderr, "usage: %s STIMULUS TRACE END_NS\n", argv[0]);
        return 2;
    }
    double end_ns = 0.0;
    if (!parse_time(argv[3], end_ns)) {
        std::fprintf(stderr, "ifc_ctrl_tb: bad end time '%s'\n", argv[3]);
        return 2;
    }
    const int64_t end_ps = to_ps(end_ns);

    std::vector<Change> changes;
    if (!read_stimulus(argv[1], changes)) return 2;

    FILE *trace = std::fopen(argv[2], "w");
    if (!trace) {
        std::fprintf(stderr, "ifc_ctrl_tb: cannot write trace %s\n", argv[2]);
        return 2;
    }

    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto top = std::make_unique<Vifc_ctrl>(context.get());

    // Start with every input low and write every output's first value
    top->clk = 0;
    top->rst_n = 0;
    top->en = 0;
    top->start = 0;
    top->fire = 0;
    size_t next = 0;
    while (next < changes.size() && changes[next].time_ps == 0) apply(*top, changes[next++]);
    top->eval();

    std::vector<Output> before = {{"ana_en", 0}, {"cal", 0},       {"column_enable", 0}, {"done", 0},
                                  {"busy", 0},   {"cal_error", 0}, {"code", 0},          {"tcnt", 0}};
    std::vector<Output> after = before;
    sample(*top, after);
    write_changes(trace, 0, before, after, true);
    before = after;

    // Step from event to event. Stimulus at a clock edge is applied after the edge,
    // so a synchronous input changed there is first seen at the next rising edge.
    int64_t edge_ps = HALF_PERIOD_PS;
    while (true) {
        int64_t stimulus_ps = next < changes.size() ? changes[next].time_ps : INT64_MAX;
        int64_t now_ps = std::min(edge_ps, stimulus_ps);
        if (now_ps > end_ps) break;
        context->time(now_ps);

        if (now_ps == edge_ps) {
            top->clk = !top->clk;
            top->eval();
            edge_ps += HALF_PERIOD_PS;
        }
        if (now_ps == stimulus_ps) {
            while (next < changes.size() && changes[next].time_ps == now_ps) apply(*top, changes[next++]);
            top->eval();
        }

        sample(*top, after);
        write_changes(trace, now_ps, before, after, false);
        before = after;
    }

    top->final();
    if (std::fclose(trace) != 0) {
        std::fprintf(stderr, "ifc_ctrl_tb: cannot finish trace %s\n", argv[2]);
        return 2;
    }
    return 0;
}
