* Calibration load
.subckt cal_load VDD VSS OP ON RANGE CALEN

* Switch gate drive
XPC calb CALEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; static logic, minimum size
XNC calb CALEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; static logic, minimum size
XPR1 selb CALEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; NAND of CALEN and RANGE
XPR2 selb RANGE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; NAND of CALEN and RANGE
XNR1 selb CALEN nr VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stacked, twice minimum width
XNR2 nr RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stacked, twice minimum width

* OP side, four equal segments
XSP1 tp1 calb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ; about 7 kOhm at ss_cold, W/L of 2 for 0.3 nA off at ff_hot, which lands on the output in operation
XSP2 tp2 selb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ; same as XSP1
XSP3 tp3 selb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ; same as XSP1
XSP4 tp4 selb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ; same as XSP1
XRP1 tp1 OP VSS rppd w=0.5u l=102u b=0 ; segment plus switch is 59.5 kOhm at tt, for the drop at ss_cold
XRP2 tp2 OP VSS rppd w=0.5u l=102u b=0 ; same as XRP1, four give 14.9 kOhm
XRP3 tp3 OP VSS rppd w=0.5u l=102u b=0 ; same as XRP1
XRP4 tp4 OP VSS rppd w=0.5u l=102u b=0 ; same as XRP1

* ON side, four equal segments
XSN1 tn1 calb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ; same as XSP1
XSN2 tn2 selb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ; same as XSP1
XSN3 tn3 selb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ; same as XSP1
XSN4 tn4 selb VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ; same as XSP1
XRN1 tn1 ON VSS rppd w=0.5u l=102u b=0 ; same as XRP1
XRN2 tn2 ON VSS rppd w=0.5u l=102u b=0 ; same as XRP1
XRN3 tn3 ON VSS rppd w=0.5u l=102u b=0 ; same as XRP1
XRN4 tn4 ON VSS rppd w=0.5u l=102u b=0 ; same as XRP1

* Node capacitance
XCOP OP VSS cap_cmim w=5.4u l=46u ; 0.38 pF brings the drawn node, with its wiring and the preamplifier pair at 4 uA, to about 1.03 pF, 62 ns with 59.5 kOhm at tt; as tall as XCP, so the four plates stand in one row
XCON ON VSS cap_cmim w=5.4u l=46u ; same as XCOP

* Range 1 capacitance
XCPS OP selb cp VDD sg13_lv_pmos w=12u l=0.3u ng=2 ; 1.7 kOhm at ss_cold with the node 0.4 V down, a tenth of the capacitor's reactance at the node's corner
XCNS ON selb cn VDD sg13_lv_pmos w=12u l=0.3u ng=2 ; same as XCPS
XCP cp VSS cap_cmim w=46u l=46u ; 3.2 pF, three times the node, so both ranges share one time constant, and MIM because a MOS gate leaks 0.7 uA at ff_hot
XCN cn VSS cap_cmim w=46u l=46u ; same as XCP

* Hold the idle capacitors at VSS
* A floating plate stalls the operating point. At VSS the plate leaves the capacitor
* switch with its gate 0.5 V above its source in operation, so it leaks nothing into OP.
XKP cp selb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; off while the capacitor is in use, long for low leakage
XKN cn selb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; same as XKP
.ends
