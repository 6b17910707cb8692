* ---------------------------------------------------------------------------
* finosc_diba1.spice     VD-DIBA with gm1 and its core buffer
* ---------------------------------------------------------------------------
.subckt finosc_diba1 VDD VSS Z W2 W VCMQ IBGM IBBUF

xgm  VDD VSS Z W2 Z IBGM      finosc_gm1
xbuf VDD VSS Z W W VCMQ IBBUF finosc_buf

.ends finosc_diba1
