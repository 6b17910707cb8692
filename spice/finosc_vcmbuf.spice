* ---------------------------------------------------------------------------
* finosc_vcmbuf.spice    class-AB buffer from VCMQ to VCM
* ---------------------------------------------------------------------------
.subckt finosc_vcmbuf VDD VSS VCMQ VCM IBN

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

xbias      IBN     IBN     VSS     VSS     sky130_fd_pr__nfet_01v8     w=2    l=4   nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=4 mult=4  $ 2 uA diode, 0.5 uA a unit, gm/ID 17
xtail      tail    IBN     VSS     VSS     sky130_fd_pr__nfet_01v8     w=2    l=4   nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=2 mult=2  $ 1 uA
xpsink     va      IBN     VSS     VSS     sky130_fd_pr__nfet_01v8     w=2    l=4   nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58       $ 0.5 uA, saturated above 0.1 V
xrefsink   pref    IBN     VSS     VSS     sky130_fd_pr__nfet_01v8     w=2    l=4   nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58       $ 0.5 uA
xrefdiode  pref    pref    VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=2    l=2   nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58       $ gm/ID 11, l=2 for output resistance
xnsource   vb      pref    VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=2    l=2   nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58       $ 0.5 uA into the n stack

* ---------------------------------------------------------------------------
* Input pair and current mirrors
* ---------------------------------------------------------------------------
* VCM sits on the side mirrored straight into gp. The mirrors are long and
* strongly inverted to keep their share of the random offset small.

xinm       dm      VCM     tail    VSS     sky130_fd_pr__nfet_01v8_lvt w=4    l=1   nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58       $ gm/ID 24 at 0.5 uA, gm 12 uS
xinq       dq      VCMQ    tail    VSS     sky130_fd_pr__nfet_01v8_lvt w=4    l=1   nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58       $ matches xinm

xloadm     dm      dm      VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=0.5  l=2   nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58       $ 0.5 uA, gm/ID 6.5
xmirm      gp      dm      VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=0.5  l=2   nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58  m=3 mult=3  $ 1.5 uA into gp, ratio 3
xloadq     dq      dq      VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=0.5  l=2   nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58       $ matches xloadm
xmirq      mirq    dq      VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=0.5  l=2   nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58  m=3 mult=3  $ matches xmirm

* The cascode on va holds mirq one floatp Vsg above va, the level that gp
* rests at, so xmirq and xmirm see the same drain voltage. The offset then
* stays below 0.5 mV at every corner, where xmirq alone gave several mV.
xmirqc     turn    va      mirq    mirq    sky130_fd_pr__pfet_01v8_lvt w=1    l=1   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=6 mult=6  $ floatp density, gm/ID 13
xturnd     turn    turn    VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=3 mult=3  $ 1.5 uA, gm/ID 12
xturno     gn      turn    VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=3 mult=3  $ 1.5 uA out of gn

* ---------------------------------------------------------------------------
* Class-AB control
* ---------------------------------------------------------------------------
* The floating pair carries the 1.5 uA from gp to gn. With the two stacks
* it closes a translinear loop on each side, so the output devices idle near
* 26 times the 0.5 uA unit current, and neither falls below about half of
* that while the other sources or sinks 40 uA. Both gates are DC-coupled, so
* VCM sources and sinks well over 40 uA at any frequency.
*
* The floating pfet and its copy have their bodies on their sources. With the
* body on VDD their Vsg grew by 0.15 V at slow_cold and the p stack left its
* current sink in the linear region.

xfloatp    gn      va      gp      gp      sky130_fd_pr__pfet_01v8_lvt w=1    l=1   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=3 mult=3  $ 0.75 uA, gm/ID 13
xfloatn    gp      vb      gn      VSS     sky130_fd_pr__nfet_01v8_lvt w=1    l=2   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=3 mult=3  $ 0.75 uA, gm/ID 20

* p stack, VDD - Vsg(output pfet unit) - Vsg(floatp copy)
xpunit     pa      pa      VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.5 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58       $ one unit of xsource
xpcopy     va      va      pa      pa      sky130_fd_pr__pfet_01v8_lvt w=1    l=1   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=2 mult=2  $ floatp density

* n stack, Vgs(output nfet unit) + Vgs(floatn copy)
xnunit     nb      nb      VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.5 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58       $ one unit of xsinkout
xncopy     vb      vb      nb      VSS     sky130_fd_pr__nfet_01v8_lvt w=1    l=2   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  m=2 mult=2  $ floatn density

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------

xsource    VCM     gp      VDD     VDD     sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.5 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58  m=26 mult=26 $ 16.5 uA quiescent, gm/ID 10, gm 165 uS
xsinkout   VCM     gn      VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.5 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58  m=26 mult=26 $ 16.5 uA quiescent, gm/ID 18, gm 300 uS

* Miller compensation on both gates, crossover near 12 MHz with its real
* load. Rz puts a left-half-plane zero near the output pole and keeps 45
* degrees of margin while the hold switch adds C1 to VCM.
xrzp       gp      compp   VSS             sky130_fd_pr__res_high_po   w=0.69 l=160   $ 76 kohm
xccp       compp   VCM                     sky130_fd_pr__cap_mim_m3_1  w=10   l=10    $ 0.2 pF
xrzn       gn      compn   VSS             sky130_fd_pr__res_high_po   w=0.69 l=160   $ 76 kohm
xccn       compn   VCM                     sky130_fd_pr__cap_mim_m3_1  w=10   l=10    $ 0.2 pF

* ---------------------------------------------------------------------------
* Power-down clamps
* ---------------------------------------------------------------------------
* With IBN at zero every gate of the class-AB stage floats, and without
* these clamps the powered-down operating point left the output pfet fully
* on. off rises to VDD once IBN is gone and holds gp and va at VDD and gn
* and vb at VSS, so VCM is left at high impedance. With IBN up xoffsink wins
* and off sits within 40 mV of VSS.

xoffpull   off     IBN     VDD     VDD     sky130_fd_pr__pfet_01v8     w=0.42 l=16   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ 75 nA at tt, 0.28 uA at fast_hot, l=20 fails the ss model check
xoffsink   off     IBN     VSS     VSS     sky130_fd_pr__nfet_01v8     w=2    l=4    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58      $ 0.5 uA capacity
xoffinvp   offb    off     VDD     VDD     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffinvn   offb    off     VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclampgp   gp      offb    VDD     VDD     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclampva   va      offb    VDD     VDD     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclampgn   gn      off     VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclampvb   vb      off     VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Estimated wire loads
cwire_gp   gp      VSS 10f
cwire_gn   gn      VSS 10f
cwire_turn turn    VSS 5f
cwire_vcm  VCM     VSS 20f

.ends finosc_vcmbuf
