// flowreport: the logic flow's figures from the stock flow's own reports and logs.
//
//  - routing violations: the detailed router's last "Number of violations = N" in its log
//    (5_2_route.log; the router prints one after each iteration, the last is the routed
//    design's);
//  - antenna violations: the last check_antennas in that log, "Found N net violations." and
//    "Found N pin violations." (ANT-0002, ANT-0001), the larger of the two;
//  - derate: the final SDC's set_timing_derate lines (-early F, -late F; with -cell_delay,
//    -net_delay or neither, which is both), the least of (1 - F) early and (F - 1) late over
//    cell and net delays, in %; a kind of delay without an early or a late derate fails;
//  - slack: the report of flow/report.tcl, a section "== timing CORNER" holding OpenSTA's
//    "worst slack max S" (setup) and "worst slack min S" (hold), in ns;
//  - power: its section "== power typ", OpenSTA's report_power, the Total row's total (W);
//  - activity in lock: a VCD of the logic (one scope, dumped from some time in lock on):
//    0-1 and 1-0 changes of every bit of its wires and registers (each net once, however many
//    scopes name it; parameters, the clocks and reals aside) per rising edge of the clock,
//    averaged over the bits. The held signal (lock) must stand at 1 throughout.
// Every reader throws MeasureError on a missing file, section or line, or a garbled number.
#pragma once
#include <ostream>
#include <string>
#include <vector>

struct Slacks {
    double setup_ns;
    double hold_ns;
};

int route_violations(const std::string& route_log_text);
int antenna_violations(const std::string& route_log_text);
double derate_pct(const std::string& sdc_text);
Slacks corner_slacks(const std::string& report_text, const std::string& corner);
double power_w(const std::string& report_text);

struct LockActivity {
    double activity;   // transitions per clock cycle, mean over the bits
    size_t bits;       // bits counted
    size_t cycles;     // rising clock edges in the dump
};
LockActivity lock_activity(const std::string& vcd_text, const std::string& scope, const std::string& clock,
                           const std::vector<std::string>& other_clocks, const std::string& hold);

// flowreport figures --route-log F --sdc F --report F: prints drc_violations, antenna_violations,
// setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns,
// derate_pct, power_mw as `name = number`;
// flowreport activity VCD --scope S --clock C [--other-clocks C,C] --hold H: prints
// activity, activity_bits, activity_cycles. Status 2 and nothing on out on any error.
int flowreport_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
