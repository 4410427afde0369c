// logic_port: the Verilated pll_logic (rtl/pll_logic.sv, built by model/Makefile) behind its
// fixed ports. The model drives its clocks and reset at the edges' times; every change of
// an input is evaluated at once, and the outputs are read back as LogicPins.
#pragma once
#include <cstdint>
#include <memory>

struct LogicPins {
    bool en = false, pfd_en = false, preset = false;
    int band = 0;
    int trim = 1;          // the pump-current trim code (0-3)
    bool lock = false, cal_fail = false, mon_flag = false;
    uint16_t rdata = 0;
};

class LogicPort {
public:
    LogicPort();
    ~LogicPort();
    LogicPort(const LogicPort&) = delete;
    LogicPort& operator=(const LogicPort&) = delete;

    // Each sets one input at time t (s) and evaluates the logic.
    void clk_logic(bool level, double t);
    void fb_mon(bool level, double t);
    void rst_n(bool level, double t);
    // The register port's inputs (sampled on clk_logic's rising edge).
    void bus(unsigned addr, uint16_t wdata, bool we, double t);

    LogicPins pins() const;

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
};
