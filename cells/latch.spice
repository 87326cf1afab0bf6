* StrongARM latch
.subckt latch VDD VSS INP INN CLK EN CMP

* Clock gate, evaluates while CLK is low and EN is high
XPE enb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; static logic, minimum size
XNE enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; static logic, minimum size
XPK1 k1 CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; NOR of CLK and enb, stacked
XPK2 clki enb k1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; NOR of CLK and enb, stacked
XNK1 clki CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size
XNK2 clki enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size

* Delay the tail clock so that the reset devices are off before the pair draws current
XPD1 clkd clki VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum size
XND1 clkd clki VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size
XPD2 clkt clkd VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum size
XND2 clkt clkd VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size

* Regenerative core
XN0 tail clkt VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 ; a few uA, keeps the pair near weak inversion for integration gain
XN1 x1 INP tail VSS sg13_lv_nmos w=24u l=1.5u ng=1 ; 36 um2, offset is divided by the preamp gain
XN2 x2 INN tail VSS sg13_lv_nmos w=24u l=1.5u ng=1 ; same as XN1
XN3 outa outb x1 VSS sg13_lv_nmos w=8u l=1u ng=1 ; 8 um2, reaches the input at about half its offset
XN4 outb outa x2 VSS sg13_lv_nmos w=8u l=1u ng=1 ; same as XN3
XP3 outa outb VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; 4 um2, little weight in the offset
XP4 outb outa VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ; same as XP3

* Reset to VDD while clki is low
XP5 outa clki VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ; release races the pair, so not minimum size
XP6 outb clki VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ; same as XP5
XP7 x1 clki VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ; same as XP5
XP8 x2 clki VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ; same as XP5

* Buffer the outputs, equal loads on outa and outb in either state
XPA sa outa VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum size
XNA sa outa VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size
XPB sb outb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; same as XPA
XNB sb outb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; same as XNA

* Set and reset latch, cleared while EN is low
XPS1 s1 sa VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; cmpb is NOR of sa and CMP, stacked
XPS2 cmpb CMP s1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; stacked
XNS1 cmpb sa VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size
XNS2 cmpb CMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size
XPR1 r1 sb VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ; CMP is NOR of sb, enb and cmpb, three stacked
XPR2 r2 enb r1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ; three stacked
XPR3 CMP cmpb r2 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ; three stacked
XNR1 CMP sb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size
XNR2 CMP enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size
XNR3 CMP cmpb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size
.ends
