* Source bias
.subckt bias VDD VSS IREF RANGE FAST CALEN VG VC VBN

* take the reference current
XIN1 input_mid IREF VSS VSS sg13_lv_nmos w=0.5u l=8u ; long and narrow: moderate inversion for matching
XIN2 input_mid IREF VSS VSS sg13_lv_nmos w=0.5u l=8u ; input unit
XIN3 input_mid IREF VSS VSS sg13_lv_nmos w=0.5u l=8u ; input unit
XIN4 input_mid IREF VSS VSS sg13_lv_nmos w=0.5u l=8u ; input unit
XIC1 IREF IREF input_mid VSS sg13_lv_nmos w=8u l=0.5u ; wide: in weak inversion its gate sits about 0.2 V under the input gate, which sets the drain of the input unit
XIC2 IREF IREF input_mid VSS sg13_lv_nmos w=8u l=0.5u ; input cascode
XIC3 IREF IREF input_mid VSS sg13_lv_nmos w=8u l=0.5u ; input cascode
XIC4 IREF IREF input_mid VSS sg13_lv_nmos w=8u l=0.5u ; input cascode

* scale by one or four
XOUT1 unit1 IREF VSS VSS sg13_lv_nmos w=0.5u l=8u ; quarter of the reference, always on
XOUT2 unit2 IREF VSS VSS sg13_lv_nmos w=0.5u l=8u ; added at the 40 uA range
XOUT3 unit3 IREF VSS VSS sg13_lv_nmos w=0.5u l=8u ; added at the 40 uA range
XOUT4 unit4 IREF VSS VSS sg13_lv_nmos w=0.5u l=8u ; added at the 40 uA range
XOC1 select1 IREF unit1 VSS sg13_lv_nmos w=8u l=0.5u ; output cascode, holds the unit's drain at the input unit's
XOC2 select2 IREF unit2 VSS sg13_lv_nmos w=8u l=0.5u ; output cascode
XOC3 select3 IREF unit3 VSS sg13_lv_nmos w=8u l=0.5u ; output cascode
XOC4 select4 IREF unit4 VSS sg13_lv_nmos w=8u l=0.5u ; output cascode
XSEL1 pmos_gate VDD select1 VSS sg13_lv_nmos w=1u l=0.13u ; held on, matches the range switches
XSEL2 pmos_gate RANGE select2 VSS sg13_lv_nmos w=1u l=0.13u ; range switch
XSEL3 pmos_gate RANGE select3 VSS sg13_lv_nmos w=1u l=0.13u ; range switch
XSEL4 pmos_gate RANGE select4 VSS sg13_lv_nmos w=1u l=0.13u ; range switch

* mirror into the reference stack and the cascode bias
XPD1 pmos_mid pmos_gate VDD VDD sg13_lv_pmos w=2u l=4u ; long, in moderate inversion for matching
XPD2 pmos_mid pmos_gate VDD VDD sg13_lv_pmos w=2u l=4u ; diode unit
XPD3 pmos_mid pmos_gate VDD VDD sg13_lv_pmos w=2u l=4u ; diode unit
XPD4 pmos_mid pmos_gate VDD VDD sg13_lv_pmos w=2u l=4u ; diode unit
XPDC pmos_gate pmos_gate pmos_mid VDD sg13_lv_pmos w=16u l=0.5u ; wide: weak inversion, holds the diode units about 0.2 V from VDD
XPR1 reference_feed pmos_gate VDD VDD sg13_lv_pmos w=2u l=4u ; reference stack feed, 1:1
XPR2 reference_feed pmos_gate VDD VDD sg13_lv_pmos w=2u l=4u ; reference stack feed
XPR3 reference_feed pmos_gate VDD VDD sg13_lv_pmos w=2u l=4u ; reference stack feed
XPR4 reference_feed pmos_gate VDD VDD sg13_lv_pmos w=2u l=4u ; reference stack feed
XPRC reference pmos_gate reference_feed VDD sg13_lv_pmos w=16u l=0.5u ; cascode as on the diode side
XPC1 cascode_feed pmos_gate VDD VDD sg13_lv_pmos w=2u l=4u ; cascode bias feed, 1:1
XPC2 cascode_feed pmos_gate VDD VDD sg13_lv_pmos w=2u l=4u ; cascode bias feed
XPC3 cascode_feed pmos_gate VDD VDD sg13_lv_pmos w=2u l=4u ; cascode bias feed
XPC4 cascode_feed pmos_gate VDD VDD sg13_lv_pmos w=2u l=4u ; cascode bias feed
XPCC VC pmos_gate cascode_feed VDD sg13_lv_pmos w=16u l=0.5u ; cascode as on the diode side

* copy the unit cell as the reference
* 27 cell copies for 1.25 uA: with IREF fed from VDD, 26 put full scale 7 % high at ff_hot, 10 uA.
* Each copy is its own instance, since copies made with m share one mismatch draw.
XREF1 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF2 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF3 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF4 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF5 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF6 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF7 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF8 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF9 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF10 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF11 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF12 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF13 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF14 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF15 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF16 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF17 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF18 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF19 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF20 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF21 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF22 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF23 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF24 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF25 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF26 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF27 reference_mid reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREFC1 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC2 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC3 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC4 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC5 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC6 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC7 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC8 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC9 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC10 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC11 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC12 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC13 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC14 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC15 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC16 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC17 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC18 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC19 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC20 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC21 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC22 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC23 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC24 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC25 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC26 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC27 reference VC reference_mid VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode

* set the cascode gate
XCB1 VC VC cascode_source VSS sg13_lv_nmos w=0.3u l=1u ; two cascodes at 13 times the cell density: their extra gate voltage grows with temperature like the source device's saturation voltage
XCB2 VC VC cascode_source VSS sg13_lv_nmos w=0.3u l=1u ; the second of the pair
XLA cascode_source ladder VSS rppd w=0.5u l=33.5u ; about 17 kOhm: at the 40 uA range it splits the headroom left by the narrowest switch, source 9, between the cascodes at ss_cold and the source devices at ff_hot
XLB ladder VSS VSS rppd w=0.5u l=140u ; about 72 kOhm more at the 10 uA range
XLS ladder RANGE VSS VSS sg13_lv_nmos w=4u l=0.13u ; shorts the lower part at the 40 uA range

* filter the source gate
XRF1 reference filter1 VSS rhigh w=0.5u l=102u ; 20 segments make about 6 MOhm: corner near 800 Hz, noise current small
XRF2 filter1 filter2 VSS rhigh w=0.5u l=102u ; filter segment
XRF3 filter2 filter3 VSS rhigh w=0.5u l=102u ; filter segment
XRF4 filter3 filter4 VSS rhigh w=0.5u l=102u ; filter segment
XRF5 filter4 filter5 VSS rhigh w=0.5u l=102u ; filter segment
XRF6 filter5 filter6 VSS rhigh w=0.5u l=102u ; filter segment
XRF7 filter6 filter7 VSS rhigh w=0.5u l=102u ; filter segment
XRF8 filter7 filter8 VSS rhigh w=0.5u l=102u ; filter segment
XRF9 filter8 filter9 VSS rhigh w=0.5u l=102u ; filter segment
XRF10 filter9 filter10 VSS rhigh w=0.5u l=102u ; filter segment
XRF11 filter10 filter11 VSS rhigh w=0.5u l=102u ; filter segment
XRF12 filter11 filter12 VSS rhigh w=0.5u l=102u ; filter segment
XRF13 filter12 filter13 VSS rhigh w=0.5u l=102u ; filter segment
XRF14 filter13 filter14 VSS rhigh w=0.5u l=102u ; filter segment
XRF15 filter14 filter15 VSS rhigh w=0.5u l=102u ; filter segment
XRF16 filter15 filter16 VSS rhigh w=0.5u l=102u ; filter segment
XRF17 filter16 filter17 VSS rhigh w=0.5u l=102u ; filter segment
XRF18 filter17 filter18 VSS rhigh w=0.5u l=102u ; filter segment
XRF19 filter18 filter19 VSS rhigh w=0.5u l=102u ; filter segment
XRF20 filter19 VG VSS rhigh w=0.5u l=102u ; filter segment

* Use MIM capacitors: a thin-oxide MOS capacitor leaks about 1 nA through
* the 6 MOhm filter resistor, a shift of several mV on VG.
XCF1 VG plate cap_cmim w=52u l=52u ; 4.1 pF each, 32 pF in all
XCF2 VG plate cap_cmim w=52u l=52u ; filter capacitor
XCF3 VG plate cap_cmim w=52u l=52u ; filter capacitor
XCF4 VG plate cap_cmim w=52u l=52u ; filter capacitor
XCF5 VG plate cap_cmim w=52u l=52u ; filter capacitor
XCF6 VG plate cap_cmim w=52u l=52u ; filter capacitor
XCF7 VG plate cap_cmim w=52u l=52u ; filter capacitor
XCF8 VG plate cap_cmim w=52u l=52u ; filter capacitor

* bypass the filter while FAST
* The bottom plate is released rather than VG switched: a series switch on
* VG would add its own noise and gate leakage, while at the plate both go to VSS.
XBYP reference FAST VG VSS sg13_lv_nmos w=1u l=0.13u ; a few kOhm against the reference's 15 to 40 kOhm
XPLT plate fast_bar VSS VSS sg13_lv_nmos w=10u l=0.13u ; full gate drive at 0 V: under 100 Ohm, so under 1.3 nV/rtHz on VG
XPLR plate VSS VSS rhigh w=0.5u l=34u ; about 100 kOhm, keeps the released plate at VSS on average
XFN fast_bar FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; inverter
XFP fast_bar FAST VDD VDD sg13_lv_pmos w=1u l=0.13u ; inverter

* bias the comparator tail while CALEN
XVS vbn_mid IREF VSS VSS sg13_lv_nmos w=0.8u l=8u ; 1.6 input units, 2 uA
XVC vbn_sink IREF vbn_mid VSS sg13_lv_nmos w=12.8u l=0.5u ; cascode, 1.6 input cascodes
XVE vbn_gate CALEN vbn_sink VSS sg13_lv_nmos w=1u l=0.13u ; turns the branch off after calibration
XVD vbn_gate vbn_gate VDD VDD sg13_lv_pmos w=2u l=4u ; mirror diode
XVM VBN vbn_gate VDD VDD sg13_lv_pmos w=2u l=4u ; mirror output, 1:1
XVN VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u ; the device that the preamp tail mirrors, 2 uA
XVP VBN calen_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; pulls VBN to VSS after calibration
XCN calen_bar CALEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; inverter
XCP calen_bar CALEN VDD VDD sg13_lv_pmos w=1u l=0.13u ; inverter

.ends bias
