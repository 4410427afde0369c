// spread: the logic bench's own spread of oscillator, pump and filter parameters, around the
// sample loop (tests/cases/model_tt.params and model_tt_tuning.tsv). No analog corner bears
// on the logic; the spread moves what the logic's timing depends on.
//
// The file (tests/cases/logic_spread.tsv, written by logic_spread.sh beside it) is text,
// `#` comments, a header line `name icp_r r c kv f`, then one row a set, whitespace
// separated:
//   icp_r   Icp R, the pump current times the filter resistor (a ratio of rppd: Icp is
//           (VDD/2)/R_ref), as a factor on the sample's
//   r       R (rppd's sheet resistance and temperature), a factor; Icp follows as icp_r / r
//   c       C1 and C2h (cap_cmim), a factor
//   kv      the tuning slope about vd = 0 of every band, a factor
//   f       the whole tuning table, a factor (the oscillator's frequency at the corners)
// so that a set's loop is
//   R' = r R,  Icp' = Icp icp_r / r,  C1' = c C1,  C2h' = c C2h,
//   f'_b(vd) = f (f_b(0) + kv (f_b(vd) - f_b(0))).
#pragma once
#include "loop/oscillator.hpp"
#include "loop/params.hpp"

#include <string>
#include <vector>

struct SpreadSet {
    std::string name;
    double icp_r, r, c, kv, f;
};

std::vector<SpreadSet> read_spread(const std::string& path);

LoopParams spread_params(const LoopParams& p, const SpreadSet& s);
// The tuning slope scaled by kv about each band's vd = 0, then the table by k.
Tuning scaled_tuning(const Tuning& t, double kv, double k);
