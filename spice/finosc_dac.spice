* ---------------------------------------------------------------------------
* finosc_dac.spice       squared trim DAC and gm2 segment tails
* ---------------------------------------------------------------------------
.subckt finosc_dac VDD VSS IBN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15

* ---------------------------------------------------------------------------
* Control inverters
* ---------------------------------------------------------------------------
* Minimum inverters give each bit its complement and a buffered true copy.
* The largest load is 64 switch gates, about 40 fF.

xinv0n  trimb0 TRIM0  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv0p  trimb0 TRIM0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf0n  trimt0 trimb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf0p  trimt0 trimb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1n  trimb1 TRIM1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p  trimb1 TRIM1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf1n  trimt1 trimb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1p  trimt1 trimb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2n  trimb2 TRIM2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p  trimb2 TRIM2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf2n  trimt2 trimb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf2p  trimt2 trimb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3n  trimb3 TRIM3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3p  trimb3 TRIM3  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf3n  trimt3 trimb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf3p  trimt3 trimb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv4n  trimb4 TRIM4  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4p  trimb4 TRIM4  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf4n  trimt4 trimb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf4p  trimt4 trimb4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv5n  trimb5 TRIM5  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv5p  trimb5 TRIM5  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf5n  trimt5 trimb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf5p  trimt5 trimb5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv6n  trimb6 TRIM6  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv6p  trimb6 TRIM6  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf6n  trimt6 trimb6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf6p  trimt6 trimb6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvrn  rangeb RANGE  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvrp  rangeb RANGE  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbufrn  ranget rangeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufrp  ranget rangeb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---------------------------------------------------------------------------
* First DAC, I1 = IBN (120 + code) / 120
* ---------------------------------------------------------------------------
* Each unit is an nfet with its own source switch, so every unit, the diode's
* included, sees the same switch drop. The self-biased cascodes hold the unit
* drains of the diode and of the outputs at one voltage, because a drain
* mismatch that follows temperature would show up as frequency drift.
*
* The units are sized from the kit's threshold mismatch. At tens of nA a unit
* stays in weak inversion at any length, so only its area sets its match, and
* the same area loads the gate lines that the DAC must charge at enable. The
* nominal step at slow_cold is 0.74 % at code 0, which leaves little for
* mismatch at the low codes and at the carries into bits 3 to 5. The pfet
* units of the second DAC, whose threshold spread is 1.7 times the nfet's,
* therefore take 48 um2 against 24 um2, and with the start-up kick below the
* tails settle within 12 us of enable at slow_cold.

xcas1r  IBN     gate1   VSS      sky130_fd_pr__res_high_po w=0.69 l=211                                                    $ 100 kohm, 0.2 V at 2 uA
xcas1d  gate1   IBN     diode1  VSS sky130_fd_pr__nfet_01v8_lvt w=10  l=1 nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58 m=1    $ gm/ID 22 at 2 uA, Vgs below the units'
xcas1o  ref2    IBN     sum1    VSS sky130_fd_pr__nfet_01v8_lvt w=10  l=1 nf=1 ad=2.9    as=2.9    pd=20.58 ps=20.58 m=2 mult=2    $ 2 to 4.3 uA at the diode side's density

xu1d    diode1  gate1   src1d   VSS sky130_fd_pr__nfet_01v8     w=2   l=12 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=120 mult=120  $ 24 um2, 1.7 % a unit at tt and 2.0 % at slow_cold, 13 to 21 nA
xs1d    src1d   VDD     VSS     VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=120 mult=120  $ unit switch, always on
xu1f    sum1    gate1   src1f   VSS sky130_fd_pr__nfet_01v8     w=2   l=12 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=120 mult=120  $ offset b = 120 units
xs1f    src1f   VDD     VSS     VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=120 mult=120
* bit k, 2^k units
xu10    sum1    gate1   src10   VSS sky130_fd_pr__nfet_01v8     w=2   l=12 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=1
xs10    src10   trimt0  VSS     VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xu11    sum1    gate1   src11   VSS sky130_fd_pr__nfet_01v8     w=2   l=12 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=2 mult=2
xs11    src11   trimt1  VSS     VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xu12    sum1    gate1   src12   VSS sky130_fd_pr__nfet_01v8     w=2   l=12 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=4 mult=4
xs12    src12   trimt2  VSS     VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xu13    sum1    gate1   src13   VSS sky130_fd_pr__nfet_01v8     w=2   l=12 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=8 mult=8
xs13    src13   trimt3  VSS     VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xu14    sum1    gate1   src14   VSS sky130_fd_pr__nfet_01v8     w=2   l=12 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=16 mult=16
xs14    src14   trimt4  VSS     VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xu15    sum1    gate1   src15   VSS sky130_fd_pr__nfet_01v8     w=2   l=12 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=32 mult=32
xs15    src15   trimt5  VSS     VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
xu16    sum1    gate1   src16   VSS sky130_fd_pr__nfet_01v8     w=2   l=12 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=64 mult=64
xs16    src16   trimt6  VSS     VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64

* ---------------------------------------------------------------------------
* Second DAC, I2 = I1 (120 + code) / 175
* ---------------------------------------------------------------------------
* Mirror of the first, with pfet units switched at VDD. The units are
* pfet_01v8 and the cascodes pfet_01v8_lvt in wells tied to their sources,
* and the difference in threshold holds the unit drains 0.3 V or more below
* VDD. A bias resistor as in the first DAC would not do here, because the
* pfet_01v8_lvt Vsg falls to 0.25 V at fast_hot, below the drop of a resistor
* that carries I1.

xcas2d  ref2    ref2    diode2  diode2 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4   $ gm/ID 19 at 3 uA
xcas2o  tailref ref2    sum2    sum2   sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4   $ same as xcas2d, 1.3 to 6.2 uA

xu2d    diode2  ref2    src2d   VDD sky130_fd_pr__pfet_01v8     w=4   l=12 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  m=175 mult=175  $ 48 um2, 2.1 % a unit at tt and 2.5 % at slow_cold, 9 to 26 nA
xs2d    src2d   VSS     VDD     VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=175 mult=175  $ unit switch, always on
xu2f    sum2    ref2    src2f   VDD sky130_fd_pr__pfet_01v8     w=4   l=12 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  m=120 mult=120  $ offset b = 120 units
xs2f    src2f   VSS     VDD     VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=120 mult=120
* bit k, 2^k units
xu20    sum2    ref2    src20   VDD sky130_fd_pr__pfet_01v8     w=4   l=12 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  m=1
xs20    src20   trimb0  VDD     VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xu21    sum2    ref2    src21   VDD sky130_fd_pr__pfet_01v8     w=4   l=12 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  m=2 mult=2
xs21    src21   trimb1  VDD     VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xu22    sum2    ref2    src22   VDD sky130_fd_pr__pfet_01v8     w=4   l=12 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  m=4 mult=4
xs22    src22   trimb2  VDD     VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xu23    sum2    ref2    src23   VDD sky130_fd_pr__pfet_01v8     w=4   l=12 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  m=8 mult=8
xs23    src23   trimb3  VDD     VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xu24    sum2    ref2    src24   VDD sky130_fd_pr__pfet_01v8     w=4   l=12 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  m=16 mult=16
xs24    src24   trimb4  VDD     VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xu25    sum2    ref2    src25   VDD sky130_fd_pr__pfet_01v8     w=4   l=12 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  m=32 mult=32
xs25    src25   trimb5  VDD     VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
xu26    sum2    ref2    src26   VDD sky130_fd_pr__pfet_01v8     w=4   l=12 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  m=64 mult=64
xs26    src26   trimb6  VDD     VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64

* ---------------------------------------------------------------------------
* Segment tails, each 0.3 I2
* ---------------------------------------------------------------------------
* The diode and every tail are built of the same unit and switch, ten and
* three of them. RANGE low opens the switches of T1 to T15.

xtrd    tailref tailref srctr   VSS sky130_fd_pr__nfet_01v8     w=2   l=8  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=10 mult=10   $ 0.3 uA per unit at the nominal code, W/L 0.25
xstrd   srctr   VDD     VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58 as=0.58   pd=4.58  ps=4.58  m=10 mult=10   $ 1 mV drop at code 127

xt0     T0      tailref srct0   VSS sky130_fd_pr__nfet_01v8     w=2   l=8  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=3 mult=3    $ 0.4 to 1.86 uA, 48 um2 for 1 % between tails, 0.18 V compliance
xst0    srct0   VDD     VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58 as=0.58   pd=4.58  ps=4.58  m=3 mult=3    $ always on, matches the range switches
* T1 to T15, as T0 with their switches on RANGE
xt1     T1      tailref srct1   VSS sky130_fd_pr__nfet_01v8     w=2   l=8  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xst1    srct1   ranget  VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58 as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xt2     T2      tailref srct2   VSS sky130_fd_pr__nfet_01v8     w=2   l=8  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xst2    srct2   ranget  VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58 as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xt3     T3      tailref srct3   VSS sky130_fd_pr__nfet_01v8     w=2   l=8  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xst3    srct3   ranget  VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58 as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xt4     T4      tailref srct4   VSS sky130_fd_pr__nfet_01v8     w=2   l=8  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xst4    srct4   ranget  VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58 as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xt5     T5      tailref srct5   VSS sky130_fd_pr__nfet_01v8     w=2   l=8  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xst5    srct5   ranget  VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58 as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xt6     T6      tailref srct6   VSS sky130_fd_pr__nfet_01v8     w=2   l=8  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xst6    srct6   ranget  VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58 as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xt7     T7      tailref srct7   VSS sky130_fd_pr__nfet_01v8     w=2   l=8  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xst7    srct7   ranget  VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58 as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xt8     T8      tailref srct8   VSS sky130_fd_pr__nfet_01v8     w=2   l=8  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xst8    srct8   ranget  VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58 as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xt9     T9      tailref srct9   VSS sky130_fd_pr__nfet_01v8     w=2   l=8  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xst9    srct9   ranget  VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58 as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xt10    T10     tailref srct10  VSS sky130_fd_pr__nfet_01v8     w=2   l=8  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xst10   srct10  ranget  VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58 as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xt11    T11     tailref srct11  VSS sky130_fd_pr__nfet_01v8     w=2   l=8  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xst11   srct11  ranget  VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58 as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xt12    T12     tailref srct12  VSS sky130_fd_pr__nfet_01v8     w=2   l=8  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xst12   srct12  ranget  VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58 as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xt13    T13     tailref srct13  VSS sky130_fd_pr__nfet_01v8     w=2   l=8  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xst13   srct13  ranget  VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58 as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xt14    T14     tailref srct14  VSS sky130_fd_pr__nfet_01v8     w=2   l=8  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xst14   srct14  ranget  VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58 as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xt15    T15     tailref srct15  VSS sky130_fd_pr__nfet_01v8     w=2   l=8  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  m=3 mult=3
xst15   srct15  ranget  VSS     VSS sky130_fd_pr__nfet_01v8     w=2   l=0.15 nf=1 ad=0.58 as=0.58   pd=4.58  ps=4.58  m=3 mult=3

* ---------------------------------------------------------------------------
* Start-up kick
* ---------------------------------------------------------------------------
* At enable the second DAC's gate line starts at VDD, and I1 alone would take
* tens of microseconds to pull it down. Until the tail diode carries
* current, xsup holds kick high and xk2 pulls the line down. xk2e cuts the
* path while the bias is off, so the kick draws nothing in power-down.

xsup    kick    IBN     VDD     VDD sky130_fd_pr__pfet_01v8     w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 1 to 150 nA, far weaker than xsdet
xsdet   kick    tailref VSS     VSS sky130_fd_pr__nfet_01v8_lvt w=1   l=1  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ low threshold, on at the least tailref of 0.55 V
xk2     ref2    kick    kickmid VSS sky130_fd_pr__nfet_01v8     w=1   l=0.5 nf=1 ad=0.29  as=0.29   pd=2.58  ps=2.58    $ pulls ref2 down while kick is high
xk2e    kickmid IBN     VSS     VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.5 nf=1 ad=0.58  as=0.58   pd=4.58  ps=4.58    $ off with the bias

.ends finosc_dac
