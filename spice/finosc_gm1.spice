* ---------------------------------------------------------------------------
* finosc_gm1.spice       degenerated gm1 transconductor
* ---------------------------------------------------------------------------
.subckt finosc_gm1 VDD VSS INP INN Z IBN

* ---------------------------------------------------------------------------
* Tails and cascode bias
* ---------------------------------------------------------------------------

xref   IBN   IBN VSS    VSS  sky130_fd_pr__nfet_01v8     w=4.5 l=2 nf=1 ad=1.305 as=1.305 pd=9.58  ps=9.58  m=1   $ 2 uA diode, gm/ID 18
xtailp sp    IBN VSS    VSS  sky130_fd_pr__nfet_01v8     w=4.5 l=2 nf=1 ad=1.305 as=1.305 pd=9.58  ps=9.58  m=14 mult=14  $ 28 uA, 14 units of the diode
xtailn sn    IBN VSS    VSS  sky130_fd_pr__nfet_01v8     w=4.5 l=2 nf=1 ad=1.305 as=1.305 pd=9.58  ps=9.58  m=14 mult=14  $ 28 uA, 14 units of the diode
xbiasn cas   IBN VSS    VSS  sky130_fd_pr__nfet_01v8     w=4.5 l=2 nf=1 ad=1.305 as=1.305 pd=9.58  ps=9.58  m=1   $ 2 uA for the cascode bias

* The cascode bias sits one mirror Vsg plus about 0.2 V below VDD. The drop
* is the beta-multiplier current through a res_high_po like its own, so it
* is PTAT rather than a ratio of resistors, and rises with temperature while
* the pfet_01v8_lvt Vsg falls.
xbiasp cast  cast  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3 mult=3    $ three mirror units at 2 uA, same density as the mirror
xbiasr cast  cas   VSS       sky130_fd_pr__res_high_po    w=0.69 l=211    $ 100 kohm, 0.2 V at 2 uA

* ---------------------------------------------------------------------------
* Input pair and degeneration
* ---------------------------------------------------------------------------

xinp   gate  INP sp     VSS  sky130_fd_pr__nfet_01v8_lvt w=10  l=2 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 m=12 mult=12  $ gm/ID 20 at 28 uA
xinn   Z     INN sn     VSS  sky130_fd_pr__nfet_01v8_lvt w=10  l=2 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 m=12 mult=12  $ matches xinp

* Rs = 25.3 kohm in two halves, 85 % res_high_po by value like R1
xrsph  sp    rsp    VSS      sky130_fd_pr__res_high_po    w=0.69 l=21.75  $ 10.8 kohm
xrspg  rsp   rsmid           sky130_fd_pr__res_generic_po w=0.33 l=10.6   $ 1.9 kohm
xrsng  rsmid rsn             sky130_fd_pr__res_generic_po w=0.33 l=10.6   $ 1.9 kohm
xrsnh  rsn   sn     VSS      sky130_fd_pr__res_high_po    w=0.69 l=21.75  $ 10.8 kohm

* ---------------------------------------------------------------------------
* Wide-swing cascoded mirror load
* ---------------------------------------------------------------------------
* The mirror and cascode share the 0.42 V that VDD leaves above a 1.2 V crest
* of Z at 1.62 V, about 0.21 V each. Both run near gm/ID 15, so that each
* keeps about 0.1 V beyond its saturation voltage there, hot and fast.

xmird  mird  gate  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=42 mult=42  $ gm/ID 15 at 28 uA, pole near 33 MHz
xmiro  miro  gate  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=42 mult=42  $ matches xmird
* The cascodes sit in their own wells tied to their sources, so their Vsg
* carries no body effect and leaves the mirror its drain voltage.
xcasd  gate  cas   mird mird sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=56 mult=56  $ gm/ID 16, no wider because of Z capacitance
xcaso  Z     cas   miro miro sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=56 mult=56  $ matches xcasd

.ends finosc_gm1
