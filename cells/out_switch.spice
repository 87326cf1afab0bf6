* Output isolation switches
.subckt out_switch OP ON IOUTP IOUTN CALEN VDD
* W/L near 460 keeps the drop under 30 mV at 40 uA with 0.6 V of gate drive at ss_cold
XMP OP CALEN IOUTP VDD sg13_lv_pmos w=60u l=0.13u ng=12
XMN ON CALEN IOUTN VDD sg13_lv_pmos w=60u l=0.13u ng=12
.ends out_switch
