// cases: the logic bench's cases, each named after what it proves (doc/pages/logic.md,
// "Logic bench", says what each proves and the figure it checks).
#pragma once
#include "logic_bench/spread.hpp"
#include "loop/oscillator.hpp"
#include "loop/params.hpp"

#include <string>
#include <vector>

struct BenchInputs {
    LoopParams params;             // the sample loop (tests/cases/model_tt.params)
    Tuning tuning;                 // its tuning table (tests/cases/model_tt_tuning.tsv)
    std::vector<SpreadSet> spread; // tests/cases/logic_spread.tsv
};

struct CaseResult {
    std::string name;
    int checks = 0;
    std::vector<std::string> failed;             // each failed check, in words
    std::vector<std::string> figures;            // "name value", in the order taken
    int false_flags = 0;                         // monitor flags raised while lock was high
    std::vector<double> monitor_locked_pct;      // readings of windows in lock, error against the model
    std::vector<double> monitor_unlocked_pct;    // readings outside lock (failed state), the same
    double lock_time_us = -1;                    // from reset, where the case locks from reset
    double release_hold_ns = -1;                 // least time from the band's last change to a rise of pfd_en
    bool passed() const { return failed.empty(); }
};

// The case names in the order run.
std::vector<std::string> case_names(const BenchInputs& in);
// Runs one case by name; throws MeasureError when it can't run.
CaseResult run_case(const BenchInputs& in, const std::string& name);
