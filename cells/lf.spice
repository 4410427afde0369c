* lf: differential passive second-order loop filter (vtp and vtn lines).
* Per line: series rppd R to cap_cmim C1 to vss and Ccm to vss; one floating cap_cmim C2
* between the lines.
* The half circuit of the differential loop is R, C1 and C2h = 2*C2 + Ccm (a floating C
* between the lines counts twice): R = 38 kohm, C1 = 18 pF, C2h = 0.6 pF = C1/30.
*   zero 1/(2 pi R C1) = 0.233 MHz; third pole 1/(2 pi R C1 C2h/(C1+C2h)) = 7.2 MHz.
* R is rppd w = 1 um, as the bias's R_ref, so that Icp*R is a ratio of like resistors.
.subckt lf vtp vtn vdd vss
* R: 258.4 ohm/um * l + 54 ohm heads at w = 1 um (tt); 146.9 um -> 38.0 kohm.
XRP vtp zp vss rppd w=1u l=146.9u
XRN vtn zn vss rppd w=1u l=146.9u
* C1 = 18 pF at 1.5 fF/um^2 (tt): 109.5 um square. MINUS (bottom plate) to vss.
XC1P zp vss cap_cmim w=109.5u l=109.5u
XC1N zn vss cap_cmim w=109.5u l=109.5u
* C2h = 2*C2 + Ccm = 0.6 pF: Ccm = 0.2 pF from each line to vss holds the pump's
* common-mode charge (the floating C2 carries none; without Ccm a 4 fC common-mode kick
* moves a line by 80 mV on its 50 fF of wiring), C2 = 0.2 pF floating.
XC2 vtp vtn cap_cmim w=11.5u l=11.5u
XCMP vtp vss cap_cmim w=11.5u l=11.5u
XCMN vtn vss cap_cmim w=11.5u l=11.5u
* Estimated wire loads: R-to-C1 straps and the line's run to the pump and oscillator.
Cw_zp zp vss 5f
Cw_zn zn vss 5f
.ends lf
