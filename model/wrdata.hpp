// wrdata: ngspice `wrdata` files written with wr_singlescale and wr_vecnames, and the
// project's TSV tables. Both are one header line of column names, then rows of numbers
// in SI units, separated by blanks or tabs; blank lines and lines whose first field starts
// with # (a generated table's note of where it came from) are skipped.
#pragma once
#include <string>
#include <vector>

struct Table {
    std::string path;
    std::vector<std::string> names;          // header, in file order
    std::vector<std::vector<double>> cols;   // cols[c][row]

    size_t rows() const { return cols.empty() ? 0 : cols[0].size(); }
    // The column named `name` (exact, else case-insensitive); throws if absent or ambiguous.
    const std::vector<double>& column(const std::string& name) const;
};

// A header and at least one row; every row as many finite numbers as the header has names.
Table read_table(const std::string& path);

// read_table, and the first column is `time`, never decreasing.
Table read_wrdata(const std::string& path);

// One waveform x(t): a column, or a difference of two columns (col - minus).
struct Signal {
    std::vector<double> t, x;
};
Signal signal_of(const Table& w, const std::string& col, const std::string& minus = "");
