* ---------------------------------------------------------------------------
* finosc_gm2.spice       segmented gm2 transconductor with input divider
* ---------------------------------------------------------------------------
.subckt finosc_gm2 VDD VSS INP VCM Z T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11
+ T12 T13 T14 T15

* ---------------------------------------------------------------------------
* Compensated 2:1 input divider
* ---------------------------------------------------------------------------
* The top capacitor equals the bottom one plus the 16 P gates and the drawn
* wiring on the tap, so the ratio and its phase hold at 1 MHz. Both
* capacitors have their top plate on the tap, since a bottom plate there adds
* its substrate capacitance to the lower half of the divider.

xdivt   INP   tap   VSS sky130_fd_pr__res_high_po w=0.69 l=211      $ 100 kohm
xdivb   tap   VCM   VSS sky130_fd_pr__res_high_po w=0.69 l=211      $ 100 kohm
xcdivt  tap   INP       sky130_fd_pr__cap_mim_m3_1 w=20.4 l=20.4     $ 0.83 pF
xcdivb  tap   VCM       sky130_fd_pr__cap_mim_m3_1 w=16 l=16         $ 0.5 pF

* ---------------------------------------------------------------------------
* Segments
* ---------------------------------------------------------------------------
* A segment whose tail is open conducts nothing, and its drains stay on Z so
* that the Z capacitance is the same on both ranges.

* segment 0
xinp0   d0    tap   T0    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ gm/ID 18 at 0.45 uA, 7.85 uS describing function at 50 mV
xinn0   Z     VCM   T0    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98  $ matches xinp0
xdio0   d0    d0    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ gm/ID 6.7, long for a 1.2 % spread of segment gm, pole near 12 MHz
xmir0   Z     d0    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ matches xdio0

* segment 1, as segment 0
xinp1   d1    tap   T1    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xinn1   Z     VCM   T1    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xdio1   d1    d1    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmir1   Z     d1    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* segment 2, as segment 0
xinp2   d2    tap   T2    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xinn2   Z     VCM   T2    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xdio2   d2    d2    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmir2   Z     d2    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* segment 3, as segment 0
xinp3   d3    tap   T3    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xinn3   Z     VCM   T3    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xdio3   d3    d3    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmir3   Z     d3    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* segment 4, as segment 0
xinp4   d4    tap   T4    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xinn4   Z     VCM   T4    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xdio4   d4    d4    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmir4   Z     d4    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* segment 5, as segment 0
xinp5   d5    tap   T5    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xinn5   Z     VCM   T5    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xdio5   d5    d5    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmir5   Z     d5    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* segment 6, as segment 0
xinp6   d6    tap   T6    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xinn6   Z     VCM   T6    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xdio6   d6    d6    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmir6   Z     d6    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* segment 7, as segment 0
xinp7   d7    tap   T7    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xinn7   Z     VCM   T7    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xdio7   d7    d7    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmir7   Z     d7    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* segment 8, as segment 0
xinp8   d8    tap   T8    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xinn8   Z     VCM   T8    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xdio8   d8    d8    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmir8   Z     d8    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* segment 9, as segment 0
xinp9   d9    tap   T9    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xinn9   Z     VCM   T9    VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xdio9   d9    d9    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmir9   Z     d9    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* segment 10, as segment 0
xinp10  d10   tap   T10   VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xinn10  Z     VCM   T10   VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xdio10  d10   d10   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmir10  Z     d10   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* segment 11, as segment 0
xinp11  d11   tap   T11   VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xinn11  Z     VCM   T11   VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xdio11  d11   d11   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmir11  Z     d11   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* segment 12, as segment 0
xinp12  d12   tap   T12   VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xinn12  Z     VCM   T12   VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xdio12  d12   d12   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmir12  Z     d12   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* segment 13, as segment 0
xinp13  d13   tap   T13   VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xinn13  Z     VCM   T13   VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xdio13  d13   d13   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmir13  Z     d13   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* segment 14, as segment 0
xinp14  d14   tap   T14   VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xinn14  Z     VCM   T14   VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xdio14  d14   d14   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmir14  Z     d14   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

* segment 15, as segment 0
xinp15  d15   tap   T15   VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xinn15  Z     VCM   T15   VSS sky130_fd_pr__nfet_01v8_lvt w=1.7 l=3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xdio15  d15   d15   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmir15  Z     d15   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=4 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58

.ends finosc_gm2
