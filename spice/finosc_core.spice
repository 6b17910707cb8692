* ---------------------------------------------------------------------------
* finosc_core.spice      finosc oscillator core, top level
* ---------------------------------------------------------------------------
.subckt finosc_core VDD VSS VREF EN HOLD RANGE
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 OUT OUTQ

* ---------------------------------------------------------------------------
* Bias, references and hold
* ---------------------------------------------------------------------------

xbias VDD VSS VREF EN HOLD vcmq vkick vtop vbot holdi holdb
+     ibgm1 ibbuf1 ibbuf2 ibbufo ibvcm ibagc ibdac finosc_bias

xvcm  VDD VSS vcmq vcm ibvcm finosc_vcmbuf

* ---------------------------------------------------------------------------
* Integrators
* ---------------------------------------------------------------------------

xdiba1 VDD VSS z1 OUTQ w1 vcmq ibgm1 ibbuf1 finosc_diba1

xdiba2 VDD VSS w1 vcm z2 OUTQ vcmq ibbuf2
+      t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 finosc_diba2

xdac   VDD VSS ibdac RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+      t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 finosc_dac

* C1 and C2 are 4.40 pF. They centre the trim range between code 0 at
* fast_hot and code 127 at slow_cold with the drawn gm1, gm2 and buffers,
* which lower the tone by about 2 % against their schematics.
xc1 z1 VSS sky130_fd_pr__cap_mim_m3_1 w=46.9 l=46.9      $ 4.40 pF, 20 times the Z-node parasitics
xc2 z2 VSS sky130_fd_pr__cap_mim_m3_1 w=46.9 l=46.9      $ 4.40 pF, matches C1

* R1 with the triode's drain and gate-network taps
xr1 z1 x r1tap vcm VSS finosc_r1

* ---------------------------------------------------------------------------
* Amplitude loop and output
* ---------------------------------------------------------------------------

xagc  VDD VSS OUT OUTQ vcm x r1tap VREF vtop vcmq vbot holdi holdb ibagc RANGE finosc_agc

xbufo VDD VSS z1 OUT OUT vcmq ibbufo finosc_bufo

* ---------------------------------------------------------------------------
* Hold switches
* ---------------------------------------------------------------------------
* Z1 is tied to vcm as well as Z2 to the kick level, because an unheld Z1
* integrates gm1 times the held W2 and clips within a few microseconds.

xhold2n z2 holdi vkick VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 kohm against 5 uA
xhold2p z2 holdb vkick VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pairs the nfet near 1 V
xhold1n z1 holdi vcm   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 kohm against 10 uA
xhold1p z1 holdb vcm   VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pairs the nfet near 1 V

* Estimated wire loads
cwire_z1 z1 VSS 30f
cwire_z2 z2 VSS 30f
cwire_w1 w1 VSS 20f
cwire_w2 OUTQ VSS 20f
cwire_vcm vcm VSS 40f

.ends finosc_core
