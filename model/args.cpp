// args: strict parsing of command options.
#include "args.hpp"
#include "measure_error.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>

double parse_number(const std::string& name, const std::string& text) {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    const double v = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(v))
        throw MeasureError(name + ": not a number: '" + text + "'");
    return v;
}

Args::Args(const std::vector<std::string>& args, const std::set<std::string>& flags,
           const std::set<std::string>& repeated) {
    for (size_t i = 0; i < args.size(); ++i) {
        const std::string& a = args[i];
        if (a.rfind("--", 0) != 0) {
            positional_.push_back(a);
            continue;
        }
        if (repeated.count(a)) {
            if (i + 1 >= args.size()) throw MeasureError(a + " needs a value");
            repeated_[a].push_back(args[++i]);
            continue;
        }
        if (values_.count(a) || flags_set_.count(a)) throw MeasureError(a + " given twice");
        if (flags.count(a)) {
            flags_set_.insert(a);
            continue;
        }
        if (i + 1 >= args.size()) throw MeasureError(a + " needs a value");
        values_[a] = args[++i];
    }
}

std::string Args::file() {
    if (positional_.size() != 1)
        throw MeasureError(positional_.empty() ? "no input file given" : "more than one input file given");
    return positional_[0];
}

std::string Args::text(const std::string& name) {
    read_.insert(name);
    auto it = values_.find(name);
    if (it == values_.end()) throw MeasureError("missing option " + name);
    return it->second;
}

std::string Args::text_or(const std::string& name, const std::string& fallback) {
    return values_.count(name) ? text(name) : fallback;
}

double Args::number(const std::string& name) { return parse_number(name, text(name)); }

double Args::number_or(const std::string& name, double fallback) {
    return values_.count(name) ? number(name) : fallback;
}

long Args::count_or(const std::string& name, long fallback) {
    if (!values_.count(name)) return fallback;
    const double v = number(name);
    if (v < 0 || v != std::floor(v) || v > 1e9) throw MeasureError(name + " must be a whole number >= 0");
    return static_cast<long>(v);
}

std::vector<std::string> Args::texts(const std::string& name) {
    read_.insert(name);
    auto it = repeated_.find(name);
    return it == repeated_.end() ? std::vector<std::string>{} : it->second;
}

bool Args::flag(const std::string& name) {
    read_.insert(name);
    return flags_set_.count(name) > 0;
}

void Args::finish() const {
    for (const auto& [name, value] : values_)
        if (!read_.count(name)) throw MeasureError("unknown option " + name);
    for (const auto& name : flags_set_)
        if (!read_.count(name)) throw MeasureError("unknown option " + name);
    for (const auto& [name, values] : repeated_)
        if (!read_.count(name)) throw MeasureError("unknown option " + name);
}
