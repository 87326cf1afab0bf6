* Unit cell
.subckt unit_cell D G C S

* source device under a cascode
XM1 mid G S S sg13_lv_nmos w=0.15u l=5u ; long and narrow: the smallest gate area for about 8 % spread at the cold corner, 10 uA range
XM2 D C mid S sg13_lv_nmos w=0.3u l=1u ; small: little gate charge to kick VC, and still about 1 GOhm with the source device

.ends unit_cell
