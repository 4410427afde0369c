// model_cli: the pllmodel command as a function of its words, so that the tests run it as
// the shell does. Figures go to `out` as `name = number`; any error goes to `err` as one
// message, nothing goes to `out`, and the status is 2.
//
//   pllmodel response PARAMS TUNING [--bw-min 2.1e6] [--bw-max 3.9e6]
//   pllmodel trim     PARAMS TUNING [--r0 -1] [--r1 -3] [--r2 -6] [--scan 41] [--rows] [--bw-min 2.1e6]
//                     [--bw-max 3.9e6]
//   pllmodel trim-code --fb0 F | TUNING [--f 7.5e9] [--r0 -1] [--r1 -3] [--r2 -6]
//   pllmodel lock     PARAMS TUNING [--reset 20e-9] [--tmax 200e-6]
//   pllmodel step     PARAMS TUNING --step S [--lead] [--band B] [--vd0 V] [--preset-offset DV]
//                     [--trim K] [--tstop 850e-9] [--last 50] --dump FILE
//   pllmodel fast-start PARAMS TUNING --step S [--band B] [--vd0 V] [--trim K]
//   pllmodel agreement LOOP_DUMP MODEL_DUMP
//   pllmodel jitter   PARAMS TUNING --source KIND:FILE [--source ...] [--f1 1e4] [--f2 1e8]
//                     [--trim K] [--pump-duty D] [--dump FILE]   (an ESTIMATE: loop/noise.hpp)
#pragma once
#include <ostream>
#include <string>
#include <vector>

int pllmodel_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
