* ---------------------------------------------------------------------------
* finosc_agc.spice       amplitude loop with triode across R1b
* ---------------------------------------------------------------------------
.subckt finosc_agc VDD VSS OUT VCM X VTOP VBOT VCMQ HOLDI HOLDB IBN

* ---------------------------------------------------------------------------
* Bias mirrors
* ---------------------------------------------------------------------------

xibn      IBN      IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=8   $ 2 uA diode, gm/ID 20 at 250 nA a unit
xpfeed    pmirror  IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1   $ one unit, 250 nA
xpmirror  pmirror  pmirror  VDD      VDD      sky130_fd_pr__pfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=4   $ 62.5 nA a unit
xbfeed    bleed    pmirror  VDD      VDD      sky130_fd_pr__pfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1   $ 64 nA
xbleed    bleed    bleed    VSS      VSS      sky130_fd_pr__nfet_01v8     w=1.5  l=2    nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1   $ small diode, settles within 2 us of enable
xtfeed    ptail    bleed    VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=8    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1   $ quarter of the W/L, 16 nA
xtdiode   ptail    ptail    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=1    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1   $ minimum area, settles within 1 us

* ---------------------------------------------------------------------------
* Peak detector
* ---------------------------------------------------------------------------
* The follower gate sees OUT through a coupling capacitor and rests at
* VCMQ, so the detector reads the peak about OUT's own DC level.

xcouple   OUT      tap      sky130_fd_pr__cap_mim_m3_1  w=38 l=38                                                        $ 2.9 pF, corner 25 kHz with the bias resistor
xtapbias  tap      VCMQ     VSS      sky130_fd_pr__res_high_po   w=0.35 l=2200                                            $ 2.2 Mohm, 0.5 % gain loss at 250 kHz

xpeak     VDD      tap      held     VSS      sky130_fd_pr__nfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=2   $ deep weak inversion at 16 nA, W twice the replica
xheldsink held     bleed    VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=8    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1   $ 15.6 nA bleed, droop constant 3.3 us
xholdcap  held     VSS      sky130_fd_pr__cap_mim_m3_1  w=31 l=31                                                        $ 1.9 pF, ripple 30 mV p-p at 250 kHz

* Replica at the target level. The target tap sits 27 mV below VTOP,
* which with the 2:1 follower ratio keeps the regulated peak flat within
* 1 % from -40 C to 85 C.
xtargettop target  VTOP     VSS      sky130_fd_pr__res_high_po   w=0.35 l=1070                                            $ 1.1 Mohm
xtargetbot VCMQ    target   VSS      sky130_fd_pr__res_high_po   w=0.35 l=2930                                            $ 2.9 Mohm, 25 nA from VTOP to VCMQ
xtargetcap target  VSS      sky130_fd_pr__cap_mim_m3_1  w=10 l=10                                                        $ 0.2 pF
xreplica  VDD      target   replica  VSS      sky130_fd_pr__nfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=1   $ same bleed as the peak follower
xrepsink  replica  bleed    VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=8    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1   $ matches xheldsink
xrepcap   replica  VSS      sky130_fd_pr__cap_mim_m3_1  w=10 l=10                                                        $ 0.2 pF

* Precharge source. It sits 18 mV below the replica, so on the high range
* the loss starts to fall at release rather than after the hold capacitor
* droops to the 25 % tone.
xpre      VDD      target   precharge VSS     sky130_fd_pr__nfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=8   $ twice the replica density, 18 mV low
xpresink  precharge IBN     VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1   $ 250 nA from the input diode, which wakes first

* ---------------------------------------------------------------------------
* Integral path
* ---------------------------------------------------------------------------

xitail    isum     ptail    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=4    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8   $ 36 nA, integral gain 9e4 /s on 4.5 pF
xiheld    iheld    held     isum     isum     sky130_fd_pr__pfet_01v8_lvt w=2    l=8    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=2   $ gm/ID 21 at balance, 47 nS
xirep     irep     replica  isum     isum     sky130_fd_pr__pfet_01v8_lvt w=2    l=8    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=2   $ matches xiheld
xihdiode  iheld    iheld    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1   $ small gate area for a fast wake-up
xirdiode  irep     irep     VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1   $ matches xihdiode

* Sink from the gate, self-cascoded for a DC gain near 1000
xisink    isinklow irep     VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1   $ copies xirdiode
xisinkcas gate     irep     isinklow VSS      sky130_fd_pr__nfet_01v8     w=1.68 l=0.5  nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 m=1   $ 32 times the W/L, stays saturated

* Source into the gate through a pfet mirror
xicopy    icopylow iheld    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1   $ copies xihdiode
xicopycas ipmos    iheld    icopylow VSS      sky130_fd_pr__nfet_01v8     w=1.68 l=0.5  nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 m=1   $ holds the copy at the diode's Vds
xipdiode  ipmos    ipmos    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=4    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1   $ 2.3 nA diode
xisource  isrchigh ipmos    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=4    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1   $ copies xipdiode
xisrccas  gate     ipmos    isrchigh VDD      sky130_fd_pr__pfet_01v8     w=1.68 l=0.5  nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 m=1   $ 32 times the W/L

* ---------------------------------------------------------------------------
* Proportional path
* ---------------------------------------------------------------------------
* The held-side load node reaches the gate through a capacitor, so this
* path adds no charge to the gate and leaves the integral path alone to
* set the DC operating point.

xptail    psum     pmirror  VDD      VDD      sky130_fd_pr__pfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=3   $ 188 nA
xpheld    pheld    held     psum     psum     sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=2   $ gm/ID 17 at 96 nA, 1.6 uS
xprep     prep     replica  psum     psum     sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=2   $ matches xpheld
xpheldres pheld    VSS      VSS      sky130_fd_pr__res_high_po   w=0.35 l=2800                                            $ 2.8 Mohm, gain 4.5
xprepres  prep     VSS      VSS      sky130_fd_pr__res_high_po   w=0.35 l=2800                                            $ matches xpheldres
xpheldcap pheld    VSS      sky130_fd_pr__cap_mim_m3_1  w=12 l=12                                                        $ 0.3 pF, pole near 3 us with xprop
xprepcap  prep     VSS      sky130_fd_pr__cap_mim_m3_1  w=12 l=12                                                        $ matches xpheldcap
xprop     pheld    gate     sky130_fd_pr__cap_mim_m3_1  w=22 l=22                                                        $ 1 pF, proportional gain 1.0 into 4.5 pF

* ---------------------------------------------------------------------------
* Triode and gate network
* ---------------------------------------------------------------------------
* The gate has no resistive path to a fixed node. A resistor there would
* leak part of the drain-source swing and leave 1.7 % HD2 on the low
* range, so the integral path drives the gate as a current and the
* capacitors alone set its swing. The drain capacitor carries half of the
* gate capacitance, the split that gave the lowest HD2.

xgatedrn  X        gate     sky130_fd_pr__cap_mim_m3_1  w=37 l=30                                                        $ 2.25 pF
xgatesrc  VCM      gate     sky130_fd_pr__cap_mim_m3_1  w=20 l=30                                                        $ 1.2 pF
xtriode   X        gate     VCM      VCM      sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58 m=4   $ 20 uS added at Z1 with the gate at VSS

* ---------------------------------------------------------------------------
* Preset servo
* ---------------------------------------------------------------------------
* One finger of the triode carries 1 uA beside an R1-type resistor with the
* same current, and the servo sets its gate so both drop the same
* voltage. The preset then tracks the triode threshold and mobility and
* the resistor corner.

xsdsink   sdrain   IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=4   $ 1 uA
xsrsink   sref     IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=4   $ matches xsdsink
xsfinger  sdrain   preset   VCM      VCM      sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58 m=1   $ one triode finger, 43 mV drop
xsrefhi   VCM      srefmid  VSS      sky130_fd_pr__res_high_po   w=0.69 l=72                                              $ 35 kohm, 85 % of 41 kohm like R1
xsrefgen  srefmid  sref     sky130_fd_pr__res_generic_po     w=0.33 l=35.3                                                $ 6 kohm

xstail    stail    IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1   $ 250 nA
xsdin     sout     sdrain   stail    VSS      sky130_fd_pr__nfet_01v8_lvt w=2    l=1    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=1   $ gate near 0.97 V leaves the tail 0.45 V
xsrin     smirror  sref     stail    VSS      sky130_fd_pr__nfet_01v8_lvt w=2    l=1    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=1   $ matches xsdin
xsmdiode  smirror  smirror  VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1   $ 125 nA
xsmirror  sout     smirror  VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1   $ matches xsmdiode
xsource   preset   sout     VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=2    l=1    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=2   $ sources tens of uA while the gate is preset
xssink    preset   IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=4   $ 1 uA
xsmiller  preset   sout     sky130_fd_pr__cap_mim_m3_1  w=10 l=10                                                        $ 0.2 pF Miller
xsload    preset   VSS      sky130_fd_pr__cap_mim_m3_1  w=20 l=20                                                        $ 0.8 pF

* The extra sink acts only while held, when the servo drives the 4 pF gate
* network. The weak pfet parks the preset at VCMQ while the bias is off, so
* the servo always starts by pulling down, its fast direction.
xsholdsw  preset   HOLDI    sholdlow VSS      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1   $ switch
xsholdsnk sholdlow IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=16  $ 4 uA
xspark    preset   VSS      VCMQ     VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=8    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1   $ under 0.3 uA, the servo supplies it

* ---------------------------------------------------------------------------
* Hold switches
* ---------------------------------------------------------------------------

xtapn     tap      HOLDI    VCMQ     VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1   $ coupling capacitor to VCMQ
xtapp     tap      HOLDB    VCMQ     VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
xheldn    held     HOLDI    precharge VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1   $ hold capacitor to the target level
xheldp    held     HOLDB    precharge VDD     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
xrepn     replica  HOLDI    precharge VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1   $ replica to the same level
xrepp     replica  HOLDB    precharge VDD     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
xgaten    gate     HOLDI    preset   VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1   $ triode gate to the preset
xgatep    gate     HOLDB    preset   VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1

* Estimated wire loads
cwire_tap    tap     VSS 10f
cwire_held   held    VSS 10f
cwire_gate   gate    VSS 10f
cwire_preset preset  VSS 10f
cwire_pheld  pheld   VSS 5f

.ends finosc_agc
