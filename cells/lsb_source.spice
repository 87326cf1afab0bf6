* Sub-cell source
.subckt lsb_source D G C S k=8

* stack k copies of the cell's source device, so the current is about a cell's over k
.if (k == 1)
XM1 mid G S S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
.elseif (k == 2)
XM1 stack1 G S S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM2 mid G stack1 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
.elseif (k == 3)
XM1 stack1 G S S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM2 stack2 G stack1 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM3 mid G stack2 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
.elseif (k == 4)
XM1 stack1 G S S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM2 stack2 G stack1 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM3 stack3 G stack2 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM4 mid G stack3 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
.elseif (k == 5)
XM1 stack1 G S S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM2 stack2 G stack1 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM3 stack3 G stack2 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM4 stack4 G stack3 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM5 mid G stack4 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
.elseif (k == 6)
XM1 stack1 G S S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM2 stack2 G stack1 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM3 stack3 G stack2 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM4 stack4 G stack3 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM5 stack5 G stack4 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM6 mid G stack5 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
.elseif (k == 7)
XM1 stack1 G S S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM2 stack2 G stack1 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM3 stack3 G stack2 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM4 stack4 G stack3 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM5 stack5 G stack4 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM6 stack6 G stack5 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM7 mid G stack6 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
.elseif (k == 8)
XM1 stack1 G S S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM2 stack2 G stack1 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM3 stack3 G stack2 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM4 stack4 G stack3 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM5 stack5 G stack4 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM6 stack6 G stack5 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM7 stack7 G stack6 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
XM8 mid G stack7 S sg13_lv_nmos w=0.15u l=5u ; the cell's source device
.endif

* cascode as in the cell
XC D C mid S sg13_lv_nmos w=0.3u l=1u ; the cell's cascode

.ends lsb_source
