* ---------------------------------------------------------------------------
* finosc_agc.spice       amplitude loop with triode across R1b
* ---------------------------------------------------------------------------
.subckt finosc_agc VDD VSS OUT VCM X VTOP VCMQ HOLDI HOLDB IBN RANGE

* ---------------------------------------------------------------------------
* Bias mirrors
* ---------------------------------------------------------------------------

xibn      IBN      IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=8 mult=8   $ 2 uA diode, gm/ID 20 at 250 nA a unit
xpfeed    pmirror  IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1   $ one unit, 250 nA
xpmirror  pmirror  pmirror  VDD      VDD      sky130_fd_pr__pfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=4 mult=4   $ 62.5 nA a unit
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

xpeak     VDD      tap      held     VSS      sky130_fd_pr__nfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=2 mult=2   $ deep weak inversion at 23 nA, W twice the replica
xheldsink held     bleed    VSS      VSS      sky130_fd_pr__nfet_01v8     w=1.5  l=8    nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1   $ 23 nA bleed, droop 12 mV/us
xholdcap  held     VSS      sky130_fd_pr__cap_mim_m3_1  w=31 l=31                                                        $ 1.9 pF, ripple 48 mV p-p at 250 kHz

* Replica at the target level. The target tap sits 25 mV below VTOP,
* which with the 2:1 follower ratio holds the peak between 92 and 102 mV
* from slow_cold to fast_hot.
xtargettop target  VTOP     VSS      sky130_fd_pr__res_high_po   w=0.35 l=980                                             $ 1.0 Mohm
xtargetbot VCMQ    target   VSS      sky130_fd_pr__res_high_po   w=0.35 l=3020                                            $ 3.0 Mohm, 25 nA from VTOP to VCMQ
xtargetcap target  VSS      sky130_fd_pr__cap_mim_m3_1  w=10 l=10                                                        $ 0.2 pF
xreplica  VDD      target   replica  VSS      sky130_fd_pr__nfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=1   $ same bleed as the peak follower
xrepsink  replica  bleed    VSS      VSS      sky130_fd_pr__nfet_01v8     w=1.5  l=8    nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1   $ matches xheldsink
xrepcap   replica  VSS      sky130_fd_pr__cap_mim_m3_1  w=10 l=10                                                        $ 0.2 pF

* Precharge source. It follows VTOP rather than the target, so the hold
* capacitor starts a little above the replica and the loop does not wind
* the gate up while the tone grows. The bias start-up lifts the held node
* to about 1 V, and the 500 nA sink brings it down well before release.
xpre      VDD      VTOP     precharge VSS     sky130_fd_pr__nfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=32 mult=32  $ 15.6 nA a unit, near the replica density
xpresink  precharge IBN     VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=2 mult=2   $ 500 nA from the input diode, which wakes first

* ---------------------------------------------------------------------------
* Integral path
* ---------------------------------------------------------------------------

* Half the integral current is switched off on the low range. The detector
* updates once a period, four times less often there, and the full gain
* squegged at fast_hot.
xitail    isum     ptail    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=4    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8   $ 36 nA on both ranges
xitailhi  isum     ptail    itailsw  VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=4    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8   $ 36 nA more on the high range, 1.4e5 /s in all on 5.4 pF
xitailsw  itailsw  rangeb   VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1   $ switch
xrangen   rangeb   RANGE    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1   $ minimum inverter
xrangep   rangeb   RANGE    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1
xiheld    iheld    held     isum     isum     sky130_fd_pr__pfet_01v8_lvt w=2    l=8    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=2 mult=2   $ gm/ID 21 at balance, 0.76 uS
xirep     irep     replica  isum     isum     sky130_fd_pr__pfet_01v8_lvt w=2    l=8    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=2 mult=2   $ matches xiheld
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
* set the DC operating point. The preset step couples through xprop and
* pulls pheld down during hold. Low loads and the hold switch to prep
* bring it back before release. With 2.8 Mohm loads it was still 0.25 V
* low at release and kicked the gate 50 mV up.

xptail    psum     pmirror  VDD      VDD      sky130_fd_pr__pfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=12 mult=12  $ 750 nA
xpheld    pheld    held     psum     psum     sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=2 mult=2   $ gm/ID 14 at 375 nA, 5.2 uS
xprep     prep     replica  psum     psum     sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=2 mult=2   $ matches xpheld
xpheldres pheld    VSS      VSS      sky130_fd_pr__res_high_po   w=0.35 l=700                                             $ 0.7 Mohm, gain 3.7
xprepres  prep     VSS      VSS      sky130_fd_pr__res_high_po   w=0.35 l=700                                             $ matches xpheldres
xpheldcap pheld    VSS      sky130_fd_pr__cap_mim_m3_1  w=21 l=21                                                        $ 0.9 pF, pole near 1.5 us with xprop
xprepcap  prep     VSS      sky130_fd_pr__cap_mim_m3_1  w=21 l=21                                                        $ matches xpheldcap
xprop     pheld    gate     sky130_fd_pr__cap_mim_m3_1  w=31 l=31                                                        $ 1.9 pF, proportional gain 1.3 into 5.4 pF
xpshort   pheld    HOLDI    prep     VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1   $ loads together while held

* ---------------------------------------------------------------------------
* Triode and gate network
* ---------------------------------------------------------------------------
* The gate has no resistive path to a fixed node. A resistor there would
* leak part of the drain-source swing and leave 1.7 % HD2 on the low
* range, so the integral path drives the gate as a current and the
* capacitors alone set its swing. The drain capacitor carries about 40 %
* of the gate capacitance, the split that gave the lowest HD2 with xprop.

xgatedrn  X        gate     sky130_fd_pr__cap_mim_m3_1  w=37 l=30                                                        $ 2.25 pF
xgatesrc  VCM      gate     sky130_fd_pr__cap_mim_m3_1  w=20 l=30                                                        $ 1.2 pF
xtriode   X        gate     VCM      VCM      sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58 m=4 mult=4   $ 20 uS added at Z1 with the gate at VSS

* ---------------------------------------------------------------------------
* Preset servo
* ---------------------------------------------------------------------------
* One finger of the triode carries 1 uA beside an R1-type resistor with the
* same current, and the servo sets its gate so both drop the same
* voltage. The preset then tracks the triode threshold and mobility and
* the resistor corner. The reference is 32 kohm rather than the 41 kohm
* that matches gm1 R1 alone, because the core's buffers and gm1 need more
* loss than that. The preset still lands from the settled gate at
* slow_cold to 110 mV above it at fast_hot, so the tone grows at every
* corner and the loop pulls the gate down once it reaches the target.

xsdsink   sdrain   IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=4 mult=4   $ 1 uA
xsrsink   sref     IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=4 mult=4   $ matches xsdsink
xsfinger  sdrain   preset   VCM      VCM      sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=1 ad=0.87  as=0.87  pd=6.58 ps=6.58 m=1   $ one triode finger, 32 mV drop
xsrefhi   VCM      srefmid  VSS      sky130_fd_pr__res_high_po   w=0.69 l=58                                              $ 27 kohm, 85 % of 32 kohm like R1
xsrefgen  srefmid  sref     sky130_fd_pr__res_generic_po     w=0.33 l=28.4                                                $ 4.8 kohm

xstail    stail    IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1   $ 250 nA
xsdin     sout     sdrain   stail    VSS      sky130_fd_pr__nfet_01v8_lvt w=2    l=1    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=1   $ gate near 0.97 V leaves the tail 0.45 V
xsrin     smirror  sref     stail    VSS      sky130_fd_pr__nfet_01v8_lvt w=2    l=1    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=1   $ matches xsdin
xsmdiode  smirror  smirror  VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1   $ 125 nA
xsmirror  sout     smirror  VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1   $ matches xsmdiode
xsource   preset   sout     VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=2    l=1    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=2 mult=2   $ sources tens of uA while the gate is preset
xssink    preset   IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=4 mult=4   $ 1 uA
xsmiller  preset   sout     sky130_fd_pr__cap_mim_m3_1  w=10 l=10                                                        $ 0.2 pF Miller
xsload    preset   VSS      sky130_fd_pr__cap_mim_m3_1  w=20 l=20                                                        $ 0.8 pF

* The extra sink acts only while held, when the servo drives the 4 pF gate
* network. The weak pfet parks the preset at VCMQ while the bias is off, so
* the servo always starts by pulling down, its fast direction.
xsholdsw  preset   HOLDI    sholdlow VSS      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1   $ switch
xsholdsnk sholdlow IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=16 mult=16  $ 4 uA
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
