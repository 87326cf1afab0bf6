* Calibration load
.subckt cal_load VDD OP ON RANGE CALEN

* The block has no VSS pin, so its logic and the resistor bodies use the global ground.

* Switch gate drive
XPC calb CALEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; static logic, minimum size
XNC calb CALEN 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ; static logic, minimum size
XPR1 selb CALEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; NAND of CALEN and RANGE
XPR2 selb RANGE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; NAND of CALEN and RANGE
XNR1 selb CALEN nr 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stacked, twice minimum width
XNR2 nr RANGE 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stacked, twice minimum width

* OP side, four equal segments
XSP1 tp1 calb VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ; 1.9 kOhm at ss_cold, 1 nA off at ff_hot
XSP2 tp2 selb VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ; same as XSP1
XSP3 tp3 selb VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ; same as XSP1
XSP4 tp4 selb VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ; same as XSP1
XRP1 tp1 OP 0 rppd w=0.5u l=112u b=0 ; segment plus switch is 59.5 kOhm at tt, for the drop at ss_cold
XRP2 tp2 OP 0 rppd w=0.5u l=112u b=0 ; same as XRP1, four give 14.9 kOhm
XRP3 tp3 OP 0 rppd w=0.5u l=112u b=0 ; same as XRP1
XRP4 tp4 OP 0 rppd w=0.5u l=112u b=0 ; same as XRP1

* ON side, four equal segments
XSN1 tn1 calb VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ; same as XSP1
XSN2 tn2 selb VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ; same as XSP1
XSN3 tn3 selb VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ; same as XSP1
XSN4 tn4 selb VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ; same as XSP1
XRN1 tn1 ON 0 rppd w=0.5u l=112u b=0 ; same as XRP1
XRN2 tn2 ON 0 rppd w=0.5u l=112u b=0 ; same as XRP1
XRN3 tn3 ON 0 rppd w=0.5u l=112u b=0 ; same as XRP1
XRN4 tn4 ON 0 rppd w=0.5u l=112u b=0 ; same as XRP1

* Range 1 capacitance
XCPS OP selb cp VDD sg13_lv_pmos w=1u l=0.3u ng=1 ; 5 kOhm in series with 2.5 pF is fast enough
XCNS ON selb cn VDD sg13_lv_pmos w=1u l=0.3u ng=1 ; same as XCPS
XCP cp 0 cap_cmim w=41u l=41u ; 2.5 pF keeps R C above 50 ns at 15 kOhm, MIM because a MOS gate leaks 0.7 uA at ff_hot
XCN cn 0 cap_cmim w=41u l=41u ; same as XCP

* Tie the open capacitors to VDD, a floating plate drifts and stalls the operating point
XPI sel selb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; static logic, minimum size
XNI sel selb 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ; static logic, minimum size
XKP cp sel VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ; off while the capacitor is in use, long for low leakage
XKN cn sel VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ; same as XKP
.ends
