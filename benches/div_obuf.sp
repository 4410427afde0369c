obuf: output swing into 40 fF a side at 7.5 GHz, input capacitance, power
* The tank is stood in for by a differential sine of the tank's least swing (0.4 V a side,
* peak, 0.8 V diff) on a DC of vdd, through 50 ohm a side. The bias is stood in for by a
* 100 uA source into ibn_ob. Each output carries 40 fF (the multiplexer and its wires).
.param fin=7.5e9 amp=0.4
.csparam fin={fin}
.csparam vddv={vdd}
Vdd vdd 0 {vdd}
Vob vob 0 {vdd}
Vsp sp 0 dc {vdd} ac 1 sin({vdd} {amp} {fin} 0 0 0)
Vsn sn 0 dc {vdd} ac 1 180 sin({vdd} {amp} {fin} 0 0 180)
Rsp sp inp 50
Rsn sn inn 50
Ibn vdd ibn_ob 100u
Xdut inp inn ibn_ob outp outn vob 0 obuf
Clp outp 0 40f
Cln outn 0 40f
.control
set num_threads=1
* small-signal input capacitance at the resting point (both inputs at vdd), differential
* drive: C = Im(i)/(w v) of one side at fin
ac lin 1 $&fin $&fin
let iin = (v(sp) - v(inp))/50
let obuf_cin_ac_ff = imag(iin/v(inp))/(2*pi*fin)*1e15
print obuf_cin_ac_ff
* 50 steps a cycle at 7.5 GHz; 20 cycles settle, 20 measured
let ts = 1/(50*fin)
let tstop = 40/fin
tran $&ts $&tstop 0 $&ts
let t1 = 20/fin
let t2 = 40/fin
let opk = -9
let omn = 9
let idd = 1
let cmx = -9
let cmn = 9
let vo = v(outp) - v(outn)
meas tran opk max vo from=$&t1 to=$&t2
meas tran omn min vo from=$&t1 to=$&t2
meas tran cmx max v(outp) from=$&t1 to=$&t2
meas tran cmn min v(outp) from=$&t1 to=$&t2
meas tran idd avg i(vob) from=$&t1 to=$&t2
let valid = (opk gt omn) * (idd lt 0)
let obuf_swing_vpp_diff = valid*(opk - omn)
let obuf_swing_vpk_diff = obuf_swing_vpp_diff/2
let obuf_out_high_v = cmx
let obuf_out_low_v = cmn
let obuf_power_mw = -valid*idd*vddv*1e3
print obuf_swing_vpp_diff obuf_swing_vpk_diff obuf_out_high_v obuf_out_low_v obuf_power_mw
* large-signal input capacitance over the clock cycle: C = <i, dv/dt> / <dv/dt, dv/dt>
linearize v(sp) v(inp)
let w = (time ge 20/fin) * (time lt 40/fin)
let iin = (v(sp) - v(inp))/50
let dv = deriv(v(inp))
let obuf_cin_ff = mean(w*iin*dv)/mean(w*dv*dv)*1e15
print obuf_cin_ff
.endc
.end
