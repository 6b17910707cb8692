* ---------------------------------------------------------------------------
* finosc_vcmbuf.spice    class-AB buffer from VCMQ to VCM
* ---------------------------------------------------------------------------
.subckt finosc_vcmbuf VDD VSS VCMQ VCM IBN

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

xbias      IBN     IBN     VSS VSS sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4   $ 2 uA diode, 0.5 uA a unit
xtail      tail    IBN     VSS VSS sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8   $ 4 uA
xrefsink   pref    IBN     VSS VSS sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2   $ 1 uA into the pfet reference
xrefdiode  pref    pref    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Input stage
* ---------------------------------------------------------------------------

xinq       drive   VCMQ    tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ gm/ID 22 at 2 uA, gm 44 uS
xinm       mirror  VCM     tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches xinq
xloadd     mirror  mirror  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2 uA, gm/ID 13
xloado     drive   mirror  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches xloadd

* ---------------------------------------------------------------------------
* Class-AB output
* ---------------------------------------------------------------------------
* The nfet gate follows the drive node through xcouple, so both output
* devices push and pull and the even-order terms of the 15 uA load current
* cancel. Its DC comes from a 40 nA diode, a 1:400 copy of the output nfet,
* whose 2 Mohm sets a 4 us time constant with xcouple. The corner near
* 40 kHz sits well below the 250 kHz tone.

xsource    VCM     drive   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58     $ 15 uA quiescent, gm/ID 12
xsinkout   VCM     gate    VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ 15 uA quiescent, gm/ID 18
xcouple    gate    drive           sky130_fd_pr__cap_mim_m3_1   w=31.5 l=31.5   $ 2 pF, 10 times the gate
xgatebias  gate    pref    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=20 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ 40 nA
xgatediode gate    gate    VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the quiescent current

* Miller compensation, loop crossover near 15 MHz
xrzero     drive   comp    VSS     sky130_fd_pr__res_high_po    w=0.69 l=30.7   $ 15 kohm
xccomp     comp    VCM             sky130_fd_pr__cap_mim_m3_1   w=12.1 l=12.1   $ 0.3 pF

* Estimated wire loads
cwire_drive  drive  VSS 10f
cwire_gate   gate   VSS 5f
cwire_vcm    VCM    VSS 20f

.ends finosc_vcmbuf
