// pfd: the tri-state phase-frequency detector.
//
//   ref rising: up = 1;  fb rising: dn = 1;  up and dn both high at t_b: both reset at
//   t_b + t_ov, the measured up/dn overlap (the reset path's delay). An edge that finds its
//   output already high, or arrives while the reset is pending, is lost. en low (pfd_en)
//   holds both reset.
#pragma once
#include <limits>

class Pfd {
public:
    explicit Pfd(double t_ov) : t_ov_(t_ov) {}

    bool up() const { return up_; }
    bool dn() const { return dn_; }
    // Time of the pending reset, +inf when none.
    double reset_time() const { return t_reset_; }

    void ref_edge(double t) { if (en_ && !up_) { up_ = true; both(t); } }
    void fb_edge(double t) { if (en_ && !dn_) { dn_ = true; both(t); } }
    void reset_due() { up_ = dn_ = false; t_reset_ = kNever; }
    void enable(bool en) { en_ = en; if (!en) reset_due(); }
    bool enabled() const { return en_; }
    void set_overlap(double t_ov) { t_ov_ = t_ov; }

private:
    static constexpr double kNever = std::numeric_limits<double>::infinity();
    double t_ov_;
    bool en_ = false, up_ = false, dn_ = false;
    double t_reset_ = kNever;
    void both(double t) { if (up_ && dn_) t_reset_ = t + t_ov_; }
};
