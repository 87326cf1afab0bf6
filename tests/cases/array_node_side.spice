* array level cut down for the threshold bench: two switches on the buses, one cell behind each
.subckt array OP ON VG VC VSS GP0 GN0
X0 com0 GP0 OP VSS sg13_lv_nmos w=0.3u l=0.13u
X1 ON GN0 com0 VSS sg13_lv_nmos w=0.3u l=0.13u
X2 com0 VC mid0 VSS sg13_lv_nmos w=0.3u l=1u
X3 mid0 VG VSS VSS sg13_lv_nmos w=0.15u l=5u
C0 OP ON 1.5e-16
C1 OP VG 2.0e-17
C2 ON mid0 3.0e-18
C3 com0 VC 4.0e-17
C4 GP0 OP 5.0e-17
.ends array
