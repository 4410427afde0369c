Bank: differential capacitance across the tank at 7.5 GHz over the codes and the control range
* The bank alone (cells/bank.spice, or its extracted netlist under signoff): tank nodes
* at the coil's DC (vdd) and driven differentially at 7.5 GHz (ac +/-0.5 V, 1 V across),
* bridge taps vbp, vbn from the bias cell (cells/bias.spice, as in bridge_cv.sp), band
* pins at the logic levels, lines vtp, vtn = vdd/2 +/- vd/2.
* The differential capacitance is read from the tank sources' currents: I_p, I_n into
* the bank from outp and outn (-i(vp), -i(vn)), C = Im(I_p - I_n)/(2w); a capacitance
* to vss from each side counts half, as it does in the tank. Taps and lines are virtual
* grounds for the differential drive (their ac is 1e-17 V at tt), so the bias's and the
* lines' impedance at 7.5 GHz does not enter.
* Every code 0..7 at the oscillator bench's nine rows of vd (-0.7 -0.49 -0.28 -0.14 0
* 0.14 0.28 0.49 0.7 V; the C-V falls monotonically over them, so the ends set each code's
* range), one single-frequency ac a point and one op a code (the taps' DC). On the
* extracted netlist (rc) an ac point takes about 4.5 s with its operating point, so the
* 0.05 V grid of 29 points (17 minutes a corner there) is not used. Writes bank_cv.tsv
* (code vd c_f) and echoes the least and greatest split of the taps (vbp - vbn) over the
* codes and the number of rows written; and the bank's Q across the tank, Im/Re of the same
* current (its loss: switches, rppd, varactors and, extracted with "rc", the wires), at
* vd = 0 for codes 0 and 7 and the least over every point; bank_q_bad counts points whose
* real part is not a loss (bank.sh fails on any).
Xbank outp outn vtp vtn band0 band1 band2 vbp vbn vdd 0 bank
Vp outp 0 dc {vdd} ac 0.5
Vn outn 0 dc {vdd} ac -0.5
Vdd vdd 0 {vdd}
* band pins: the logic's levels (the pins feed 20 kohm rppd to the switch gates and the
* complements' inverter gates, so the driver's impedance does not reach the tank)
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
Ven en 0 {vdd}
Xbias en ibn_vco ibn_cml ibn_buf ibn_ob ibp_cp ibn_cp vbp vbn vcmc vdd 0 bias
* the bias cell's mirror outputs see their consumers' diodes: a resistor each
* to vss stands for them (the bridge draws no current from the taps)
Rl_vco ibn_vco 0 3k
Rl_cml ibn_cml 0 5k
Rl_buf ibn_buf 0 5k
Rl_ob ibn_ob 0 5k
Vvtp vtp 0 {vdd/2}
Vvtn vtn 0 {vdd/2}
.csparam cs_vdd={vdd}
.control
set num_threads=1
* loop vectors live in the const plot, before any analysis
let w = 2*pi*7.5e9
compose g values (-0.7) (-0.49) (-0.28) (-0.14) 0 0.14 0.28 0.49 0.7
let vdd2 = cs_vdd/2
let code = 0
let k = 0
let vdv = 0
let a = 0
let b = 0
let b0 = 0
let b1 = 0
let b2 = 0
let c = 0
let split = 0
let split_min = 1e9
let split_max = -1e9
let rows = 0
let y = 0
let yr = 0
let q = 0
let q0 = 0
let q7 = 0
let q_min = 1e9
let q_bad = 0
echo "code vd c_f" > bank_cv.tsv
while code < 8
  let b0 = cs_vdd*(code % 2)
  let b1 = cs_vdd*(floor(code/2) % 2)
  let b2 = cs_vdd*(floor(code/4) % 2)
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  * the taps' DC at this code (nothing of the bank draws DC from them, so vd leaves them)
  op
  let split = v(vbp) - v(vbn)
  destroy op1
  if split < split_min
    let split_min = split
  end
  if split > split_max
    let split_max = split
  end
  let k = 0
  while k < 9
    let vdv = g[k]
    let a = vdd2 + vdv/2
    let b = vdd2 - vdv/2
    alter vvtp dc = $&a
    alter vvtn dc = $&b
    ac lin 1 7.5e9 7.5e9
    let y = i(vn) - i(vp)
    let c = imag(y)/(2*w)
    let yr = real(y)
    if yr > 0
      let q = imag(y)/yr
      if q < q_min
        let q_min = q
      end
      if k = 4
        if code = 0
          let q0 = q
        end
        if code = 7
          let q7 = q
        end
      end
    else
      let q_bad = q_bad + 1
    end
    echo "$&code $&vdv $&c" >> bank_cv.tsv
    let rows = rows + 1
    destroy ac1
    let k = k + 1
  end
  let code = code + 1
end
echo "tap_split_min_v = $&split_min"
echo "tap_split_max_v = $&split_max"
echo "bank_cv_rows = $&rows"
echo "bank_q_code0 = $&q0"
echo "bank_q_code7 = $&q7"
echo "bank_q_min = $&q_min"
echo "bank_q_bad = $&q_bad"
quit
.endc
.end
