// args: command options `--name value` and flags `--name`. Every option is read once by
// the command; any left unread is an error, as is a missing or non-numeric value. An option
// named in `repeated` may be given any number of times (texts() reads them all, in order);
// any other option given twice is an error.
#pragma once
#include <map>
#include <set>
#include <string>
#include <vector>

class Args {
public:
    // args: the words after the subcommand; flags: the options that take no value.
    Args(const std::vector<std::string>& args, const std::set<std::string>& flags,
         const std::set<std::string>& repeated = {});

    const std::vector<std::string>& positional() const { return positional_; }
    std::string file();                                   // the one positional argument
    std::string text(const std::string& name);            // required
    std::string text_or(const std::string& name, const std::string& fallback);
    double number(const std::string& name);               // required
    double number_or(const std::string& name, double fallback);
    long count_or(const std::string& name, long fallback);   // a whole number >= 0
    bool flag(const std::string& name);
    std::vector<std::string> texts(const std::string& name);   // a repeated option, every value
    void finish() const;                                  // throws on unread options

private:
    std::vector<std::string> positional_;
    std::map<std::string, std::string> values_;
    std::map<std::string, std::vector<std::string>> repeated_;
    std::set<std::string> flags_set_;
    mutable std::set<std::string> read_;
};

double parse_number(const std::string& name, const std::string& text);
