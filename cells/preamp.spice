* Comparator preamplifier
.subckt preamp VDD VSS INP INN OUTP OUTN VBN EN

* First stage
XT1 t1 VBN e1 VSS sg13_lv_nmos w=4u l=1u ng=1 ; twice the 2u/1u bias diode, 4 uA, so that the loads are half as long
XE1 e1 EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; enable, a few mV in the tail source
XM1 o1n INP t1 VSS sg13_lv_nmos w=16u l=8u ng=1 ; 128 um2 for 0.5 mV pair offset
XM2 o1p INN t1 VSS sg13_lv_nmos w=16u l=8u ng=1 ; same as XM1
XR1 VDD o1n VSS rppd w=0.5u l=95u b=0 ; about 50 kOhm; with the inputs at VDD - 5 mV, ff_hot, the pair sits at the edge of saturation (vds 0.15 V, vdss 0.17 V) and the gain is no lower than at VDD - 0.4 V
XR2 VDD o1p VSS rppd w=0.5u l=95u b=0 ; same as XR1

* Second stage
XT2 t2 VBN e2 VSS sg13_lv_nmos w=4u l=1u ng=1 ; same as XT1
XE2 e2 EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; same as XE1
XM3 OUTN o1p t2 VSS sg13_lv_nmos w=16u l=4u ng=1 ; 64 um2, offset is divided by the first gain
XM4 OUTP o1n t2 VSS sg13_lv_nmos w=16u l=4u ng=1 ; same as XM3
XR3 VDD OUTN VSS rppd w=0.5u l=125u b=0 ; about 65 kOhm, input level is fixed by the first stage
XR4 VDD OUTP VSS rppd w=0.5u l=125u b=0 ; same as XR3
.ends
