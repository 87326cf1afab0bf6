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
* Each copy is its own instance with its own middle node, as in the array's cells, since
* copies made with m share one mismatch draw.
XREF1 reference_mid1 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF2 reference_mid2 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF3 reference_mid3 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF4 reference_mid4 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF5 reference_mid5 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF6 reference_mid6 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF7 reference_mid7 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF8 reference_mid8 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF9 reference_mid9 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF10 reference_mid10 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF11 reference_mid11 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF12 reference_mid12 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF13 reference_mid13 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF14 reference_mid14 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF15 reference_mid15 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF16 reference_mid16 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF17 reference_mid17 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF18 reference_mid18 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF19 reference_mid19 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF20 reference_mid20 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF21 reference_mid21 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF22 reference_mid22 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF23 reference_mid23 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF24 reference_mid24 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF25 reference_mid25 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF26 reference_mid26 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREF27 reference_mid27 reference VSS VSS sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XREFC1 reference VC reference_mid1 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC2 reference VC reference_mid2 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC3 reference VC reference_mid3 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC4 reference VC reference_mid4 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC5 reference VC reference_mid5 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC6 reference VC reference_mid6 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC7 reference VC reference_mid7 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC8 reference VC reference_mid8 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC9 reference VC reference_mid9 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC10 reference VC reference_mid10 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC11 reference VC reference_mid11 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC12 reference VC reference_mid12 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC13 reference VC reference_mid13 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC14 reference VC reference_mid14 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC15 reference VC reference_mid15 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC16 reference VC reference_mid16 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC17 reference VC reference_mid17 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC18 reference VC reference_mid18 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC19 reference VC reference_mid19 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC20 reference VC reference_mid20 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC21 reference VC reference_mid21 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC22 reference VC reference_mid22 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC23 reference VC reference_mid23 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC24 reference VC reference_mid24 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC25 reference VC reference_mid25 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC26 reference VC reference_mid26 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode
XREFC27 reference VC reference_mid27 VSS sg13_lv_nmos w=0.3u l=1u ; the cell's cascode

* set the cascode gate
XCB1 VC VC cascode_source VSS sg13_lv_nmos w=0.3u l=1u ; two cascodes at 13 times the cell density: their extra gate voltage grows with temperature like the source device's saturation voltage
XCB2 VC VC cascode_source VSS sg13_lv_nmos w=0.3u l=1u ; the second of the pair
XLA cascode_source ladder VSS rppd w=0.5u l=33.5u ; about 17 kOhm: at the 40 uA range it splits the headroom left by the narrowest switch, source 9, between the cascodes at ss_cold and the source devices at ff_hot
XLB ladder VSS VSS rppd w=0.5u l=140u ; about 72 kOhm more at the 10 uA range
XLS ladder RANGE VSS VSS sg13_lv_nmos w=4u l=0.13u ; shorts the lower part at the 40 uA range

* filter the source gate
XRF1 reference filter1 VSS rhigh w=0.5u l=150u ; 10 segments make 4.9 MOhm at tt: the cells' gate leakage drops 8 mV across them at ff_wcs, 3.7 % of full scale, and the output noise stays at 3.3 pA/rtHz or less
XRF2 filter1 filter2 VSS rhigh w=0.5u l=150u ; filter segment
XRF3 filter2 filter3 VSS rhigh w=0.5u l=150u ; filter segment
XRF4 filter3 filter4 VSS rhigh w=0.5u l=150u ; filter segment
XRF5 filter4 filter5 VSS rhigh w=0.5u l=150u ; filter segment
XRF6 filter5 filter6 VSS rhigh w=0.5u l=150u ; filter segment
XRF7 filter6 filter7 VSS rhigh w=0.5u l=150u ; filter segment
XRF8 filter7 filter8 VSS rhigh w=0.5u l=150u ; filter segment
XRF9 filter8 filter9 VSS rhigh w=0.5u l=150u ; filter segment
XRF10 filter9 VG VSS rhigh w=0.5u l=150u ; filter segment

* Use MIM capacitors: a thin-oxide MOS capacitor of this size leaks about 1 nA through
* the filter resistor, a shift of several mV on VG.
XCF1 VG plate cap_cmim w=51.9u l=90.8u ; 7.1 pF each, 21.2 pF in all: the whole block under its own capacitors, each below the kit's largest MIM area
XCF2 VG plate cap_cmim w=51.9u l=90.8u ; filter capacitor
XCF3 VG plate cap_cmim w=51.9u l=90.8u ; filter capacitor

* bypass the filter while FAST
* The bottom plate is released rather than VG switched: a series switch on
* VG would add its own noise and gate leakage, while at the plate both go to VSS.
XBYP reference FAST VG VSS sg13_lv_nmos w=4u l=0.13u ; wide: at ss_cold, 40 uA its on resistance is small against the reference stack's own few kOhm, so VG recovers fast from a kick
XPLT plate fast_bar VSS VSS sg13_lv_nmos w=10u l=0.13u ; full gate drive at 0 V: under 100 Ohm, so under 1.3 nV/rtHz on VG
XPLR plate VSS VSS rhigh w=0.5u l=60u ; about 200 kOhm: keeps the released plate at VSS on average; at 21 pF a shorter one leaves a slow tail over 0.1 mV on VG after a kick at ff_hot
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
