* Output isolation switches
.subckt out_switch OP ON IOUTP IOUTN CALEN VDD
XMP OP CALEN IOUTP VDD sg13_lv_pmos w=100u l=0.3u ng=20 ; 20 mV at 40 uA and ss_cold, 32 nA open at ff_hot, where 0.13u, with its higher threshold, dropped 100 mV and leaked 101 nA
XMN ON CALEN IOUTN VDD sg13_lv_pmos w=100u l=0.3u ng=20 ; same as XMP
.ends out_switch
