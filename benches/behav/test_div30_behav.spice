Behavioural divide-by-30: count, delay and edge against the tank's crossings
* vco_behav at a constant control (fosc = 7.5 GHz + kv*vdst, here the low end of the
* control range, 7.36 GHz) drives div30_behav; fb is
* loaded by a kit inverter and a wire, standing for the detector's input, and fb_mon
* (div4_behav) by another. For the fb rising edges k = 2..20 (the first is the count's
* start, at the tank's rising crossing 31 - icount): tank rising crossings between edges (must be 30), tank crossing to fb's
* vdd/2 crossing (must be tdel), fb 10-90 % rise time (tedge) and duty; fb_mon's period.
.param vdst=-0.7 tdel=200p tedge=40p icount=30
.include benches/behav/vco_behav.spice
.include benches/behav/div30_behav.spice
Vdd vdd 0 {vdd}
Vrst rstb 0 {vdd}
Vtp vtp 0 {vdd/2 + vdst/2}
Vtn vtn 0 {vdd/2 - vdst/2}
Xvco vtp vtn outp outn vdd 0 vco_behav f0=7.5e9 kv=200e6 vd0=0
Cw_outp outp 0 20f $ estimated wire load to the divider
Cw_outn outn 0 20f $ estimated wire load to the divider
Xdiv outp outn rstb fb vdd 0 div30_behav tdel={tdel} tedge={tedge} icount={icount}
Cw_fb fb 0 2f $ estimated wire load to the detector
Xload fbl fb vdd 0 sg13g2_inv_2
Xd4 fb rstb fbm vdd 0 div4_behav
Xload4 fbml fbm vdd 0 sg13g2_inv_1
.tran 2.5p 85n 0 2.5p
.csparam tdel={tdel}
.csparam tedge={tedge}
.csparam icount={icount}
.csparam vdst={vdst}
.control
run
let vdif = v(outp) - v(outn)
let vh = vdd/2
let ok = 1
* the first fb edge: which tank crossing
let tf1 = -1
meas tran tf1 when v(fb)=vh rise=1
let n1 = 31 - icount
let tc1 = -1
meas tran tc1 when vdif=0 rise=$&n1
let d1 = (tf1 - tc1)*1e12
echo "first_edge_crossing = $&n1"
echo "first_edge_delay_ps = $&d1"
let dmax = -1e9
let dmin = 1e9
let nbad = 0
let trmax = 0
let trmin = 1
let dutmax = 0
let dutmin = 1
let k = 2
while k <= 20
  let tf = -1
  let tfn = -1
  let tfl = -1
  let t10 = -1
  let t90 = -1
  let tca = -1
  let tcb = -1
  meas tran tf when v(fb)=vh rise=$&k
  let kn = k + 1
  meas tran tfn when v(fb)=vh rise=$&kn
  meas tran tfl when v(fb)=vh fall=$&k
  let v10 = 0.1*vdd
  let v90 = 0.9*vdd
  meas tran t10 when v(fb)=v10 rise=$&k
  meas tran t90 when v(fb)=v90 rise=$&k
  let na = n1 + 30*(k - 1)
  let nb = na + 30
  meas tran tca when vdif=0 rise=$&na
  meas tran tcb when vdif=0 rise=$&nb
  if tf < 0 or tfn < 0 or tfl < 0 or t10 < 0 or t90 < 0 or tca < 0 or tcb < 0
    echo "test_div30_behav: a measure failed at edge $&k"
    let ok = 0
  end
  let dl = tf - tca
  let dln = tfn - tcb
  if abs(dl - dln) > 1e-12
    let nbad = nbad + 1
  end
  if dl > dmax
    let dmax = dl
  end
  if dl < dmin
    let dmin = dl
  end
  let tr = t90 - t10
  if tr > trmax
    let trmax = tr
  end
  if tr < trmin
    let trmin = tr
  end
  let dut = (tfl - tf)/(tfn - tf)
  if dut > dutmax
    let dutmax = dut
  end
  if dut < dutmin
    let dutmin = dut
  end
  let k = k + 1
end
* fb_mon: period over 3 of its cycles, against 4 x 30 tank periods
let tm1 = -1
let tm2 = -1
meas tran tm1 when v(fbm)=vh rise=2
meas tran tm2 when v(fbm)=vh rise=5
let fosc = 7.5e9 + 200e6*vdst
let mon_cycles = (tm2 - tm1)*fosc/3
if tm1 < 0 or tm2 < 0
  let ok = 0
end
let dmaxp = dmax*1e12
let dminp = dmin*1e12
let trmaxp = trmax*1e12
let trminp = trmin*1e12
echo "tank_crossings_wrong = $&nbad"
echo "tdel_max_ps = $&dmaxp"
echo "tdel_min_ps = $&dminp"
echo "tedge_max_ps = $&trmaxp"
echo "tedge_min_ps = $&trminp"
echo "duty_max = $&dutmax"
echo "duty_min = $&dutmin"
echo "fb_mon_tank_cycles = $&mon_cycles"
echo "test_ok = $&ok"
quit
.endc
.end
