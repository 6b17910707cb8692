* ---------------------------------------------------------------------------
* finosc_bias.spice      constant-gm bias, references and hold timing
* ---------------------------------------------------------------------------
.subckt finosc_bias VDD VSS VREF EN HOLD VCMQ VKICK VTOP VBOT HOLDI HOLDB
+ IB1 IB2 IB3 IB4 IB5 IB6 IB7

* ---------------------------------------------------------------------------
* Constant-gm core
* ---------------------------------------------------------------------------
* Both nfets sit at the gm/ID of the gm2 segments, so gm2 follows 1/Rb.

xcorediode   vbn    vbn    VSS     VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2   $ gm/ID 20 at 2 uA
xcorewide    vbp    vbn    source  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8   $ ratio 4 to the diode
xcoreload    vbp    vbp    VDD     VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ gm/ID 10 at 2 uA
xcoremirror  vbn    vbp    VDD     VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ 1:1 with the load

* Rb built like R1, 85 % res_high_po by value
xrbhigh      source rbmid  VSS         sky130_fd_pr__res_high_po    w=0.69 l=52    $ 25.0 kohm
xrbgeneric   rbmid  VSS                sky130_fd_pr__res_generic_po w=0.33 l=26    $ 4.6 kohm, Rb = 29.6 kohm sets 2.0 uA

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
* Long pfets keep each copy within a few percent over the 0.45 to 0.8 V
* that the consumer diodes present.

xout1        IB1    vbp    VDD     VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ 2 uA, one core unit
xout2        IB2    vbp    VDD     VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ 2 uA
xout3        IB3    vbp    VDD     VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ 2 uA
xout4        IB4    vbp    VDD     VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ 2 uA
xout5        IB5    vbp    VDD     VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ 2 uA
xout6        IB6    vbp    VDD     VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ 2 uA
xout7        IB7    vbp    VDD     VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2 $ 2 uA

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* The pull-up gate sits on VBOT, so its current stays between 10 nA at
* slow_cold and 0.6 uA at fast_hot. The running core sinks up to 2 uA through
* the sense copy and holds the kick node low.

xkickgate    kickpull enb  VDD     VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the pull-up only while enabled
xkickpull    kick   VBOT   kickpull VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 10 nA at slow_cold, 0.6 uA at fast_hot
xkicksense   kick   vbn    VSS     VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2   $ 2 uA once the core runs
xkickclear   kick   enb    VSS     VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the branch off while disabled
xkick        vbp    kick   VSS     VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pulls the pfet gates down, low threshold for -40 C

* ---------------------------------------------------------------------------
* Enable and power-down
* ---------------------------------------------------------------------------

xenp         enb    EN     VDD     VDD sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn         enb    EN     VSS     VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffp        vbp    EN     VDD     VDD sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pulls every pfet gate to VDD
xoffn        vbn    enb    VSS     VSS sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pulls the nfet gates to VSS

* ---------------------------------------------------------------------------
* Settling timer and hold logic
* ---------------------------------------------------------------------------
* A tenth of the bias current charges the timer capacitor, so the delay
* starts only once the core carries current.

xtimercopy   timer  vbp    VDD     VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ 0.2 uA
xtimercap    timer  VSS                sky130_fd_pr__cap_mim_m3_1 w=26 l=26          $ 1.4 pF, about 3 us at 0.2 uA
xtimerclear  timer  enb    VSS     VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Long devices limit the crowbar current while the ramp crosses the threshold.
xwaitp       waiting timer VDD     VDD sky130_fd_pr__pfet_01v8     w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwaitn       waiting timer VSS     VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release = NOR(HOLD, waiting)
xnorp1       norp   HOLD   VDD     VDD sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorp2       release waiting norp  VDD sky130_fd_pr__pfet_01v8     w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorn1       release HOLD  VSS     VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnorn2       release waiting VSS   VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Output drivers for a few hundred fF of switch gates
xholdip      HOLDI  release VDD    VDD sky130_fd_pr__pfet_01v8     w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xholdin      HOLDI  release VSS    VSS sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xholdbp      HOLDB  HOLDI  VDD     VDD sky130_fd_pr__pfet_01v8     w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xholdbn      HOLDB  HOLDI  VSS     VSS sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---------------------------------------------------------------------------
* VREF divider
* ---------------------------------------------------------------------------
* 24 res_high_po units, 20 kohm each, 2.5 uA from VREF. It stays on while
* EN is low. Taps at 18, 20, 21 and 21.86 units from VSS. VTOP sits 93 mV
* above VCMQ, because the crest detector reads 7 % low at 1 MHz and 2 %
* low at 250 kHz, and this target centres both ranges near 100 mV.

xdiv1        tap1   VSS    VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv2        tap2   tap1   VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv3        tap3   tap2   VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv4        tap4   tap3   VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv5        tap5   tap4   VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv6        tap6   tap5   VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv7        tap7   tap6   VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv8        tap8   tap7   VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv9        tap9   tap8   VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv10       tap10  tap9   VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv11       tap11  tap10  VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv12       tap12  tap11  VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv13       tap13  tap12  VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv14       tap14  tap13  VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv15       tap15  tap14  VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv16       tap16  tap15  VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv17       tap17  tap16  VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv18       VBOT   tap17  VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv19       tap19  VBOT   VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv20       VCMQ   tap19  VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv21       VKICK  VCMQ   VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3
xdiv22       VTOP   VKICK  VSS         sky130_fd_pr__res_high_po    w=0.69 l=35.5   $ 0.86 unit, amplitude target
xdiv23       tap23  VTOP   VSS         sky130_fd_pr__res_high_po    w=0.69 l=47.1   $ 1.14 unit
xdiv24       VREF   tap23  VSS         sky130_fd_pr__res_high_po    w=0.69 l=41.3

* Tap filters. The taps are 37 to 90 kohm sources, and these capacitors hold
* them against gate feedthrough and hold-switch charge.
xfiltcmq     VCMQ   VSS                sky130_fd_pr__cap_mim_m3_1 w=22 l=22      $ 1 pF
xfiltkick    VKICK  VSS                sky130_fd_pr__cap_mim_m3_1 w=22 l=22      $ 1 pF
xfilttop     VTOP   VSS                sky130_fd_pr__cap_mim_m3_1 w=16 l=16      $ 0.5 pF
xfiltbot     VBOT   VSS                sky130_fd_pr__cap_mim_m3_1 w=16 l=16      $ 0.5 pF

* Estimated wire loads
cwire_vbp    vbp    VSS 20f
cwire_vbn    vbn    VSS 10f
cwire_timer  timer  VSS 5f

.ends finosc_bias
