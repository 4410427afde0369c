// Overlap of up and dn pulses, power with its sign, and the mean.
#include "check.hpp"
#include "measure_error.hpp"
#include "overlap.hpp"
#include "signals.hpp"

// up high for 300 ps, dn for 150 ps starting 100 ps later: overlap 150 ps a cycle.
TEST_CASE(overlap_known_pulses) {
    const double T = 4e-9;
    const std::string path = work_path("updn.txt");
    write_wrdata(path, {"v(xdut.up)", "v(xdut.dn)"},
                 {clock_wave(T, 1e-9, 20e-12, 0, 1.2, 300e-12 / T), clock_wave(T, 1.1e-9, 20e-12, 0, 1.2, 150e-12 / T)},
                 uniform_times(1e-12, 41e-9));
    std::string out, err;
    CHECK(run_pllmeasure({"overlap", path, "--up", "v(xdut.up)", "--dn", "v(xdut.dn)", "--level", "0.6"}, out, err) == 0);
    CHECK_NEAR(figure(out, "overlap_ps"), 150, 1e-3);
    CHECK_NEAR(figure(out, "up_width_ps"), 300, 1e-3);
    CHECK_NEAR(figure(out, "dn_width_ps"), 150, 1e-3);
    CHECK_NEAR(figure(out, "cycles"), 9, 0);
}

// dn leads up, is high at the start of the file, and a dn pulse straddles each end of the
// window (first to last rising edge of up): whole cycles still count one dn pulse a cycle.
TEST_CASE(overlap_dn_leading) {
    const double T = 4e-9;
    Signal up, dn;
    up.t = dn.t = uniform_times(1e-12, 30e-9);
    const auto u = clock_wave(T, 1e-9, 20e-12, 0, 1.2, 150e-12 / T);
    const auto d = clock_wave(T, 0.9e-9, 20e-12, 0, 1.2, 300e-12 / T);
    for (double x : up.t) {
        up.x.push_back(u(x));
        dn.x.push_back(x < 0.3e-9 ? 1.2 : d(x));   // high from the start
    }
    const auto f = overlap_figures(up, dn, 0.6, 0.1);
    CHECK_NEAR(f.overlap, 150e-12, 1e-16);
    CHECK_NEAR(f.up_width, 150e-12, 1e-16);
    CHECK_NEAR(f.dn_width, 300e-12, 1e-16);
    CHECK(f.cycles == 7);
}

TEST_CASE(overlap_too_few_cycles) {
    Signal up, dn;
    up.t = dn.t = uniform_times(1e-12, 4.5e-9);   // one rising edge of up, at 1 ns
    const auto u = clock_wave(4e-9, 1e-9, 20e-12, 0, 1.2, 0.1);
    for (double x : up.t) {
        up.x.push_back(u(x));
        dn.x.push_back(0);
    }
    CHECK_THROWS(overlap_figures(up, dn, 0.6, 0));
}

// Supply current -10 mA (the source delivers) is +12 mW at 1.2 V; +10 mA is -12 mW, kept.
TEST_CASE(power_sign_kept) {
    const std::string path = work_path("supply.txt");
    write_wrdata(path, {"i(vvdd)", "i(vrev)"}, {[](double) { return -10e-3; }, [](double) { return 10e-3; }},
                 uniform_times(10e-12, 10e-9));
    std::string out, err;
    CHECK(run_pllmeasure({"power", path, "--col", "i(vvdd)", "--vdd", "1.2"}, out, err) == 0);
    CHECK_NEAR(figure(out, "power_mw"), 12, 1e-9);
    CHECK(run_pllmeasure({"power", path, "--col", "i(vrev)", "--vdd", "1.2"}, out, err) == 0);
    CHECK_NEAR(figure(out, "power_mw"), -12, 1e-9);
}

// A current that steps from -5 mA to -15 mA at 4 ns: means over windows on either side.
TEST_CASE(mean_windows) {
    const std::string path = work_path("step.txt");
    write_wrdata(path, {"i(vvdd)"}, {[](double x) { return x < 4e-9 ? -5e-3 : -15e-3; }}, uniform_times(1e-12, 10e-9));
    std::string out, err;
    CHECK(run_pllmeasure({"mean", path, "--col", "i(vvdd)", "--to", "3e-9"}, out, err) == 0);
    CHECK_NEAR(figure(out, "mean"), -5e-3, 1e-12);
    CHECK(run_pllmeasure({"mean", path, "--col", "i(vvdd)", "--from", "2e-9", "--to", "6e-9"}, out, err) == 0);
    CHECK_NEAR(figure(out, "mean"), -10e-3, 2e-6);   // the 1 ps step between samples: 1.25 uA
    CHECK(run_pllmeasure({"power", path, "--col", "i(vvdd)", "--vdd", "1.2", "--from", "5e-9"}, out, err) == 0);
    CHECK_NEAR(figure(out, "power_mw"), 18, 1e-9);
}
