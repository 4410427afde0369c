// filter: the half circuit of the differential loop filter, solved in closed form.
//
//   line node v2 (vtp - vcmc; vd = vtp - vtn = 2 v2), C2h from it to ground; R from it to
//   node v1, C1 from v1 to ground. A constant current i flows into the line between events:
//
//     C2h dv2/dt = i - (v2 - v1) / R,      C1 dv1/dt = (v2 - v1) / R
//
//   The charge Q = C1 v1 + C2h v2 grows as i t; the difference u = v2 - v1 relaxes with the
//   third pole's time constant tau3 = R C1 C2h / (C1 + C2h) towards u_inf = i R C1 / (C1 + C2h):
//
//     u(t)  = u_inf + (u0 - u_inf) exp(-t / tau3)
//     v1(t) = (Q0 + i t - C2h u(t)) / (C1 + C2h),   v2(t) = v1(t) + u(t)
//
//   A held line (preset to vcmc, or the pump at a compliance end) stays at V while C1 charges
//   through R:  v1(t) = V + (v1_0 - V) exp(-t / (R C1)).
#pragma once

// v2(t) = a + b t + c exp(-t / tau) over one interval of constant current, t from its start.
struct LineWave {
    double a = 0, b = 0, c = 0, tau = 1;
    double at(double t) const;
    double slope(double t) const;
    double integral(double t0, double t1) const;   // of v2 dt
    // The time in (0, inf) at which the slope is zero, or -1 when v2 is monotone for t > 0.
    double turn() const;
};

class HalfFilter {
public:
    enum class Hold { none, preset, high, low };   // line free, at vcmc, at +vmax, at -vmax

    HalfFilter(double R, double C1, double C2h, double vmax);

    double v1() const { return v1_; }
    double v2() const { return v2_; }
    double vd() const { return 2 * v2_; }
    Hold hold() const { return hold_; }
    double vmax() const { return vmax_; }   // a line's compliance end, half of vdmax

    void set(double v1, double v2);   // a free line at these voltages
    void set_preset(bool on);         // the preset switches: line held at vcmc while on
    // With the pump's current i: a line held at an end is released once i no longer pushes it out.
    void settle_hold(double i);
    LineWave wave(double i) const;    // the line over the next interval, current i
    // The first time in (0, h] at which a free line reaches +/-vmax, else -1.
    double time_to_end(double i, double h) const;
    void advance(double i, double h);
    void hold_at_end(Hold end);       // the line has reached that end: clamp it there

    double R, C1, C2h;

private:
    double vmax_;
    double v1_ = 0, v2_ = 0;
    Hold hold_ = Hold::none;
    double held_v() const;
};
