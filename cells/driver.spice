* Switch driver
.subckt driver DP DN GP GN VDD VSS
* two minimum inverters a side restore the logic level and give the switch gate a sharp edge
XP1 DPB DP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN1 DPB DP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP2 GP DPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN2 GP DPB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP3 DNB DN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN3 DNB DN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP4 GN DNB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN4 GN DNB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends driver
