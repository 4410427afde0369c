// loopcalc: bandwidth, peaking, crossover and phase margin of the third-order loop.
#include "cli.hpp"
#include <iostream>

int main(int argc, char** argv) {
    return loopcalc_main({argv + 1, argv + argc}, std::cout, std::cerr);
}
