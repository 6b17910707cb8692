* ---------------------------------------------------------------------------
* finosc_buf.spice       core differential-difference buffer
* ---------------------------------------------------------------------------
.subckt finosc_buf VDD VSS Z V W VCMQ IBN

* ---------------------------------------------------------------------------
* Bias and tails
* ---------------------------------------------------------------------------

xbias      IBN     IBN  VSS   VSS sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4   $ 2 uA diode, 0.5 uA a unit
xtailz     sourcez IBN  VSS   VSS sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3   $ 1.5 uA, gm/ID 17 needs about 0.1 V
xtailv     sourcev IBN  VSS   VSS sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3   $ 1.5 uA
xtailq     sourceq IBN  VSS   VSS sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3   $ 1.5 uA
xtailw     sourcew IBN  VSS   VSS sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3   $ 1.5 uA

* ---------------------------------------------------------------------------
* Degenerated input pairs
* ---------------------------------------------------------------------------
* Each pair sees 100 mV of difference at the crest. Rs between the two tails
* keeps its Gm flat there, so the error current that the Miller capacitor
* needs at the zero crossing is not met by a compressed pair.
*
* Each pair sits in its own p-well over deep n-well, tied to the middle of its
* Rs. The two pairs swing 150 mV and 50 mV in common mode, and with the body
* on VSS the body effect alone leaves 0.13 % HD2 at W.

xinz       first   Z    sourcez commonzv sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ gm/ID 18 at 1.5 uA, gm 27 uS
xinv       mirror  V    sourcev commonzv sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches xinz
xinq       first   VCMQ sourceq commonqw sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches xinz
xinw       mirror  W    sourcew commonqw sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches xinz

* Rs = 100 kohm a pair, Gm about 6 uS
xrsz       sourcez commonzv VSS   sky130_fd_pr__res_high_po    w=0.69 l=105.3  $ 50 kohm
xrsv       commonzv sourcev VSS   sky130_fd_pr__res_high_po    w=0.69 l=105.3  $ 50 kohm
xrsq       sourceq commonqw VSS   sky130_fd_pr__res_high_po    w=0.69 l=105.3  $ 50 kohm
xrsw       commonqw sourcew VSS   sky130_fd_pr__res_high_po    w=0.69 l=105.3  $ 50 kohm

* ---------------------------------------------------------------------------
* Mirror load and output stage
* ---------------------------------------------------------------------------
* The output pfet runs at the mirror's current density, so the first-stage
* output rests at the diode voltage. A few mV of mismatch there becomes an
* even-order error once the pairs are driven apart.

xloadd     mirror  mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.75 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ 3 uA, gm/ID 12
xloado     first   mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.75 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches xloadd
xdrive     W       first  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=17 l=0.75 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58  $ 9 uA, gm 110 uS, l=0.75 for gain
xsink      W       IBN    VSS VSS sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=18 mult=18  $ 9 uA

* Miller compensation, loop crossover near 20 MHz. Rz puts the zero near the
* output pole, which the divider capacitance sets.
xrzero     first   comp   VSS     sky130_fd_pr__res_high_po    w=0.69 l=126.3  $ 60 kohm, zero in the left half plane
xccomp     comp    W              sky130_fd_pr__cap_mim_m3_1   w=6.9 l=6.9     $ 0.1 pF, 2.4 degrees of lag at 1 MHz

.ends finosc_buf
