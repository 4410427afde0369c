* cp stand-in for the behavioural loop, used by benches/loop_behav.sh only while
* cells/cp.spice does not exist. Behavioural differential pump: icp per line, UP sources
* icp into vtp and sinks it from vtn, DN the reverse (switches are tanh functions of the
* detector's levels, 50 mV wide about vdd/2); a common-mode feedback gm holds
* (vtp + vtn)/2 at vcmc; preset ties both lines to vcmc through 1 kohm. The bias's pump
* outputs end in resistors standing for the pump's diodes (ibn_cp 26 uA -> 0.52 V,
* ibp_cp -> vdd - 0.52 V); the pump current itself is the parameter icp.
.subckt cp up upb dn dnb ibp_cp ibn_cp vcmc preset vtp vtn vdd vss icp=26u gcm=20u
Rdn ibn_cp vss 20k
Rdp vdd ibp_cp 20k
Bp vss vtp I = {icp}*(0.5*(1 + tanh((v(up,vss) - 0.5*v(vdd,vss))/0.05))
+ - 0.5*(1 + tanh((v(dn,vss) - 0.5*v(vdd,vss))/0.05)))
+ + {gcm}*(v(vcmc,vss) - 0.5*(v(vtp,vss) + v(vtn,vss)))
+ + 1m*0.5*(1 + tanh((v(preset,vss) - 0.5*v(vdd,vss))/0.05))*(v(vcmc,vss) - v(vtp,vss))
Bn vss vtn I = {icp}*(0.5*(1 + tanh((v(dn,vss) - 0.5*v(vdd,vss))/0.05))
+ - 0.5*(1 + tanh((v(up,vss) - 0.5*v(vdd,vss))/0.05)))
+ + {gcm}*(v(vcmc,vss) - 0.5*(v(vtp,vss) + v(vtn,vss)))
+ + 1m*0.5*(1 + tanh((v(preset,vss) - 0.5*v(vdd,vss))/0.05))*(v(vcmc,vss) - v(vtn,vss))
* Detector loads: the pump's switch gates, ~3 fF each.
Cup up vss 3f
Cupb upb vss 3f
Cdn dn vss 3f
Cdnb dnb vss 3f
.ends cp
