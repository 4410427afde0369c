// model_tests: every case of model/tests/, one line each, then `N passed, M failed`.
//   model_tests [--work DIR] [--cases DIR] [NAME...]
#include "check.hpp"
#include "measure_error.hpp"

#include <iostream>
#include <string>

namespace {
std::string g_work = "../build/model_tests";
std::string g_cases = "../tests/cases";
std::vector<std::string> g_failures;
}  // namespace

std::vector<Case>& registry() {
    static std::vector<Case> cases;
    return cases;
}
std::vector<std::string>& failures() { return g_failures; }
void fail(const std::string& what, const char* file, int line) {
    g_failures.push_back(std::string(file) + ":" + std::to_string(line) + ": " + what);
}
const std::string& work_dir() { return g_work; }
const std::string& cases_dir() { return g_cases; }

int main(int argc, char** argv) {
    std::vector<std::string> only;
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        if (a == "--work" && i + 1 < argc) g_work = argv[++i];
        else if (a == "--cases" && i + 1 < argc) g_cases = argv[++i];
        else only.push_back(a);
    }
    int passed = 0, failed = 0;
    for (const auto& c : registry()) {
        if (!only.empty()) {
            bool wanted = false;
            for (const auto& o : only) wanted = wanted || o == c.name;
            if (!wanted) continue;
        }
        g_failures.clear();
        try {
            c.body();
        } catch (const std::exception& e) {
            g_failures.push_back(std::string("unexpected exception: ") + e.what());
        }
        if (g_failures.empty()) {
            ++passed;
            std::cout << "PASS " << c.name << "\n";
        } else {
            ++failed;
            std::cout << "FAIL " << c.name << "\n";
            for (const auto& f : g_failures) std::cout << "     " << f << "\n";
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed > 0 ? 1 : 0;
}
