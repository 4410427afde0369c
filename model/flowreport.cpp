// flowreport: the logic flow's figures from its reports (see flowreport.hpp).
#include "flowreport.hpp"
#include "args.hpp"
#include "measure_error.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <cstring>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>

namespace {

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

std::vector<std::string> words_of(const std::string& line) {
    std::vector<std::string> words;
    std::istringstream in(line);
    for (std::string w; in >> w;) words.push_back(w);
    return words;
}

// The whole word as a finite number, or MeasureError naming what it is (args.hpp).
double number_of(const std::string& word, const std::string& what) { return parse_number(what, word); }

int count_of(const std::string& word, const std::string& what) {
    const double v = number_of(word, what);
    if (v < 0 || v != std::floor(v)) throw MeasureError(what + ": '" + word + "' is not a count");
    return static_cast<int>(v);
}

// The last line holding `key`, and the word right after it (with a trailing '.' dropped).
bool last_after(const std::string& text, const std::string& key, std::string& word) {
    bool found = false;
    for (const auto& line : lines_of(text)) {
        const size_t at = line.find(key);
        if (at == std::string::npos) continue;
        const auto words = words_of(line.substr(at + key.size()));
        if (words.empty()) throw MeasureError("nothing after '" + key + "' in: " + line);
        word = words[0];
        if (!word.empty() && word.back() == '.') word.pop_back();
        found = true;
    }
    return found;
}

// The lines of section "== NAME" up to the next "== " or the end; fails when absent or
// given twice.
std::vector<std::string> section(const std::string& text, const std::string& name) {
    std::vector<std::string> body;
    int seen = 0;
    bool in = false;
    for (const auto& line : lines_of(text)) {
        if (line.rfind("== ", 0) == 0) {
            in = (line == "== " + name);
            if (in) ++seen;
            continue;
        }
        if (in) body.push_back(line);
    }
    if (seen == 0) throw MeasureError("no section '== " + name + "' in the report");
    if (seen > 1) throw MeasureError("section '== " + name + "' given twice");
    return body;
}

std::string read_file(const std::string& path, const std::string& what) {
    std::ifstream in(path);
    if (!in) throw MeasureError("cannot read " + what + " " + path);
    std::ostringstream s;
    s << in.rdbuf();
    if (s.str().empty()) throw MeasureError(what + " " + path + " is empty");
    return s.str();
}

}  // namespace

int route_violations(const std::string& log) {
    std::string word;
    if (!last_after(log, "Number of violations =", word))
        throw MeasureError("the route log has no 'Number of violations' line");
    return count_of(word, "routing violations");
}

int antenna_violations(const std::string& log) {
    // check_antennas prints the pair "Found N net violations." and "Found N pin violations.";
    // the last of each is the routed design's.
    int worst = -1;
    for (const char* kind : {"net", "pin"}) {
        int last = -1;
        for (const auto& line : lines_of(log)) {
            const auto w = words_of(line);
            // [INFO ANT-000x] Found N KIND violations.
            for (size_t i = 0; i + 3 < w.size(); ++i)
                if (w[i] == "Found" && w[i + 2] == kind && (w[i + 3] == "violations." || w[i + 3] == "violations"))
                    last = count_of(w[i + 1], std::string("antenna ") + kind + " violations");
        }
        if (last < 0) throw MeasureError(std::string("the route log has no antenna check of ") + kind + "s");
        worst = std::max(worst, last);
    }
    return worst;
}

double derate_pct(const std::string& sdc) {
    // least margin seen for [cell, net] x [early, late]; NaN until seen
    double least[2][2] = {{NAN, NAN}, {NAN, NAN}};
    for (const auto& line : lines_of(sdc)) {
        const auto w = words_of(line);
        if (w.empty() || w[0] != "set_timing_derate") continue;
        bool cell = false, net = false;
        int side = -1;
        std::string factor;
        for (size_t i = 1; i < w.size(); ++i) {
            if (w[i] == "-early") side = 0;
            else if (w[i] == "-late") side = 1;
            else if (w[i] == "-cell_delay") cell = true;
            else if (w[i] == "-net_delay") net = true;
            else if (w[i][0] == '-') throw MeasureError("set_timing_derate: option " + w[i] + " is not read: " + line);
            else if (factor.empty()) factor = w[i];
            else throw MeasureError("set_timing_derate with objects is not read: " + line);
        }
        if (side < 0) throw MeasureError("set_timing_derate without -early or -late: " + line);
        if (factor.empty()) throw MeasureError("set_timing_derate without a factor: " + line);
        const double f = number_of(factor, "derate factor");
        if (!cell && !net) cell = net = true;
        const double margin = side == 0 ? (1 - f) * 100 : (f - 1) * 100;
        for (int k = 0; k < 2; ++k)
            if ((k == 0 && cell) || (k == 1 && net))
                least[k][side] = std::isnan(least[k][side]) ? margin : std::min(least[k][side], margin);
    }
    double worst = INFINITY;
    const char* kinds[] = {"cell", "net"};
    const char* sides[] = {"early", "late"};
    for (int k = 0; k < 2; ++k)
        for (int s = 0; s < 2; ++s) {
            if (std::isnan(least[k][s]))
                throw MeasureError(std::string("the SDC sets no ") + sides[s] + " derate on " + kinds[k] + " delays");
            worst = std::min(worst, least[k][s]);
        }
    return worst;
}

Slacks corner_slacks(const std::string& report, const std::string& corner) {
    double v[2] = {NAN, NAN};   // max (setup), min (hold)
    for (const auto& line : section(report, "timing " + corner)) {
        const auto w = words_of(line);
        if (w.empty()) continue;
        if (w.size() == 4 && w[0] == "worst" && w[1] == "slack" && (w[2] == "max" || w[2] == "min")) {
            const int k = w[2] == "max" ? 0 : 1;
            if (!std::isnan(v[k])) throw MeasureError("timing " + corner + ": worst slack " + w[2] + " given twice");
            v[k] = number_of(w[3], "timing " + corner + " worst slack " + w[2]);
        } else {
            throw MeasureError("timing " + corner + ": unread line: " + line);
        }
    }
    if (std::isnan(v[0])) throw MeasureError("timing " + corner + ": no 'worst slack max' line");
    if (std::isnan(v[1])) throw MeasureError("timing " + corner + ": no 'worst slack min' line");
    return {v[0], v[1]};
}

double power_w(const std::string& report) {
    bool watts = false;
    double total = NAN;
    for (const auto& line : section(report, "power typ")) {
        const auto w = words_of(line);
        if (w.empty()) continue;
        if (line.find("(Watts)") != std::string::npos) watts = true;
        if (w[0] != "Total") continue;
        // Total  internal switching leakage total  share%
        if (w.size() != 6) throw MeasureError("power: the Total row has " + std::to_string(w.size()) + " words: " + line);
        if (!std::isnan(total)) throw MeasureError("power: two Total rows");
        const double internal = number_of(w[1], "power internal");
        const double switching = number_of(w[2], "power switching");
        const double leakage = number_of(w[3], "power leakage");
        total = number_of(w[4], "power total");
        if (internal < 0 || switching < 0 || leakage < 0 || total <= 0)
            throw MeasureError("power: a negative or zero figure: " + line);
        if (std::fabs(internal + switching + leakage - total) > 1e-3 * total)
            throw MeasureError("power: the Total row does not add up: " + line);
    }
    if (!watts) throw MeasureError("power: the report does not give its unit (Watts)");
    if (std::isnan(total)) throw MeasureError("power: no Total row");
    return total;
}

LockActivity lock_activity(const std::string& vcd, const std::string& scope, const std::string& clock,
                           const std::vector<std::string>& other_clocks, const std::string& hold) {
    struct Var {
        std::string type;
        size_t width;
        std::string id;
        std::string path;   // scope.name
    };
    std::istringstream in(vcd);
    std::vector<std::string> scopes;
    std::vector<Var> vars;
    std::string tok;
    auto skip_to_end = [&](const std::string& what) {
        for (std::string t; in >> t;)
            if (t == "$end") return;
        throw MeasureError("VCD: " + what + " has no $end");
    };
    bool defs_done = false;
    while (in >> tok) {
        if (tok == "$scope") {
            std::string kind, name;
            if (!(in >> kind >> name)) throw MeasureError("VCD: a garbled $scope");
            scopes.push_back(name);
            skip_to_end("$scope");
        } else if (tok == "$upscope") {
            if (scopes.empty()) throw MeasureError("VCD: $upscope without $scope");
            scopes.pop_back();
            skip_to_end("$upscope");
        } else if (tok == "$var") {
            Var v;
            std::string width, name;
            if (!(in >> v.type >> width >> v.id >> name)) throw MeasureError("VCD: a garbled $var");
            v.width = static_cast<size_t>(count_of(width, "VCD $var width"));
            if (v.width == 0) throw MeasureError("VCD: $var " + name + " of width 0");
            std::string path;
            for (const auto& sc : scopes) path += sc + ".";
            v.path = path + name;
            vars.push_back(v);
            skip_to_end("$var");
        } else if (tok == "$enddefinitions") {
            skip_to_end("$enddefinitions");
            defs_done = true;
            break;
        } else if (tok[0] == '$') {
            skip_to_end(tok);
        } else {
            throw MeasureError("VCD: unexpected '" + tok + "' in the header");
        }
    }
    if (!defs_done) throw MeasureError("VCD: no $enddefinitions");

    // The nets counted: wires and registers under the scope, each id once.
    const std::string prefix = scope + ".";
    auto var_at = [&](const std::string& name) -> const Var& {
        for (const auto& v : vars)
            if (v.path == prefix + name) return v;
        throw MeasureError("VCD: no signal " + prefix + name);
    };
    const std::string clk_id = var_at(clock).id, hold_id = var_at(hold).id;
    if (var_at(clock).width != 1 || var_at(hold).width != 1)
        throw MeasureError("VCD: the clock and the held signal must be one bit wide");
    std::map<std::string, size_t> width_of;   // counted ids
    std::map<std::string, size_t> any_width;  // every id: its width, for reading changes
    std::set<std::string> excluded = {clk_id};
    for (const auto& c : other_clocks) excluded.insert(var_at(c).id);
    for (const auto& v : vars) {
        if (any_width.count(v.id) && any_width[v.id] != v.width) throw MeasureError("VCD: id " + v.id + " given two widths");
        any_width[v.id] = v.width;
        if (v.path.rfind(prefix, 0) != 0) continue;
        if (v.type != "wire" && v.type != "reg" && v.type != "logic") continue;
        if (excluded.count(v.id)) continue;
        width_of[v.id] = v.width;
    }
    if (width_of.empty()) throw MeasureError("VCD: no wire or register under " + scope);

    std::map<std::string, std::string> value;   // id -> bits, most significant first
    size_t toggles = 0, cycles = 0;
    bool started = false, in_dumpvars = false;
    auto set = [&](const std::string& id, std::string bits) {
        if (!any_width.count(id)) throw MeasureError("VCD: a change of unknown id " + id);
        const size_t w = any_width[id];
        if (bits.size() > w) throw MeasureError("VCD: " + std::to_string(bits.size()) + " bits for id " + id);
        for (char c : bits)
            if (!std::strchr("01xXzZ", c)) throw MeasureError("VCD: bad value '" + bits + "'");
        const char fill = (bits[0] == 'x' || bits[0] == 'X' || bits[0] == 'z' || bits[0] == 'Z') ? bits[0] : '0';
        bits.insert(0, w - bits.size(), fill);
        auto it = value.find(id);
        if (it != value.end() && !in_dumpvars) {
            const std::string& old = it->second;
            if (width_of.count(id))
                for (size_t i = 0; i < w; ++i)
                    if ((old[i] == '0' || old[i] == '1') && (bits[i] == '0' || bits[i] == '1') && old[i] != bits[i])
                        ++toggles;
            if (id == clk_id && old[0] == '0' && bits[0] == '1') ++cycles;
            if (id == hold_id && bits[0] != '1') throw MeasureError("VCD: " + hold + " falls within the dump");
        }
        value[id] = bits;
    };
    while (in >> tok) {
        if (tok == "$dumpvars" || tok == "$dumpall") {
            // values as they stand (Icarus shows parameters in a $dumpall first): no change
            in_dumpvars = true;
            started = started || tok == "$dumpvars";
        } else if (tok == "$end") {
            if (!in_dumpvars) throw MeasureError("VCD: a stray $end");
            in_dumpvars = false;
        } else if (tok == "$dumpoff" || tok == "$dumpon") {
            throw MeasureError("VCD: " + tok + " is not read");
        } else if (tok == "$comment") {
            skip_to_end("$comment");
        } else if (tok[0] == '#') {
            count_of(tok.substr(1), "VCD time");
        } else if (tok[0] == 'b' || tok[0] == 'B') {
            std::string id;
            if (!(in >> id)) throw MeasureError("VCD: a vector change without its id");
            set(id, tok.substr(1));
        } else if (tok[0] == 'r' || tok[0] == 'R') {
            std::string id;
            if (!(in >> id)) throw MeasureError("VCD: a real change without its id");
            if (width_of.count(id)) throw MeasureError("VCD: a real value for counted id " + id);
        } else if (std::strchr("01xXzZ", tok[0])) {
            if (tok.size() < 2) throw MeasureError("VCD: a scalar change without its id");
            set(tok.substr(1), tok.substr(0, 1));
        } else {
            throw MeasureError("VCD: unread token '" + tok + "'");
        }
    }
    if (!started) throw MeasureError("VCD: no $dumpvars");
    if (!value.count(hold_id) || value[hold_id] != "1") throw MeasureError("VCD: " + hold + " is not 1 in the dump");
    if (cycles < 100) throw MeasureError("VCD: " + std::to_string(cycles) + " clock cycles (fewer than 100)");
    size_t bits = 0;
    for (const auto& [id, w] : width_of) {
        if (!value.count(id)) throw MeasureError("VCD: id " + id + " has no value");
        bits += w;
    }
    return {static_cast<double>(toggles) / (static_cast<double>(bits) * static_cast<double>(cycles)), bits, cycles};
}

int flowreport_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    try {
        if (args.empty() || (args[0] != "figures" && args[0] != "activity"))
            throw MeasureError("usage: flowreport figures --route-log F --sdc F --report F | "
                               "flowreport activity VCD --scope S --clock C [--other-clocks C,C] --hold H");
        Args a({args.begin() + 1, args.end()}, {});
        std::ostringstream s;
        s << std::setprecision(12);
        if (args[0] == "activity") {
            const std::string vcd = read_file(a.file(), "VCD");
            const std::string scope = a.text("--scope"), clock = a.text("--clock"), hold = a.text("--hold");
            std::vector<std::string> others;
            std::istringstream list(a.text_or("--other-clocks", ""));
            for (std::string c; std::getline(list, c, ',');)
                if (!c.empty()) others.push_back(c);
            a.finish();
            const LockActivity act = lock_activity(vcd, scope, clock, others, hold);
            s << "activity = " << act.activity << "\n";
            s << "activity_bits = " << act.bits << "\n";
            s << "activity_cycles = " << act.cycles << "\n";
            out << s.str();
            return 0;
        }
        if (!a.positional().empty()) throw MeasureError("unexpected argument " + a.positional()[0]);
        const std::string log = read_file(a.text("--route-log"), "route log");
        const std::string sdc = read_file(a.text("--sdc"), "SDC");
        const std::string report = read_file(a.text("--report"), "report");
        a.finish();
        const Slacks slow = corner_slacks(report, "slow");
        const Slacks fast = corner_slacks(report, "fast");
        s << "drc_violations = " << route_violations(log) << "\n";
        s << "antenna_violations = " << antenna_violations(log) << "\n";
        s << "setup_slack_slow_ns = " << slow.setup_ns << "\n";
        s << "hold_slack_slow_ns = " << slow.hold_ns << "\n";
        s << "setup_slack_fast_ns = " << fast.setup_ns << "\n";
        s << "hold_slack_fast_ns = " << fast.hold_ns << "\n";
        s << "derate_pct = " << derate_pct(sdc) << "\n";
        s << "power_mw = " << power_w(report) * 1e3 << "\n";
        out << s.str();
        return 0;
    } catch (const std::exception& e) {
        err << "flowreport: " << e.what() << "\n";
        return 2;
    }
}
