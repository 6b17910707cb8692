* ---------------------------------------------------------------------------
* finosc_agc.spice       amplitude loop with triode across R1b
* ---------------------------------------------------------------------------
.subckt finosc_agc VDD VSS OUT OUTQ VCM X R1TAP VREF VTOP VCMQ VBOT HOLDI HOLDB IBN RANGE

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

xibn      IBN      IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=4    l=16   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58           $ 2 uA diode, gm/ID 8 so the follower sinks match
xeafeed   pea      IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.7  l=16   nf=1 ad=0.203 as=0.203 pd=1.98  ps=1.98           $ 280 nA
xea       pea      pea      VDD      VDD      sky130_fd_pr__pfet_01v8     w=2    l=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58           $ diode for the small pfet copies
xfafeedhi fahigh   IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=3.9  l=16   nf=1 ad=1.131 as=1.131 pd=8.58  ps=8.58           $ 1.9 uA, high range only
xfarange  pfa      RANGE    fahigh   VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ switch
xfafeedlo falow    IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=16   nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ 0.2 uA, low range only
xfalrange pfa      rangeb   falow    VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ switch
xfa       pfa      pfa      VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58           $ fast-path diode

xrangen   rangeb   RANGE    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ minimum inverter
xrangep   rangeb   RANGE    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26

* ---------------------------------------------------------------------------
* Crest timing from OUTQ
* ---------------------------------------------------------------------------
* OUTQ is compared with its own mean, so the buffer offset at W2 does not
* move the sampling instant on the 25 mV low-range quadrature tone.
* The mean is preset to OUTQ through a transmission gate while held, since
* an nfet alone cannot pass OUTQ's 1.0 V at a 1.62 V supply, and a stale
* mean mistimes the crests for tens of microseconds after release.
* The comparator's pair and loads are long, so that it switches at the
* crossing itself on the low range. With 2/0.5 devices the track ended
* 16 degrees before OUT's low-range crest, where each millivolt of
* comparator offset moved the low-range amplitude by about 1 %.

xqres     OUTQ     qref     VSS      sky130_fd_pr__res_high_po   w=0.35 l=2200                                                          $ 2.2 Mohm
xqcap     qref     VSS      sky130_fd_pr__cap_mim_m3_1  w=50 l=50                                                                      $ 5 pF, 11 us, 1.6 mV ripple at 250 kHz
xqshort   OUTQ     HOLDI    qref     VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ presets the mean while held
xqshortp  OUTQ     HOLDB    qref     VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

xctail    ctail    IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=6    l=16   nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58          $ 3 uA
xcinq     cdiode   OUTQ     ctail    VSS      sky130_fd_pr__nfet_01v8_lvt w=8    l=2    nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58          $ 16 um2 against offset, 90 fF beside gm1's 2 pF on W2
xcinr     cout     qref     ctail    VSS      sky130_fd_pr__nfet_01v8_lvt w=8    l=2    nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58          $ matches xcinq
xcload    cdiode   cdiode   VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=4    l=4    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58           $ long for gain, 16 um2 against offset
xcmirror  cout     cdiode   VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=4    l=4    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58           $ cout high from crest to trough

xinv1n    trkwant  cout     starve   VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xstarve   starve   IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=3    l=16   nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58           $ 1.5 uA, with the comparator's 26 ns ends the track 80 ns after the crossing
xdelaycap trkwant  VSS      sky130_fd_pr__cap_mim_m3_1  w=6  l=6                                                                        $ 70 fF
xinv1p    trkwant  cout     VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
xinv2n    xfrwant  trkwant  VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xinv2p    xfrwant  trkwant  VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26

* Non-overlapping phases: track from trough to crest, transfer from crest
* to trough. Each phase waits for the other's delayed copy to fall.
xtrkn1    track    xfrwant  VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xtrkn2    track    xferd    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xtrkp1    trkmid   xfrwant  VDD      VDD      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94  ps=3.94
xtrkp2    track    xferd    trkmid   VDD      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94  ps=3.94
xxfrn1    xfer     trkwant  VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xxfrn2    xfer     trackd   VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xxfrp1    xfrmid   trkwant  VDD      VDD      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94  ps=3.94
xxfrp2    xfer     trackd   xfrmid   VDD      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94  ps=3.94

xtd1n     trackb   track    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ long devices set the 3 ns gap
xtd1p     trackb   track    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xtd2n     trackd   trackb   VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xtd2p     trackd   trackb   VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xxd1n     xferb    xfer     VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xxd1p     xferb    xfer     VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xxd2n     xferd    xferb    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xxd2p     xferd    xferb    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* Missing-crest timers. Each phase resets the other's timer, and a phase
* that lasts about 10 us closes both switches as while held, so the error
* amplifier sees the follower's mean. Without them a crest lost in gm1
* compression, where OUTQ's mean moves faster than qref, froze the held
* level and the tone died.
xtimertsr timert   pea      VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=12.7 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ about 16 nA, long because the narrow pfet carries three times its W/L share
xtimertc  timert   VSS      sky130_fd_pr__cap_mim_m3_1  w=10 l=10                                                                      $ 0.2 pF, 0.8 V in 10 us
xtimertrs timert   xfer     VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ reset by each transfer
xtimerxsr timerx   pea      VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=12.7 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ about 16 nA
xtimerxc  timerx   VSS      sky130_fd_pr__cap_mim_m3_1  w=10 l=10                                                                      $ 0.2 pF
xtimerxrs timerx   track    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ reset by each track
xstalen1  staleb   timert   VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xstalen2  staleb   timerx   VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xstalep1  stalemid timert   VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.84 l=1    nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
xstalep2  staleb   timerx   stalemid VDD      sky130_fd_pr__pfet_01v8     w=0.84 l=1    nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
xforcen1  force    staleb   forcemid VSS      sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26           $ force = stale or HOLDI
xforcen2  forcemid HOLDB    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
xforcep1  force    staleb   VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
xforcep2  force    HOLDB    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26

* Switch drives, both switches closed while forced
xs1nor1   s1b      track    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xs1nor2   s1b      force    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xs1nor3   s1mid    track    VDD      VDD      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94  ps=3.94
xs1nor4   s1b      force    s1mid    VDD      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94  ps=3.94
xs1invn   s1       s1b      VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xs1invp   s1       s1b      VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
xs2nor1   s2b      xfer     VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xs2nor2   s2b      force    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xs2nor3   s2mid    xfer     VDD      VDD      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94  ps=3.94
xs2nor4   s2b      force    s2mid    VDD      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94  ps=3.94
xs2invn   s2       s2b      VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xs2invp   s2       s2b      VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26

* ---------------------------------------------------------------------------
* Crest detector and replica
* ---------------------------------------------------------------------------
* The follower tracks OUT in both directions, because its 4 uA sink slews
* the source node far faster than the tone. The track capacitor follows it
* from trough to crest and keeps the crest, then hands it to the error
* amplifier's gate from crest to trough. The held level is fresh every
* period and never droops. The replica runs through identical switches and
* capacitors, so their charge injection cancels. Each transfer shares charge
* with the pair's gate as well, so the held capacitor is kept small. At 1 pF
* a transfer moved the held level only half way to the crest, which added
* about a period of lag to the loop.

xcouple   OUT      tap      sky130_fd_pr__cap_mim_m3_1  w=50 l=50                                                                      $ 5 pF, 20 times the follower's gate load
xtapbias  tap      VCMQ     VSS      sky130_fd_pr__res_high_po   w=0.35 l=2200                                                          $ 2.2 Mohm, corner 14 kHz
xtapn     tap      HOLDI    VCMQ     VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ recentres the coupling capacitor while held
xtapp     tap      HOLDB    VCMQ     VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

xpeak     VDD      tap      follow   VSS      sky130_fd_pr__nfet_01v8_lvt w=12   l=10   nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58          $ 120 um2, 0.7 mV sigma against the replica
xpeaksink follow   IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=4    l=16   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2 mult=2 $ 4 uA, 0.35 % sigma, 0.1 mV at the follower
xs1       follow   s1       track_c  VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ track switch
xtrackcap track_c  VSS      sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6                                                                  $ 2 pF, 20 ns with the follower
xs2       track_c  s2       held     VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ transfer switch
xheldcap  held     VSS      sky130_fd_pr__cap_mim_m3_1  w=15.8 l=15.8                                                                  $ 0.5 pF, holds the pair's gate against its tail

xrep      VDD      VTOP     rfollow  VSS      sky130_fd_pr__nfet_01v8_lvt w=12   l=10   nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58          $ matches xpeak
xrepsink  rfollow  IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=4    l=16   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2 mult=2 $ matches xpeaksink
xs1r      rfollow  s1       rtrack   VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ matches xs1
xrtrackc  rtrack   VSS      sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6                                                                  $ matches xtrackcap
xs2r      rtrack   s2       rheld    VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ matches xs2
xrheldcap rheld    VSS      sky130_fd_pr__cap_mim_m3_1  w=15.8 l=15.8                                                                  $ matches xheldcap

* ---------------------------------------------------------------------------
* Error amplifier
* ---------------------------------------------------------------------------
* The pair's gates are the transfer capacitors. Both drains fold into
* mirrors, because at fast_hot the held levels sit near 0.4 V and a simple
* mirror load could not lift the gate to its 0.85 V settled level. The tail
* is 4.8 nA on the low range and 100 nA on the high range at tt and sets
* both gains. Its narrow pfet copies carry about three times their W/L
* share of xea's current, and the loop was tuned on the simulated currents.
* The series resistor is 2.4 Mohm on the low range and 0.55 Mohm on the
* high range. The low-range tail was 5 nA, and with the four times longer
* crest delay its envelope rang with a period near 60 us and squegged at
* code 0, so its three stacked devices set the proportional gain to a
* third.

xeatail   eatail   pea      eatailm  VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=14.7 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ 4.8 nA through the stack
xeatailm  eatailm  pea      eatailt  VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=14.7 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xeatailt  eatailt  pea      VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=14.7 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xeatailhi eahigh   pea      VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=2    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ 99 nA more on the high range
xearange  eatail   rangeb   eahigh   VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ switch
xeaheld   eaheld   held     eatail   eatail   sky130_fd_pr__pfet_01v8_lvt w=20   l=20   nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58          $ 400 um2, 1.0 mV sigma across the pair
xearep    earep    rheld    eatail   eatail   sky130_fd_pr__pfet_01v8_lvt w=20   l=20   nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58          $ matches xeaheld
xeahdiode eaheld   eaheld   VSS      VSS      sky130_fd_pr__nfet_01v8     w=4    l=10   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58           $ 40 um2 mirrors, 0.5 mV at the input each
xeahcopy  eapdiode eaheld   VSS      VSS      sky130_fd_pr__nfet_01v8     w=4    l=10   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xeapdiode eapdiode eapdiode VDD      VDD      sky130_fd_pr__pfet_01v8     w=4    l=10   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xeapout   eapout   eapdiode VDD      VDD      sky130_fd_pr__pfet_01v8     w=4    l=10   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58           $ sources the held side
xeamute   eapout   mute     gate     VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ opens while the low range clips
xeardiode earep    earep    VSS      VSS      sky130_fd_pr__nfet_01v8     w=4    l=10   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xearout   gate     earep    VSS      VSS      sky130_fd_pr__nfet_01v8     w=4    l=10   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58           $ sinks the replica side

* Wake branch. While held, 350 nA into the pair's tail and 175 nA into the
* replica-side diode charge the pair's 2 pF common node and the mirror
* gates. Driven by the low range's few nA alone they took about 100 us after
* enable to reach their operating point, the amplifier gave no output in
* that time, and a gate that had passed its settled level left the tone
* dead until they woke. The switches sit on the supply side, because at
* fast_hot a switch at earep leaked enough to pull the tone to 66 mV.
xwaketail eatail   pea      wakesrc  VDD      sky130_fd_pr__pfet_01v8     w=2    l=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58           $ 350 nA while held
xwakesw   wakesrc  HOLDB    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ switch
xwakerep  earep    pea      wakerep  VDD      sky130_fd_pr__pfet_01v8     w=1    l=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ 175 nA while held
xwakersw  wakerep  HOLDB    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ switch

* ---------------------------------------------------------------------------
* Fast paths
* ---------------------------------------------------------------------------
* Upward, high range only: a second pair compares the held levels, and its
* held side gives current only above 0.6 of its tail. A DC sweep of the
* pair and its mirrors alone at 1.9 uA puts that 28 to 37 mV below balance
* at tt, slow_cold and fast_hot, and the downward threshold 19 to 24 mV
* above. It is dead around the settled tone and raises the gate quickly once
* the tone falls well short. On the low range it squegged against the
* downward path, so there the held side is shorted.
*
* Downward from the held levels, low range only: the same pair runs from
* 0.2 uA, and its replica side sinks the integrator above 0.55 of its tail,
* which it reaches about 10 mV above balance at slow_cold. It lands the gate
* near its settled level after the first compression, where the error
* amplifier alone crept there over 150 us. It is off while the clip flag is
* up, because held crests read high early in compression and the extra
* drain then took the tt gate past its settled level until the tone died.
* It stays off on the high range, where it squegs the tone at code 0 on the
* slow process even with its drain capped.

xfatail   fatail   pfa      VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58           $ 1.9 uA high, 0.2 uA low
xfaheld   faup     held     fatail   fatail   sky130_fd_pr__pfet_01v8_lvt w=20   l=2    nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58          $ moderate inversion at 1.9 uA
xfarep    fadown   rheld    fatail   fatail   sky130_fd_pr__pfet_01v8_lvt w=20   l=2    nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58
xfaref    faref    pfa      VDD      VDD      sky130_fd_pr__pfet_01v8_lvt w=1.2  l=2    nf=1 ad=0.348 as=0.348 pd=2.98  ps=2.98           $ 0.6 of the tail
xfarefd   faref    faref    VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xfarefu   faup     faref    VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xfudiode  faup     faup     VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ takes the excess only
xfumute   faup     clipped  VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ off for about 10 us after a clip
xfulow    faup     rangeb   VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ no upward path on the low range
xfucopy   fupd     faup     VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xfupd     fupd     fupd     VDD      VDD      sky130_fd_pr__pfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xfuout    integ    fupd     VDD      VDD      sky130_fd_pr__pfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ raises the gate toward the park

xfdref    fadown   faref    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.92 l=2    nf=1 ad=0.267 as=0.267 pd=2.42  ps=2.42           $ 0.55 of the tail
xfddiode  fadown   fadown   VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ takes the excess only
xfdmute   fadown   clipped  VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ off while the clip flag is up
xfdout    fdout    fadown   VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ copies the excess into the integrator
xfdsw     integ    rangeb   fdout    VSS      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ low range only

* Downward: OUT's own crest against 150 % of the target on the low range
* and 120 % on the high range, in continuous time.
* Sampled crests misread in gm1 compression, where OUT and OUTQ distort and
* OUTQ's mean moves, so the held levels cannot bring the tone down from
* there. This path acts within the cycle on both ranges, limits the first
* overshoot and is dead around the settled tone, 15 mV below its threshold.
* On the high range it pulls the gate itself. On the low range it drains the
* integrator alone, because a share through the series resistor moved the
* gate faster than the envelope could answer and the tone squegged. The
* low-range drain is the whole excess. With a third of it the slow_cold
* tone sat in compression for 120 us, where the gate travels 0.64 V from
* its park against 0.3 V at tt. The whole excess once took the tt gate past
* its settled level and the tone died for 80 us, but only because the
* error amplifier was still asleep after enable. A cascode from pkfeed
* caps the drain at about 110 nA at tt and 170 nA at fast_hot. Uncapped, the
* fast_hot drain took the gate past its settled level within 20 us and the
* tone squegged. The low range keeps the 150 % threshold, because at 120 %
* its drain ran on after the first overshoot and the tone fell to a fifth
* of the target before it recovered.
* The high-range pull is capped near 0.5 uA, some 275 mV below the
* integrator, by a cascode from pkfeed. A pull to VSS drops the tone to a few
* millivolts, where the crest comparator stops and the held level goes stale
* until the missing-crest timers run out.
* The crest side's diode and its copies are 8/1. A 2/2 diode needed 1.06 V
* at slow_cold and left xcliptap 30 mV, so that side passed a seventh of
* its excess and the low-range tone sat in compression for 250 us.
xcliptop  VREF     vclip    VSS      sky130_fd_pr__res_high_po   w=0.35 l=1000                                                          $ 1 Mohm
xclipbot  vclip    VTOP     VSS      sky130_fd_pr__res_high_po   w=0.35 l=1000                                                          $ 1 Mohm, vclip midway to VREF
xcliplow  vclip    cliplwr  VSS      sky130_fd_pr__res_high_po   w=0.35 l=500                                                           $ 0.5 Mohm, vclip a quarter of the way on the high range
xclipsel  cliplwr  rangeb   VTOP     VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ switch
xcliptail cliptail IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1.2  l=16   nf=1 ad=0.348 as=0.348 pd=2.98  ps=2.98           $ 0.6 uA on both ranges
xcliphigh cliphigh IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1.2  l=16   nf=1 ad=0.348 as=0.348 pd=2.98  ps=2.98           $ 0.6 uA more on the high range
xcliprng  cliptail RANGE    cliphigh VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ switch
xcliptap  clipd    tap      cliptail VSS      sky130_fd_pr__nfet_01v8_lvt w=2    l=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xclipref  VDD      vclip    cliptail VSS      sky130_fd_pr__nfet_01v8_lvt w=2    l=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xclipoff  clipd    pea      VDD      VDD      sky130_fd_pr__pfet_01v8     w=1.7  l=1    nf=1 ad=0.493 as=0.493 pd=3.98  ps=3.98           $ half the tail, 0.3 uA
xclipoffh clipoffh pea      VDD      VDD      sky130_fd_pr__pfet_01v8     w=1.7  l=1    nf=1 ad=0.493 as=0.493 pd=3.98  ps=3.98           $ 0.3 uA more on the high range
xclipoffs clipd    rangeb   clipoffh VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ switch
xclipp    clipd    clipd    VDD      VDD      sky130_fd_pr__pfet_01v8     w=8    l=1    nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58           $ takes the excess only
xclipcopy clipn    clipd    VDD      VDD      sky130_fd_pr__pfet_01v8     w=8    l=1    nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58

* The trough side, OUT against VBOT 100 mV below VCMQ. Its input device is
* four times wider, so it trips 48 mV further down, near 150 % of the
* target. A first overshoot into gm1 compression on the trough side can
* latch the core with OUT near 0.68 V and no tone. This side reads OUT
* directly, because the tap settles back to VCMQ within its 11 us corner,
* and a tap-fed clip let go of a latched core after two periods.
xcliplt   clipltl  IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1.2  l=16   nf=1 ad=0.348 as=0.348 pd=2.98  ps=2.98           $ 0.6 uA on both ranges
xcliplh   cliplh   IBN      VSS      VSS      sky130_fd_pr__nfet_01v8     w=1.2  l=16   nf=1 ad=0.348 as=0.348 pd=2.98  ps=2.98           $ 0.6 uA more on the high range
xcliplr   clipltl  RANGE    cliplh   VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ switch
xclipltap VDD      OUT      clipltl  VSS      sky130_fd_pr__nfet_01v8_lvt w=8    l=1    nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
xcliplref clipdl   VBOT     clipltl  VSS      sky130_fd_pr__nfet_01v8_lvt w=2    l=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58           $ a quarter of xclipltap
xcliploff clipdl   pea      VDD      VDD      sky130_fd_pr__pfet_01v8     w=1.7  l=1    nf=1 ad=0.493 as=0.493 pd=3.98  ps=3.98           $ half the tail, 0.3 uA
xcliplofh clipofhl pea      VDD      VDD      sky130_fd_pr__pfet_01v8     w=1.7  l=1    nf=1 ad=0.493 as=0.493 pd=3.98  ps=3.98           $ 0.3 uA more on the high range
xcliplofs clipdl   rangeb   clipofhl VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ switch
xclippl   clipdl   clipdl   VDD      VDD      sky130_fd_pr__pfet_01v8     w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58           $ takes the excess only
xclipcopl clipn    clipdl   VDD      VDD      sky130_fd_pr__pfet_01v8     w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58           $ adds to the crest side
xclipn    clipn    clipn    VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xclipout  clipcap  clipn    VSS      VSS      sky130_fd_pr__nfet_01v8     w=4    l=2    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=3 mult=3 $ 12 times the excess on the high range
xclipcap  cliphs   pkfeed   clipcap  VSS      sky130_fd_pr__nfet_01v8     w=1.6  l=2    nf=1 ad=0.464 as=0.464 pd=3.78  ps=3.78           $ 3.8 times pkfeed, caps the pull near 0.5 uA
xcliphsw  gate     RANGE    cliphs   VSS      sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58           $ into the gate, within a cycle
xclipoutl drainmid clipn    VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ the whole excess on the low range
xdraincap cliplo   pkfeed   drainmid VSS      sky130_fd_pr__nfet_01v8     w=0.7  l=2    nf=1 ad=0.203 as=0.203 pd=1.98  ps=1.98           $ caps the drain near 0.8 of pkfeed
xcliplsw  integ    rangeb   cliplo   VSS      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ integrator only

* The upward path is muted for about 10 us after the clip last acted, so
* that it cannot fight the clip. The flag is a mirror of the clip current,
* because a switch driven from the clip's own diode leaked enough
* at fast_hot to hold the mute on after the tone had died. On the low range
* the trough side raises the flag too, since the slow_cold crest side
* barely clips, and the flag also opens the error amplifier's sourcing
* output. Its 6 nA push on stale held crests otherwise fought the drain.
xflagsrc  clipflag clipd    VDD      VDD      sky130_fd_pr__pfet_01v8     w=8    l=1    nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58           $ copies the clip current
xflagcap  clipflag VSS      sky130_fd_pr__cap_mim_m3_1  w=16 l=16                                                                      $ 0.5 pF
xflagsink clipflag pkfeed   VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=6    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ a third of pkfeed's 130 nA, 10 us from 1 V
xflagn1   flagb    clipflag VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xflagp1   flagb    clipflag VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xflagn2   clipped  flagb    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xflagp2   clipped  flagb    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
xflagsrcl flagl    clipdl   VDD      VDD      sky130_fd_pr__pfet_01v8     w=2    l=2    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58           $ copies the trough clip current
xflaglsw  clipflag RANGE    flagl    VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ low range only
xmuten1   mute     flagb    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ mute = clipped on the low range
xmuten2   mute     RANGE    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ minimum NOR
xmutep1   mutemid  flagb    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26           $ twice wide for the series pair
xmutep2   mute     RANGE    mutemid  VDD      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26           $ twice wide for the series pair

* ---------------------------------------------------------------------------
* Integrator and park clamp
* ---------------------------------------------------------------------------

xrpa      gate     rpmid    VSS      sky130_fd_pr__res_high_po   w=0.35 l=550                                                           $ 0.55 Mohm, proportional gain on the high range
xrpb      rpmid    integ    VSS      sky130_fd_pr__res_high_po   w=0.35 l=1850                                                          $ 1.85 Mohm more on the low range
xrpn      rpmid    RANGE    integ    VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ shorts xrpb on the high range
xrpp      rpmid    rangeb   integ    VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xintcap   integ    intbot   sky130_fd_pr__cap_mim_m3_1  w=84 l=84                                                                      $ 14 pF, zero at 130 krad/s high and 30 krad/s low

* The park is one triode finger at 130 nA with its source 100 mV above vcm,
* so the parked triode sits 100 mV beyond the diode level of its own
* fingers at every corner. Each clamp conducts only while held or while the
* upward fast path runs, because 0.2 V below the park a wide one still
* leaked 10 nA, a quarter of the error amplifier's tail. The running clamp
* is narrow, since the wide one held the gate 120 mV short of the park at
* fast_hot against the fast path's 0.2 uA. The hold clamp has 160 units.
* With 40 it left the integrator 130 mV above the park at slow_cold, and
* the high-range tone took 64 us to settle from enable.
xparkcopy pkfeed   pea      VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=1.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ 130 nA at tt
xparkdiod pkfeed   pkfeed   VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=2    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xparksink pkshift  pkfeed   VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=2    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ 130 nA through both diodes
xfinger   park     park     VTOP     VTOP     sky130_fd_pr__pfet_01v8_lvt w=4.5  l=0.35 nf=1 ad=1.305 as=1.305 pd=9.58  ps=9.58           $ one triode finger in its own well
xclampref pkshift  pkshift  park     park     sky130_fd_pr__pfet_01v8_lvt w=1    l=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ one unit of xclamp
xclamp    clamphld pkshift  integ    integ    sky130_fd_pr__pfet_01v8_lvt w=5    l=1    nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 m=32 mult=32 $ 160 units, absorbs the hold pull-up near the park
xclamprun clamprun pkshift  integ    integ    sky130_fd_pr__pfet_01v8_lvt w=2    l=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58           $ 2 units, absorbs the upward fast path near the park
xclamphld clamphld HOLDI    VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ clamp on while held
xclampup  clamprun faup     VSS      VSS      sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ and while the fast path raises the gate

xholdup   integ    HOLDB    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ about 10 uA while held

* Release step. The integrator's lower plate sits on VREF while held on the
* high range and on the R1b tap otherwise, so the loop is released VREF less
* vcm, about 200 mV, below the park at every corner, where its settled level
* lies 255 to 290 mV below. The step is a voltage, not a share of the park,
* because the park runs from 0.68 to 1.05 V over the corners.
xbotrunn  intbot   stepn    R1TAP    VSS      sky130_fd_pr__nfet_01v8     w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58           $ wide, so the integrator keeps the tap's swing
xbotrunp  intbot   stepb    R1TAP    VDD      sky130_fd_pr__pfet_01v8     w=8    l=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58
xbotref   intbot   stepn    VREF     VDD      sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58           $ a pfet alone passes VREF
xstnandn1 stepn    HOLDI    stnand   VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42           $ stepn = not (HOLDI and RANGE)
xstnandn2 stnand   RANGE    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xstnandp1 stepn    HOLDI    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xstnandp2 stepn    RANGE    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xstinvn   stepb    stepn    VSS      VSS      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
xstinvp   stepb    stepn    VDD      VDD      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26

* ---------------------------------------------------------------------------
* Triode and gate network
* ---------------------------------------------------------------------------
* The gate follows about 0.57 of the drain-source swing, which cancels the
* triode's HD2 with its well on vcm. The null sits near 0.60 rather than
* 0.5, because the pfet's slope factor is about 1.2 at its settled gate.
* The capacitors are split 0.61 to 0.39, since the triode's own gate
* capacitance, mostly to its well on vcm, and the wire to VSS pull the
* share down by about 0.04. The 0.55 split gave 0.513 and thd_low 2.12 %
* at tt. A DC offset across the triode moves the null by about 0.01 per mV
* through its cubic term, and X sits 7.5 mV under vcm at fast_hot near
* code 4, so the share stays under tt's best of 0.585. The integrator
* returns to the R1b tap that carries the same share, so the series
* resistor adds no phase to the gate's swing. The capacitors stay small,
* because with the series resistor they set a pole of the loop. At 1 pF in
* all it lies 2.4 us out on the low range, under one period of the tone.

xgatedrn  X        gate     sky130_fd_pr__cap_mim_m3_1  w=9.8  l=30                                                                    $ 0.61 pF, sets the share with xgatesrc
xgatesrc  VCM      gate     sky130_fd_pr__cap_mim_m3_1  w=6.2  l=30                                                                    $ 0.39 pF, 1 pF in all for the loop pole
xtriode   X        gate     VCM      VCM      sky130_fd_pr__pfet_01v8_lvt w=4.5  l=0.35 nf=1 ad=1.305 as=1.305 pd=9.58  ps=9.58  m=4 mult=4  $ 30 uS added at Z1 with the gate at VSS

* Estimated wire loads
cwire_tap    tap      VSS 10f
cwire_track  track_c  VSS 5f
cwire_rtrack rtrack   VSS 5f
cwire_held   held     VSS 10f
cwire_rheld  rheld    VSS 10f
cwire_gate   gate     VSS 10f
cwire_integ  integ    VSS 10f
cwire_cout   cout     VSS 5f

.ends finosc_agc
