// divider: the loop's counters. All are held by the chip reset (rstb = rst_n).
//
//   /N (CML /2 then TSPC /15): fb rises once every N VCO cycles;
//   /4 of fb (two toggles on fb's rising edges): fb_mon toggles on every second fb edge;
//   /2 of ref on ref's falling edge: clk_logic toggles on every ref falling edge.
#pragma once

// VCO cycles counted towards the next fb rising edge.
struct FeedbackDivider {
    double N;
    double count = 0;   // VCO cycles since the last fb edge (or since reset)
    double remaining() const { return N - count; }
};

// A toggle chain: output = bit `stage` of the count of input edges.
struct ToggleDivider {
    int stage;          // 0: /2, 1: /4
    unsigned count = 0;
    bool out() const { return (count >> stage) & 1u; }
    // One input edge; true when the output changed.
    bool edge() {
        const bool before = out();
        ++count;
        return out() != before;
    }
    void reset() { count = 0; }
};
