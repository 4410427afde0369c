* div2_ref: clk_logic = ref / 2, toggling on ref's FALLING edge, so that at lock its edges
* sit 2 ns from fb_mon's (which follow fb's rising edges, aligned with ref's rising edges).
* One falling-edge true single-phase flip-flop (the N-type dual of Yuan-Svensson's TSPC)
* with its D on its own output, 12 devices; a kit flip-flop (32) would cost the closed
* loop's simulation time in every step for nothing the TSPC lacks at 250 MHz.
*   stage 1 (ref high): x = not q;  stage 2: y pre-discharged while ref is high, set to
*   not x as ref falls;  stage 3 (ref low): q = not y = x.  So q' = not q at each fall.
* Reset: rstb low pulls y high through a PMOS, q = 0, clk_logic = 1, with or without ref.
.subckt div2_ref ref rstb clk_logic vdd vss
* stage 1: N-clocked inverter of q
XMs1n1 n1 q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs1nc x ref n1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs1p x q vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
* stage 2: y pre-discharged by ref high, charged through two PMOS when ref falls and x low
XMs2n y ref vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMs2pc p2 ref vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMs2px y x p2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
* stage 3: q = not y while ref is low, held while ref is high
XMs3n q y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs3pc p3 ref vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMs3py q y p3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
* reset PMOS: 1.6 um against y's 0.4 um pre-discharge NMOS, so y goes high with ref high
XMrp y rstb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
* output inverter: clk_logic drives the logic's clock tree (10 fF) with 50-70 ps edges,
* and keeps that load off q, which floats while ref is high
XMop clk_logic q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMon clk_logic q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* estimated wire load, internal nodes (a few um each)
Cw_q q vss 0.5f
* estimated wire load, clk_logic to the cell edge (about 20 um)
Cw_clk_logic clk_logic vss 1.5f
.ends div2_ref
