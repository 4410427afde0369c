// pllmeasure: figures from ngspice wrdata files and the tuning table (see cli.cpp).
#include "cli.hpp"
#include <iostream>

int main(int argc, char** argv) {
    return pllmeasure_main({argv + 1, argv + argc}, std::cout, std::cerr);
}
