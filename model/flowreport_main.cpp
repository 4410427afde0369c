// flowreport: the logic flow's figures from its route log, final SDC and report
// (flowreport.hpp).
#include "flowreport.hpp"
#include <iostream>

int main(int argc, char** argv) {
    return flowreport_main({argv + 1, argv + argc}, std::cout, std::cerr);
}
