// Errors: a missing file, a missing column, a garbled or non-numeric line, decreasing
// time, too few edges, a bad option: each exits 2 with a message and prints no figure.
#include "check.hpp"
#include "measure_error.hpp"
#include "signals.hpp"
#include "wrdata.hpp"

namespace {

const std::string kGood = " time v(a) v(b)\n 0 0 1\n 1e-9 1 0\n 2e-9 0 1\n 3e-9 1 0\n 4e-9 0 1\n";

// Writes text, runs pllmeasure on it; the status must be 2, stdout empty, stderr a message.
void expect_failure(const std::string& name, const std::string& text, std::vector<std::string> args) {
    const std::string path = work_path(name);
    write_text(path, text);
    args.insert(args.begin() + 1, path);
    std::string out, err;
    const int status = run_pllmeasure(args, out, err);
    if (status != 2) fail(name + ": status " + std::to_string(status) + ", expected 2", __FILE__, __LINE__);
    if (!out.empty()) fail(name + ": printed figures on failure: " + out, __FILE__, __LINE__);
    if (err.empty()) fail(name + ": no message", __FILE__, __LINE__);
}

const std::vector<std::string> kFreq = {"freq", "--col", "v(a)", "--level", "0.5"};

}  // namespace

TEST_CASE(good_file_reads) {
    const std::string path = work_path("good.txt");
    write_text(path, kGood);
    const Table t = read_wrdata(path);
    CHECK(t.rows() == 5);
    CHECK(t.column("V(A)")[1] == 1);
    std::string out, err;
    CHECK(run_pllmeasure({"freq", path, "--col", "v(a)", "--level", "0.5"}, out, err) == 0);
    CHECK_NEAR(figure(out, "freq_hz"), 0.5e9, 1);
}

TEST_CASE(missing_file_fails) {
    std::string out, err;
    CHECK(run_pllmeasure({"freq", work_path("no_such_file.txt"), "--col", "v(a)", "--level", "0.5"}, out, err) == 2);
    CHECK(out.empty());
    CHECK_THROWS(read_wrdata(work_path("no_such_file.txt")));
    CHECK(run_pllmeasure({"tuning", work_path("no_such_table.tsv")}, out, err) == 2);
}

TEST_CASE(missing_column_fails) {
    expect_failure("missing_col.txt", kGood, {"freq", "--col", "v(c)", "--level", "0.5"});
    expect_failure("missing_minus.txt", kGood, {"freq", "--col", "v(a)", "--minus", "v(c)", "--level", "0.5"});
    expect_failure("tuning_no_vcm.tsv", "band vd f_hz\n0 0 7.5e9\n1 0 7.3e9\n", {"tuning"});
}

TEST_CASE(garbled_line_fails) {
    expect_failure("garbled.txt", kGood + " 5e-9 0 1 7\n", kFreq);                   // too many fields
    expect_failure("short_row.txt", " time v(a) v(b)\n 0 0 1\n 1e-9 1\n 2e-9 0 1\n", kFreq);
    expect_failure("non_numeric.txt", " time v(a) v(b)\n 0 0 1\n 1e-9 1 x\n 2e-9 0 1\n", kFreq);
    expect_failure("half_number.txt", " time v(a) v(b)\n 0 0 1\n 1e-9 1.0e 0\n 2e-9 0 1\n", kFreq);
    expect_failure("nan_value.txt", " time v(a) v(b)\n 0 0 1\n 1e-9 nan 0\n 2e-9 0 1\n", kFreq);
    expect_failure("no_header.txt", " 0 0 1\n 1e-9 1 0\n", kFreq);
    expect_failure("no_rows.txt", " time v(a) v(b)\n", kFreq);
    expect_failure("empty.txt", "", kFreq);
    expect_failure("not_time.txt", " v(a) v(b)\n 0 1\n 1 0\n", {"freq", "--col", "v(a)", "--level", "0.5"});
    expect_failure("tuning_garbled.tsv", "band\tvd\tvcm\tf_hz\n0\t0\t0.6\t7.5GHz\n", {"tuning"});
    expect_failure("tuning_band.tsv", "band\tvd\tvcm\tf_hz\n8\t0\t0.6\t7.5e9\n", {"tuning"});
}

TEST_CASE(decreasing_time_fails) {
    expect_failure("time_back.txt", " time v(a) v(b)\n 0 0 1\n 2e-9 1 0\n 1e-9 0 1\n 3e-9 1 0\n", kFreq);
}

TEST_CASE(too_few_edges_fails) {
    const std::string flat = " time v(a) v(b)\n 0 0 1\n 1e-9 0 1\n 2e-9 0 1\n";
    expect_failure("flat_freq.txt", flat, kFreq);
    expect_failure("flat_edges.txt", flat, {"edges", "--col", "v(a)", "--level", "0.5"});
    expect_failure("one_edge.txt", " time v(a) v(b)\n 0 0 1\n 1e-9 1 0\n 2e-9 1 0\n", kFreq);
    expect_failure("flat_phase.txt", flat, {"phase", "--ref", "v(a)", "--fb", "v(b)", "--level", "0.5"});
    expect_failure("flat_overlap.txt", flat, {"overlap", "--up", "v(a)", "--dn", "v(b)", "--level", "0.5"});
    expect_failure("short_spur.txt", kGood,
                   {"spur", "--p", "v(a)", "--n", "v(b)", "--kv", "2e8", "--kcm", "0", "--fref", "1e8"});
}

TEST_CASE(bad_options_fail) {
    expect_failure("opt_unknown.txt", kGood, {"freq", "--col", "v(a)", "--level", "0.5", "--levle", "1"});
    expect_failure("opt_missing.txt", kGood, {"freq", "--col", "v(a)"});
    expect_failure("opt_value.txt", kGood, {"freq", "--col", "v(a)", "--level", "half"});
    expect_failure("opt_twice.txt", kGood, {"freq", "--col", "v(a)", "--level", "0.5", "--level", "0.4"});
    expect_failure("opt_window.txt", kGood, {"freq", "--col", "v(a)", "--level", "0.5", "--from", "3e-9", "--to", "1e-9"});
    expect_failure("opt_mean_window.txt", kGood, {"mean", "--col", "v(a)", "--to", "1"});
    std::string out, err;
    CHECK(run_pllmeasure({}, out, err) == 2);
    CHECK(run_pllmeasure({"frequency"}, out, err) == 2);
    CHECK(out.empty());
}
