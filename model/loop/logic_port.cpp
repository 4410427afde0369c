// logic_port: the one file that sees Verilator's classes.
#include "loop/logic_port.hpp"

#include "Vpll_logic.h"
#include "verilated.h"

#include <cmath>

struct LogicPort::Impl {
    VerilatedContext context;
    Vpll_logic top{&context, "pll_logic"};
    void eval(double t) {
        const auto ps = static_cast<uint64_t>(std::llround(t * 1e12));
        if (ps > context.time()) context.time(ps);
        top.eval();
    }
};

LogicPort::LogicPort() : impl_(new Impl) {
    auto& top = impl_->top;
    top.clk_logic = 0;
    top.fb_mon = 0;
    top.addr = 0;
    top.wdata = 0;
    top.we = 0;
    // the chip reset asserted from the start, as a falling edge the logic's
    // asynchronous resets see
    top.rst_n = 1;
    impl_->eval(0);
    top.rst_n = 0;
    impl_->eval(0);
}

LogicPort::~LogicPort() { impl_->top.final(); }

void LogicPort::clk_logic(bool level, double t) { impl_->top.clk_logic = level; impl_->eval(t); }
void LogicPort::fb_mon(bool level, double t) { impl_->top.fb_mon = level; impl_->eval(t); }
void LogicPort::rst_n(bool level, double t) { impl_->top.rst_n = level; impl_->eval(t); }

void LogicPort::bus(unsigned addr, uint16_t wdata, bool we, double t) {
    impl_->top.addr = addr & 0xfu;
    impl_->top.wdata = wdata;
    impl_->top.we = we;
    impl_->eval(t);
}

LogicPins LogicPort::pins() const {
    const auto& top = impl_->top;
    LogicPins p;
    p.en = top.en;
    p.pfd_en = top.pfd_en;
    p.preset = top.preset;
    p.band = top.band & 7;
    p.trim = top.trim & 3;
    p.lock = top.lock;
    p.cal_fail = top.cal_fail;
    p.mon_flag = top.mon_flag;
    p.rdata = top.rdata;
    return p;
}
