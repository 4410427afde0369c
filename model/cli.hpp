// cli: the two commands as functions of their words, so that the tests run them as the
// shell does. Figures go to `out` as `name = number`; any error goes to `err` as one
// message, nothing goes to `out`, and the status is 2.
#pragma once
#include <ostream>
#include <string>
#include <vector>

int pllmeasure_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
int loopcalc_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
