* refbuf stand-in for the behavioural loop, used by benches/loop_behav.sh only while
* cells/refbuf.spice does not exist. Two kit inverters (non-inverting), the plan's
* first cut: inv_2 takes the 50 ohm line, inv_4 drives the detector and div2_ref.
.subckt refbuf ref_in ref vdd vss
X1 refb ref_in vdd vss sg13g2_inv_2
X2 ref refb vdd vss sg13g2_inv_4
.ends refbuf
