* ----------------------------------------------------------------------
* energy_stand_in.spice   Known capacitors behind the ports of el_ecrl_buf_1
* ----------------------------------------------------------------------

* The bench's loads on Y and Y_N are the capacitors. Y is charged from
* VPWR while A is high and emptied into VGND while A_N is high. Y_N
* follows PC through 10 kOhm.

.subckt el_ecrl_buf_1 A A_N PC Y Y_N VGND VNB VPB VPWR
scharge VPWR Y A VGND closer
sempty  Y VGND A_N VGND closer
rpc     PC Y_N 10k
.model closer sw vt=0.9 vh=0.1 ron=1k roff=1e15
.ends el_ecrl_buf_1
