// logic_bench: the logic's self-checking bench, closed around the loop model (PllModel with
// the Verilated logic).
//
//   logic_bench PARAMS TUNING SPREAD [CASE...]
//
// PARAMS and TUNING are the sample loop (tests/cases/model_tt.params and
// model_tt_tuning.tsv), SPREAD the bench's own spread of oscillator, pump and filter
// parameters around it (tests/cases/logic_spread.tsv; spread.hpp has its equations). With
// CASE names it runs those alone.
//
// Prints one line a case, `PASS name: figures` or `FAIL name: figures; failed: checks`, then
//   failures                   failed checks over every case (a failed case stays in, as a
//                              listed miss, and counts here)
//   cases                      cases run
//   monitor_error_pct          the monitor's reading against the model's true mean frequency
//                              over the same window, worst by magnitude with its sign, over
//                              the windows read while lock was high
//   monitor_error_unlocked_pct the same over the readings in the failed state (8 % off, no
//                              band in reach, a loop that can't lock)
//   false_flags                monitor flags raised while lock was high, over every case
//   lock_time_max_us           the longest lock from reset among the cases that lock from reset
//   release_band_hold_min_ns   the least time from the band's last change to a rise of pfd_en,
//                              over every release in every case (each case checks >= 24 ns)
// A worst over no reading is not printed (the row that judges it then fails). The status is
// 0 when every case ran, whatever its checks, and 2 with one message on stderr when the bench
// can't run (a missing or garbled input, a case that can't run).
#include "logic_bench/bench_measure.hpp"
#include "logic_bench/cases.hpp"
#include "measure_error.hpp"

#include <cmath>
#include <cstdio>
#include <iostream>
#include <string>
#include <vector>

int main(int argc, char** argv) {
    try {
        if (argc < 4) throw MeasureError("usage: logic_bench PARAMS TUNING SPREAD [CASE...]");
        BenchInputs in{read_params(argv[1]), read_tuning_curves(argv[2]), read_spread(argv[3])};
        std::vector<std::string> names(argv + 4, argv + argc);
        if (names.empty()) names = case_names(in);

        int failures = 0, false_flags = 0;
        Worst mon_locked, mon_unlocked;
        double lock_max = -1, hold_min = -1;
        std::vector<std::string> misses;
        for (const auto& name : names) {
            const CaseResult r = run_case(in, name);
            std::string line = (r.passed() ? "PASS " : "FAIL ") + r.name + ":";
            for (size_t i = 0; i < r.figures.size(); ++i) line += (i ? ", " : " ") + r.figures[i];
            if (!r.passed()) {
                line += "; failed:";
                for (size_t i = 0; i < r.failed.size(); ++i) line += (i ? "; " : " ") + r.failed[i];
                misses.push_back(r.name);
            }
            std::cout << line << "\n" << std::flush;
            failures += static_cast<int>(r.failed.size());
            false_flags += r.false_flags;
            for (double e : r.monitor_locked_pct) mon_locked.add(e);
            for (double e : r.monitor_unlocked_pct) mon_unlocked.add(e);
            if (r.lock_time_us > lock_max) lock_max = r.lock_time_us;
            if (r.release_hold_ns >= 0 && (hold_min < 0 || r.release_hold_ns < hold_min)) hold_min = r.release_hold_ns;
        }
        std::string miss_line = "misses:";
        for (const auto& m : misses) miss_line += " " + m;
        std::cout << (misses.empty() ? "misses: none" : miss_line) << "\n";
        char b[64];
        auto pct = [&b](double v) {   // 4 decimals, and no "-0.0000"
            std::snprintf(b, sizeof b, "%.4f", std::fabs(v) < 5e-5 ? 0.0 : v);
            return std::string(b);
        };
        std::cout << "failures = " << failures << "\n";
        std::cout << "cases = " << names.size() << "\n";
        if (!mon_locked.empty()) {
            std::cout << "monitor_error_pct = " << pct(mon_locked.value()) << "\n";
        }
        if (!mon_unlocked.empty()) {
            std::cout << "monitor_error_unlocked_pct = " << pct(mon_unlocked.value()) << "\n";
        }
        std::cout << "false_flags = " << false_flags << "\n";
        if (lock_max >= 0) {
            std::snprintf(b, sizeof b, "%.2f", lock_max);
            std::cout << "lock_time_max_us = " << b << "\n";
        }
        if (hold_min >= 0) {
            std::snprintf(b, sizeof b, "%.1f", hold_min);
            std::cout << "release_band_hold_min_ns = " << b << "\n";
        }
        return 0;
    } catch (const std::exception& e) {
        std::cerr << "logic_bench: " << e.what() << "\n";
        return 2;
    }
}
