// wrdata: reader of ngspice wrdata files and of the project's TSV tables.
#include "wrdata.hpp"
#include "measure_error.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

std::vector<std::string> split_blanks(const std::string& line) {
    std::vector<std::string> tokens;
    std::istringstream in(line);
    std::string tok;
    while (in >> tok) tokens.push_back(tok);
    return tokens;
}

// A whole token as one finite number, or false.
bool parse_number(const std::string& tok, double& value) {
    const char* begin = tok.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

}  // namespace

const std::vector<double>& Table::column(const std::string& name) const {
    int found = -1, matches = 0;
    for (size_t c = 0; c < names.size(); ++c)
        if (names[c] == name) { found = static_cast<int>(c); ++matches; }
    if (matches == 0)
        for (size_t c = 0; c < names.size(); ++c)
            if (lower(names[c]) == lower(name)) { found = static_cast<int>(c); ++matches; }
    if (matches > 1) throw MeasureError(path + ": column '" + name + "' is ambiguous");
    if (matches == 0) {
        std::string have;
        for (const auto& n : names) have += " " + n;
        throw MeasureError(path + ": no column '" + name + "' (columns:" + have + ")");
    }
    return cols[static_cast<size_t>(found)];
}

Table read_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError(path + ": cannot open file");
    Table table;
    table.path = path;
    std::string line;
    size_t line_no = 0;
    while (std::getline(in, line)) {
        ++line_no;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        const auto tokens = split_blanks(line);
        if (tokens.empty() || tokens[0][0] == '#') continue;   // blank, or a comment line
        if (table.names.empty()) {
            double dummy;
            if (parse_number(tokens[0], dummy))
                throw MeasureError(path + ": line " + std::to_string(line_no) +
                                   ": expected a header of column names, found numbers");
            table.names = tokens;
            table.cols.assign(tokens.size(), {});
            continue;
        }
        if (tokens.size() != table.names.size())
            throw MeasureError(path + ": line " + std::to_string(line_no) + ": " +
                               std::to_string(tokens.size()) + " fields, header has " +
                               std::to_string(table.names.size()));
        for (size_t c = 0; c < tokens.size(); ++c) {
            double v;
            if (!parse_number(tokens[c], v))
                throw MeasureError(path + ": line " + std::to_string(line_no) +
                                   ": not a number: '" + tokens[c] + "'");
            table.cols[c].push_back(v);
        }
    }
    if (table.names.empty()) throw MeasureError(path + ": empty file");
    if (table.rows() == 0) throw MeasureError(path + ": no data rows");
    return table;
}

Table read_wrdata(const std::string& path) {
    Table w = read_table(path);
    if (lower(w.names[0]) != "time")
        throw MeasureError(path + ": first column is '" + w.names[0] + "', expected 'time'");
    const auto& t = w.cols[0];
    for (size_t i = 1; i < t.size(); ++i)
        if (t[i] < t[i - 1])
            throw MeasureError(path + ": time decreases at data row " + std::to_string(i + 1));
    if (t.size() < 2) throw MeasureError(path + ": fewer than two time points");
    return w;
}

Signal signal_of(const Table& w, const std::string& col, const std::string& minus) {
    Signal s;
    s.t = w.cols[0];
    s.x = w.column(col);
    if (!minus.empty()) {
        const auto& m = w.column(minus);
        for (size_t i = 0; i < s.x.size(); ++i) s.x[i] -= m[i];
    }
    return s;
}
