* lf stand-in for the behavioural loop, used by benches/loop_behav.sh only while
* cells/lf.spice does not exist. The plan's half circuit per line: R = 38 kohm in series
* with C1 = 18 pF to vss; C2 = 0.3 pF between the lines (0.6 pF in the half circuit).
* Plain R and C elements, the plan's values (the drawn filter uses rppd and cap_cmim).
.subckt lf vtp vtn vdd vss
Rp vtp zp 38k
C1p zp vss 18p
Rn vtn zn 38k
C1n zn vss 18p
C2 vtp vtn 0.3p
.ends lf
