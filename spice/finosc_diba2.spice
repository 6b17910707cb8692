* ---------------------------------------------------------------------------
* finosc_diba2.spice     VD-DIBA with segmented gm2 and its buffer
* ---------------------------------------------------------------------------
.subckt finosc_diba2 VDD VSS W1 VCM Z W VCMQ IBBUF
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15

xgm  VDD VSS W1 VCM Z
+    T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 finosc_gm2
xbuf VDD VSS Z W W VCMQ IBBUF finosc_buf

.ends finosc_diba2
