// pllmodel: the event-driven loop model's figures (see loop/model_cli.hpp).
#include "loop/model_cli.hpp"
#include <iostream>

int main(int argc, char** argv) {
    return pllmodel_main({argv + 1, argv + argc}, std::cout, std::cerr);
}
