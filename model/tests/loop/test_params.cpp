// Parameters: every name once, numbers only, physical values; a missing file, name or table
// fails the command with no figure.
#include "../check.hpp"
#include "../signals.hpp"
#include "loop/model_cli.hpp"
#include "loop/params.hpp"
#include "loop_cases.hpp"
#include "measure_error.hpp"

#include <sstream>

namespace {

const char* kNames[] = {"fref_hz", "n", "icp_a", "updn_mismatch", "overlap_s", "r_ohm", "c1_f", "c2h_f", "vdmax_v"};

// The tt parameters' text with the line of `name` replaced by `line` ("" drops it).
std::string with_line(const std::string& name, const std::string& line) {
    std::istringstream in(params_text(tt_params()));
    std::string l, out;
    while (std::getline(in, l)) out += (l.rfind(name + " =", 0) == 0) ? (line.empty() ? "" : line + "\n") : l + "\n";
    return out;
}

void expect_bad(const std::string& name, const std::string& text) {
    const std::string path = work_path(name);
    write_text(path, text);
    bool thrown = false;
    try {
        read_params(path);
    } catch (const MeasureError&) {
        thrown = true;
    }
    if (!thrown) fail(name + ": read without an error", __FILE__, __LINE__);
}

}  // namespace

TEST_CASE(params_read) {
    const std::string path = work_path("par_good.params");
    write_text(path, "# loop parameters\n\n" + params_text(tt_params()) + "   # trailing comment\n");
    const LoopParams p = read_params(path);
    CHECK(p.fref == 250e6 && p.N == 30 && p.Icp == 22.4e-6 && p.R == 38e3 && p.C1 == 18e-12);
    CHECK(p.C2h == 0.6e-12 && p.vdmax == 0.7 && p.overlap == 150e-12 && p.mismatch == 0);
    write_text(path, "icp_a = 1e-5  # comment after a value\n" + with_line("icp_a", ""));
    CHECK(read_params(path).Icp == 1e-5);
}

TEST_CASE(params_missing_or_garbled_fail) {
    for (const char* n : kNames) expect_bad(std::string("par_missing_") + n + ".params", with_line(n, ""));
    expect_bad("par_unknown.params", params_text(tt_params()) + "r_kohm = 38\n");
    expect_bad("par_twice.params", params_text(tt_params()) + "r_ohm = 38e3\n");
    expect_bad("par_unit.params", with_line("r_ohm", "r_ohm = 38k"));
    expect_bad("par_word.params", with_line("c1_f", "c1_f = eighteen"));
    expect_bad("par_empty_value.params", with_line("c1_f", "c1_f ="));
    expect_bad("par_no_eq.params", with_line("c1_f", "c1_f 18e-12"));
    expect_bad("par_two_a_line.params", with_line("n", "n = 30  fref_hz = 250e6"));
    expect_bad("par_negative.params", with_line("icp_a", "icp_a = -22.4e-6"));
    expect_bad("par_zero_c2.params", with_line("c2h_f", "c2h_f = 0"));
    expect_bad("par_n.params", with_line("n", "n = 30.5"));
    expect_bad("par_overlap.params", with_line("overlap_s", "overlap_s = 3e-9"));
    expect_bad("par_mismatch.params", with_line("updn_mismatch", "updn_mismatch = 3"));
    expect_bad("par_empty.params", "");
    CHECK_THROWS(read_params(work_path("par_no_such.params")));
}

TEST_CASE(params_and_table_missing_fail_the_commands) {
    const std::string params = write_params("par_cmd.params", tt_params());
    const std::string table = write_linear_table("par_cmd.tsv", 7.5e9, 167e6, 264e6);
    const std::string no_params = work_path("par_cmd_none.params"), no_table = work_path("par_cmd_none.tsv");
    const std::string bad = work_path("par_cmd_bad.params");
    write_text(bad, with_line("r_ohm", ""));
    std::string out, err;
    for (const char* cmd : {"response", "lock"}) {
        CHECK(run_main(pllmodel_main, {cmd, no_params, table}, out, err) == 2);
        CHECK(run_main(pllmodel_main, {cmd, params, no_table}, out, err) == 2);
        CHECK(run_main(pllmodel_main, {cmd, bad, table}, out, err) == 2);
        CHECK(run_main(pllmodel_main, {cmd, table, params}, out, err) == 2);   // swapped
        CHECK(out.empty());
    }
    const std::string dumpf = work_path("par_cmd_step.txt");
    CHECK(run_main(pllmodel_main, {"step", params, no_table, "--step", "2e-10", "--dump", dumpf}, out, err) == 2);
    CHECK(run_main(pllmodel_main, {"step", no_params, table, "--step", "2e-10", "--dump", dumpf}, out, err) == 2);
    CHECK(run_main(pllmodel_main, {"step", params, table, "--dump", dumpf}, out, err) == 2);   // no --step
    CHECK(run_main(pllmodel_main, {"step", params, table, "--step", "2e-9", "--dump", dumpf}, out, err) == 2);
    CHECK(out.empty());
    CHECK(!err.empty());
}
