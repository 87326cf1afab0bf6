* Switch driver
.subckt driver DP DN GP GN GD VDD VSS
* two minimum inverters a side restore the logic level and give the switch gate a sharp edge
XP1 DPB DP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN1 DPB DP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP2 GP DPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN2 GP DPB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP3 DNB DN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN3 DNB DN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP4 GN DNB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN4 GN DNB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* dump gate, high while the source is on neither output
XP5 GDS DP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; NOR of DP and DN, stacked
XP6 GD DN GDS VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; stacked
XN5 GD DP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size
XN6 GD DN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size
.ends driver
