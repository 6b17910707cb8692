* ---------------------------------------------------------------------------
* finosc_bufo.spice      output buffer for the OUT pin
* ---------------------------------------------------------------------------
.subckt finosc_bufo VDD VSS Z V W VCMQ IBN

* ---------------------------------------------------------------------------
* Bias and tails
* ---------------------------------------------------------------------------

xbias      IBN     IBN  VSS   VSS sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4   $ 2 uA diode, 0.5 uA a unit
xtailz     sourcez IBN  VSS   VSS sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5   $ 2.5 uA, gm/ID 17
xtailv     sourcev IBN  VSS   VSS sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5   $ 2.5 uA
xtailq     sourceq IBN  VSS   VSS sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5   $ 2.5 uA
xtailw     sourcew IBN  VSS   VSS sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5   $ 2.5 uA

* ---------------------------------------------------------------------------
* Degenerated input pairs
* ---------------------------------------------------------------------------
* The loop crosses near 6 MHz, so OUT lags Z by about 7 degrees at 1 MHz and
* the pairs carry the Miller current at 12 mV of error. Rs keeps them linear
* there. This buffer sits outside the oscillator loop, so its lag costs nothing.

xinz       first   Z    sourcez VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ gm/ID 22 at 2.5 uA, low Vgs at -40 C
xinv       mirror  V    sourcev VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches xinz
xinq       first   VCMQ sourceq VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches xinz
xinw       mirror  W    sourcew VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches xinz

xrszv      sourcez sourcev VSS    sky130_fd_pr__res_high_po    w=0.69 l=211    $ 100 kohm, Gm 8 uS a pair
xrsqw      sourceq sourcew VSS    sky130_fd_pr__res_high_po    w=0.69 l=211    $ 100 kohm

* ---------------------------------------------------------------------------
* Mirror load and output stage
* ---------------------------------------------------------------------------
* The output pfet carries 30 uA for the sink and 10 uA for the 100 kohm pin
* load, at the mirror's current density.

xloadd     mirror  mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ 5 uA, gm/ID 12
xloado     first   mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ matches xloadd
xdrive     W       first  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 40 uA, gm 480 uS
xsink      W       IBN    VSS VSS sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=60 mult=60  $ 30 uA, swings 7 uA with the pin

* Miller compensation against 10 pF, loop crossover near 6 MHz
xrzero     first   comp   VSS     sky130_fd_pr__res_high_po    w=0.69 l=30.7   $ 15 kohm
xccomp     comp    W              sky130_fd_pr__cap_mim_m3_1   w=14 l=14       $ 0.4 pF

* Estimated wire loads
cwire_first  first  VSS 10f
cwire_w      W      VSS 20f

.ends finosc_bufo
