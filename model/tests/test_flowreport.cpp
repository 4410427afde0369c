// flowreport: the logic flow's figures from a route log, a final SDC and the report of
// flow/report.tcl with known answers; the last of the router's and the antenna checker's
// counts, the least derate and the larger antenna count in both orders; missing, repeated
// and garbled inputs, which must fail.
#include "check.hpp"
#include "flowreport.hpp"
#include "measure_error.hpp"
#include "signals.hpp"

#include <sstream>

namespace {

// The detailed router's iterations as OpenROAD prints them, then two antenna checks.
std::string route_log(int last_drc, int net_ant, int pin_ant) {
    return "[INFO DRT-0195] Start 0th optimization iteration.\n"
           "    Completing 10% with 970 violations.\n"
           "[INFO DRT-0199]   Number of violations = 344.\n"
           "[INFO DRT-0199]   Number of violations = 2.\n"
           "[INFO DRT-0199]   Number of violations = " + std::to_string(last_drc) + ".\n"
           "[INFO ANT-0002] Found 7 net violations.\n"
           "[INFO ANT-0001] Found 9 pin violations.\n"
           "[INFO ANT-0002] Found " + std::to_string(net_ant) + " net violations.\n"
           "[INFO ANT-0001] Found " + std::to_string(pin_ant) + " pin violations.\n";
}

const std::string kSdc =
    "current_design pll_logic\n"
    "create_clock -name clk_logic -period 8.0000 [get_ports {clk_logic}]\n"
    "set_timing_derate -early 0.9500\n"
    "set_timing_derate -late 1.0500\n";

std::string report(const std::string& setup_slow, const std::string& hold_fast) {
    return "== timing slow\n"
           "worst slack max " + setup_slow + "\n"
           "worst slack min 0.1889\n"
           "== timing fast\n"
           "worst slack max 3.2454\n"
           "worst slack min " + hold_fast + "\n"
           "== power typ\n"
           "Group                    Internal    Switching      Leakage        Total\n"
           "                            Power        Power        Power        Power (Watts)\n"
           "------------------------------------------------------------------------\n"
           "Sequential           3.456254e-03 1.897657e-04 2.793136e-07 3.646299e-03  48.3%\n"
           "Total                5.956634e-03 1.587186e-03 8.025552e-07 7.544622e-03 100.0%\n"
           "                            79.0%        21.0%         0.0%\n";
}

int run_flowreport(const std::string& log, const std::string& sdc, const std::string& rep,
                   std::string& out, std::string& err) {
    const std::string l = work_path("flow_route.log"), s = work_path("flow_final.sdc"),
                      r = work_path("flow_figures.rpt");
    write_text(l, log);
    write_text(s, sdc);
    write_text(r, rep);
    return run_main(flowreport_main, {"figures", "--route-log", l, "--sdc", s, "--report", r}, out, err);
}

void expect_fail(const std::string& what, const std::string& log, const std::string& sdc,
                 const std::string& rep) {
    std::string out, err;
    const int status = run_flowreport(log, sdc, rep, out, err);
    if (status != 2) fail(what + ": status " + std::to_string(status) + ", expected 2", __FILE__, __LINE__);
    if (!out.empty()) fail(what + ": printed figures on failure: " + out, __FILE__, __LINE__);
    if (err.empty()) fail(what + ": no message", __FILE__, __LINE__);
}

}  // namespace

TEST_CASE(flowreport_known_answer) {
    std::string out, err;
    CHECK(run_flowreport(route_log(0, 0, 0), kSdc, report("1.3258", "0.1031"), out, err) == 0);
    CHECK(figure(out, "drc_violations") == 0);
    CHECK(figure(out, "antenna_violations") == 0);
    CHECK_NEAR(figure(out, "setup_slack_slow_ns"), 1.3258, 1e-9);
    CHECK_NEAR(figure(out, "hold_slack_slow_ns"), 0.1889, 1e-9);
    CHECK_NEAR(figure(out, "setup_slack_fast_ns"), 3.2454, 1e-9);
    CHECK_NEAR(figure(out, "hold_slack_fast_ns"), 0.1031, 1e-9);
    CHECK_NEAR(figure(out, "derate_pct"), 5.0, 1e-9);
    CHECK_NEAR(figure(out, "power_mw"), 7.544622, 1e-9);
}

TEST_CASE(flowreport_negative_slack_kept) {
    std::string out, err;
    CHECK(run_flowreport(route_log(0, 0, 0), kSdc, report("-0.0421", "-1.5"), out, err) == 0);
    CHECK_NEAR(figure(out, "setup_slack_slow_ns"), -0.0421, 1e-9);
    CHECK_NEAR(figure(out, "hold_slack_fast_ns"), -1.5, 1e-9);
}

TEST_CASE(flowreport_last_counts) {
    // the router's and the checker's last counts, not their first or their worst
    CHECK(route_violations(route_log(0, 0, 0)) == 0);
    CHECK(route_violations(route_log(3, 0, 0)) == 3);
    CHECK(antenna_violations(route_log(0, 0, 0)) == 0);
    // the larger of net and pin violations, in both orders
    CHECK(antenna_violations(route_log(0, 2, 5)) == 5);
    CHECK(antenna_violations(route_log(0, 5, 2)) == 5);
}

TEST_CASE(flowreport_least_derate) {
    CHECK_NEAR(derate_pct(kSdc), 5.0, 1e-9);
    // separate cell and net lines: the least margin wins, in both orders
    const std::string a = "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -early -net_delay 0.97\n"
                          "set_timing_derate -late -cell_delay 1.08\nset_timing_derate -late -net_delay 1.06\n";
    const std::string b = "set_timing_derate -late -net_delay 1.06\nset_timing_derate -late -cell_delay 1.08\n"
                          "set_timing_derate -early -net_delay 0.97\nset_timing_derate -early -cell_delay 0.95\n";
    CHECK_NEAR(derate_pct(a), 3.0, 1e-9);
    CHECK_NEAR(derate_pct(b), 3.0, 1e-9);
    // a late derate lower than the early one's margin: the late one binds
    CHECK_NEAR(derate_pct("set_timing_derate -early 0.90\nset_timing_derate -late 1.02\n"), 2.0, 1e-9);
    // early above 1 (no derate at all) gives a negative margin
    CHECK_NEAR(derate_pct("set_timing_derate -early 1.0200\nset_timing_derate -late 1.0500\n"), -2.0, 1e-9);
}

TEST_CASE(flowreport_derate_missing_or_garbled) {
    CHECK_THROWS(derate_pct("create_clock -name clk -period 8 [get_ports clk]\n"));
    CHECK_THROWS(derate_pct("set_timing_derate -late 1.05\n"));                       // no early
    CHECK_THROWS(derate_pct("set_timing_derate -early 0.95\nset_timing_derate -late -cell_delay 1.05\n"));  // nets not late
    CHECK_THROWS(derate_pct("set_timing_derate -early 0.9x\nset_timing_derate -late 1.05\n"));
    CHECK_THROWS(derate_pct("set_timing_derate 0.95\n"));
    CHECK_THROWS(derate_pct("set_timing_derate -early -clock 0.95\nset_timing_derate -late 1.05\n"));
}

TEST_CASE(flowreport_missing_inputs_fail) {
    const std::string good = report("1.3258", "0.1031");
    expect_fail("no route count", "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n",
                kSdc, good);
    expect_fail("no antenna check", "[INFO DRT-0199]   Number of violations = 0.\n", kSdc, good);
    expect_fail("no pin antenna check", "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n",
                kSdc, good);
    expect_fail("empty sdc", route_log(0, 0, 0), "", good);
    expect_fail("empty report", route_log(0, 0, 0), kSdc, "");
    // a corner's section or a line of it missing
    std::string no_fast = good;
    no_fast.replace(no_fast.find("== timing fast"), 14, "== timing typx");
    expect_fail("no fast section", route_log(0, 0, 0), kSdc, no_fast);
    std::string no_hold = good;
    no_hold.erase(no_hold.find("worst slack min 0.1889\n"), 23);
    expect_fail("no slow hold", route_log(0, 0, 0), kSdc, no_hold);
    expect_fail("no power", route_log(0, 0, 0), kSdc, good.substr(0, good.find("== power typ")));
    // missing files
    std::string out, err;
    const int s = run_main(flowreport_main, {"figures", "--route-log", work_path("no_such.log"), "--sdc", work_path("no_such.sdc"),
                                             "--report", work_path("no_such.rpt")}, out, err);
    CHECK(s == 2);
    CHECK(out.empty());
    CHECK(run_main(flowreport_main, {"figures", "--sdc", work_path("flow_final.sdc")}, out, err) == 2);
}

TEST_CASE(flowreport_garbled_inputs_fail) {
    const std::string good = report("1.3258", "0.1031");
    expect_fail("garbled slack", route_log(0, 0, 0), kSdc, report("1.3x", "0.1031"));
    expect_fail("infinite slack", route_log(0, 0, 0), kSdc, report("INF", "0.1031"));
    expect_fail("unread line in a timing section", route_log(0, 0, 0), kSdc,
                "== timing slow\nworst slack max 1.0\nNo paths found.\nworst slack min 0.1\n" + good.substr(good.find("== timing fast")));
    expect_fail("a section twice", route_log(0, 0, 0), kSdc, good + "== timing slow\nworst slack max 9\nworst slack min 9\n");
    expect_fail("a slack twice", route_log(0, 0, 0), kSdc,
                "== timing slow\nworst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n" + good.substr(good.find("== timing fast")));
    expect_fail("garbled route count", "[INFO DRT-0199]   Number of violations = many.\n"
                "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n", kSdc, good);
    // a power Total row that does not add up, or without its unit
    std::string bad_total = good;
    bad_total.replace(bad_total.find("7.544622e-03 100.0%"), 12, "3.772311e-03");
    expect_fail("power total off by 2", route_log(0, 0, 0), kSdc, bad_total);
    std::string no_unit = good;
    no_unit.replace(no_unit.find("(Watts)"), 7, "(mW)");
    expect_fail("power without unit", route_log(0, 0, 0), kSdc, no_unit);
}

namespace {

// A VCD as Icarus writes it: scope top.dut with clk (period 10, rising at 10 k), fb (the
// other clock, the same id in a sub-scope), lock held at 1, a 2-bit counter that counts
// each rising edge (bit 0 toggles every cycle, bit 1 every other), a 4-bit register that
// holds, a parameter; the counter also named in the sub-scope under the same id.
std::string activity_vcd(int cycles, bool lock_falls = false, const std::string& extra = "") {
    std::ostringstream v;
    v << "$timescale 1ps $end\n$scope module top $end\n$var wire 1 ^ outside $end\n"
         "$scope module dut $end\n"
         "$var wire 1 ! clk $end\n$var wire 1 \" fb $end\n$var wire 1 # lock $end\n"
         "$var reg 2 $ count [1:0] $end\n$var reg 4 % hold [3:0] $end\n$var parameter 8 & W $end\n"
         "$scope module u_sub $end\n$var wire 1 \" fb_in $end\n$var wire 2 $ q [1:0] $end\n$upscope $end\n"
         "$upscope $end\n$upscope $end\n$enddefinitions $end\n"
         "$comment Show the parameter values. $end\n$dumpall\nb10000000 &\n$end\n"
         "#0\n$dumpvars\n0!\n0\"\n1#\nb0 $\nb1010 %\n0^\n$end\n";
    for (int k = 1; k <= cycles; ++k) {
        v << "#" << 10 * k << "\n1!\n1\"\nb" << ((k % 4) >> 1) << (k % 2) << " $\n1^\n";
        if (lock_falls && k == cycles / 2) v << "0#\n";
        v << "#" << 10 * k + 5 << "\n0!\n0\"\n0^\n";
    }
    v << extra;
    return v.str();
}

int run_activity(const std::string& text, std::string& out, std::string& err,
                 const std::string& clock = "clk") {
    const std::string path = work_path("flow_lock.vcd");
    write_text(path, text);
    return run_main(flowreport_main, {"activity", path, "--scope", "top.dut", "--clock", clock,
                                      "--other-clocks", "fb", "--hold", "lock"}, out, err);
}

}  // namespace

TEST_CASE(flowreport_activity_known_answer) {
    std::string out, err;
    CHECK(run_activity(activity_vcd(200), out, err) == 0);
    // 200 + 100 toggles over 7 bits (count 2, hold 4, lock 1) and 200 cycles
    CHECK_NEAR(figure(out, "activity"), 300.0 / (7 * 200), 1e-12);
    CHECK(figure(out, "activity_bits") == 7);
    CHECK(figure(out, "activity_cycles") == 200);
}

TEST_CASE(flowreport_activity_fails) {
    std::string out, err;
    CHECK(run_activity(activity_vcd(200, true), out, err) == 2);         // lock falls
    CHECK(out.empty());
    CHECK(run_activity(activity_vcd(50), out, err) == 2);                // too few cycles
    CHECK(run_activity(activity_vcd(200), out, err, "clk_x") == 2);      // no such clock
    CHECK(run_activity(activity_vcd(200, false, "#9999\nb0q1 $\n"), out, err) == 2);   // garbled value
    CHECK(run_activity(activity_vcd(200, false, "#9999\n1~\n"), out, err) == 2);       // unknown id
    CHECK(run_activity(activity_vcd(200, false, "#9999\n$dumpoff\n"), out, err) == 2);
    std::string no_dump = activity_vcd(200);
    no_dump.replace(no_dump.find("$dumpvars"), 9, "$dumpxxxx");
    CHECK(run_activity(no_dump, out, err) == 2);
    CHECK(run_activity("", out, err) == 2);
    CHECK(out.empty());
}
