* div15_fb: div15's last stages as cells/div15.spice draws them, for the benches that drive
* fb from a source in div15's place (benches/pump.sp, benches/spur.sp, and the settling
* run's behavioural /30, benches/behav/osc_div30.spice): the flop C5's output stage (PMOS
* 2.4u, two stacked NMOS 1.2u, the clock's held on) and fb = not(c5) through the three
* tapered inverters (1.6u/0.8u, 4u/2u, 8u/4u), with div15's 1.5 fF of wire at fb. in is
* the flop's input (square edges); its sizes follow cells/div15.spice.
.subckt div15_fb in fb vdd vss
XMc5p c5 in vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMc5c c5 vdd n_c5 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMc5n n_c5 in vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMf1p fb1 c5 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMf1n fb1 c5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMf2p fb2 fb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMf2n fb2 fb1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMfbp fb fb2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMfbn fb fb2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
Cw_fbi fb vss 1.5f
.ends div15_fb
