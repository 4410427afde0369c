* pfd stand-in for the behavioural loop, used by benches/loop_behav.sh only while
* cells/pfd.spice does not exist. Tri-state detector of two kit reset flip-flops
* (D = vdd), reset when both are up through a NAND, a buffer (the reset delay against the
* dead zone) and an AND with en. Its up/dn overlap is the kit flip-flops' 0.5-0.7 ns
* (the transistor pfd's latches reach 100-250 ps); en low holds both in reset.
.subckt pfd ref fb en up upb dn dnb vdd vss
Xfu up upb ref vdd rstb vdd vss sg13g2_dfrbp_1
Xfd dn dnb fb vdd rstb vdd vss sg13g2_dfrbp_1
Xna both up dn vdd vss sg13g2_nand2_1
Xdl bothd both vdd vss sg13g2_buf_1
Xen rstb bothd en vdd vss sg13g2_and2_1
.ends pfd
