// The bench's API: clocks and dividers, register access through the logic's port, stopped
// clocks, a scaled table, a held frequency; and the step command's dump.
#include "../check.hpp"
#include "../signals.hpp"
#include "loop/agreement.hpp"
#include "loop/model_cli.hpp"
#include "loop/pllmodel.hpp"
#include "loop/runs.hpp"
#include "loop_cases.hpp"
#include "measure_error.hpp"

#include <cmath>

namespace {

Tuning table_264() { return read_tuning_curves(write_linear_table("api_264.tsv", 7.5e9, 167e6, 264e6)); }

// The blocks held as a bench holds them: oscillator on in band 3, detector off, no preset.
LogicPins held_pins(int band = 3) {
    LogicPins p;
    p.en = true;
    p.band = band;
    return p;
}

}  // namespace

// ref / 2 on ref's falling edge, fb = VCO / N, fb_mon = fb / 4; nothing moves in reset.
TEST_CASE(api_clocks_and_dividers) {
    PllModel m(tt_params(), table_264());
    m.force_pins(held_pins());
    m.hold_frequency(7.5e9);
    m.run_until(100e-9);
    CHECK(m.fb_edges().empty());     // dividers held by reset
    CHECK(m.ref_edges().size() == 26);   // 0, 4, ..., 100 ns: an edge at the end time is run
    m.set_reset(false);
    const double t0 = m.time();
    int clk_rises = 0, mon_rises = 0;
    bool clk = m.clk_logic(), mon = m.fb_mon();
    double t_first_clk = -1;
    while (m.time() < t0 + 1e-6) {
        m.run_until(m.time() + 0.1e-9);
        if (m.clk_logic() && !clk) { ++clk_rises; if (t_first_clk < 0) t_first_clk = m.time(); }
        if (m.fb_mon() && !mon) ++mon_rises;
        clk = m.clk_logic();
        mon = m.fb_mon();
    }
    CHECK(clk_rises == 125);   // 125 MHz
    CHECK(mon_rises == 62 || mon_rises == 63);   // 62.5 MHz
    // the first clk_logic edge is ref's first falling edge after reset: 102 ns
    CHECK_NEAR(t_first_clk, 102e-9, 0.11e-9);
    // fb: one edge every 30 cycles of 7.5 GHz, the first a whole count after reset
    const auto& fb = m.fb_edges();
    CHECK(fb.size() == 250);
    CHECK_NEAR(fb.front() - t0, 4e-9, 1e-15);
    CHECK_NEAR(fb[100] - fb[99], 4e-9, 1e-15);
    CHECK_NEAR(m.vco_cycles(), 7.5e9 * m.time(), 1e-3);   // the oscillator runs in reset too
}

TEST_CASE(api_registers_through_the_logic) {
    PllModel m(tt_params(), table_264());
    m.run_until(20e-9);
    m.set_reset(false);
    m.run_until(100e-9);
    // CTRL resets with run = 1
    CHECK((m.read_register(0) & 1u) == 1u);
    // manual band 5, run: read back, and the band pin follows once released
    const uint16_t ctrl = 1u | 2u | (5u << 2);
    m.write_register(0, ctrl);
    CHECK(m.read_register(0) == ctrl);
    const bool banded = m.run_until([](const PllModel& x) { return x.pins().band == 5 && x.pins().pfd_en; }, 20e-6);
    CHECK(banded);
    CHECK(m.band() == 5);
    // a stopped reference stops clk_logic: a register access has no edge to use
    m.stop_reference(m.time());
    CHECK_THROWS(m.read_register(1));
    const size_t refs = m.ref_edges().size();
    m.run_until(m.time() + 1e-6);
    CHECK(m.ref_edges().size() == refs);
    // resumed: on the old grid, 4 ns apart, none in the past
    const double t_resume = m.time();
    m.resume_reference();
    m.run_until(t_resume + 100e-9);
    CHECK(m.ref_edges().size() == refs + 25);
    CHECK(m.ref_edges()[refs] >= t_resume);
    CHECK_NEAR(std::fmod(m.ref_edges()[refs] + 1e-12, 4e-9), 1e-12, 1e-15);
    CHECK((m.read_register(0) & 0x1fu) == ctrl);
}

TEST_CASE(api_stops_scales_and_holds) {
    PllModel m(tt_params(), table_264());
    m.force_pins(held_pins());
    m.set_reset(false);
    m.run_until(200e-9);
    CHECK_NEAR(m.f_vco(), 7.5e9, 1);   // band 3 at vd = 0
    m.scale_tuning(1.08);
    CHECK_NEAR(m.f_vco(), 8.1e9, 1);
    m.scale_tuning(1);
    // a lasting 0.3 % error: the VCO held whatever the lines do
    m.hold_frequency_error(0.003);
    CHECK_NEAR(m.f_vco(), 7.5e9 * 1.003, 1e-3);
    const size_t n0 = m.fb_edges().size();
    m.run_until(1.2e-6);
    const double edges = static_cast<double>(m.fb_edges().size() - n0);
    CHECK(std::fabs(edges - 1e-6 * 250e6 * 1.003) <= 1);
    // fb stopped: no fb edge after
    m.stop_feedback(1.3e-6);
    m.run_until(2e-6);
    CHECK(m.fb_edges().back() < 1.3e-6);
    CHECK(m.fb_edges().back() > 1.29e-6);
    m.resume_feedback();
    m.run_until(2.1e-6);
    CHECK(m.fb_edges().back() > 2e-6);
}

// The detector's reset delay is the overlap; mismatch over it sets the settled error:
// Iup (e + t_ov) = Idn t_ov, e = t_ov (Idn - Iup) / Iup.
TEST_CASE(api_static_phase_error_from_mismatch) {
    LoopParams p = tt_params();
    p.mismatch = -0.04;   // down 4 % stronger than up
    p.overlap = 200e-12;
    StepSetup s;
    s.band = 3;
    s.vd0 = 0;
    s.step = 0;
    s.step_is_lead = true;
    s.t_stop = 12e-6;
    const auto run = step_response(p, table_264(), s);
    const double iup = 1 - 0.02, idn = 1 + 0.02;
    CHECK_NEAR(run.pairs.back().e, 200e-12 * (idn - iup) / iup, 0.01e-12);   // +8.16 ps: fb late
}

TEST_CASE(api_step_command_dump) {
    const std::string params = write_params("api_step.params", tt_params());
    const std::string table = write_linear_table("api_step.tsv", 7.5e9, 167e6, 264e6);
    const std::string dumpf = work_path("api_step_dump.txt");
    std::string out, err;
    CHECK(run_main(pllmodel_main, {"step", params, table, "--step", "246e-12", "--tstop", "850e-9", "--dump", dumpf},
                   out, err) == 0);
    CHECK_NEAR(figure(out, "phase_step_ps"), 246, 1e-3);
    CHECK(figure(out, "band") == 3);
    CHECK_NEAR(figure(out, "vd0_v"), 0, 1e-9);
    const auto pairs = read_phase_dump(dumpf);
    CHECK(static_cast<double>(pairs.size()) == figure(out, "pairs"));
    CHECK_NEAR(pairs.front().e, 246e-12, 1e-15);
    CHECK(std::fabs(pairs.back().e) < 30e-12);
    // the dump is read as pllmeasure phase writes it, and agrees with itself
    CHECK(run_main(pllmodel_main, {"agreement", dumpf, dumpf}, out, err) == 0);
    CHECK(figure(out, "model_error_pct") == 0);
}
