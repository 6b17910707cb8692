# finosc

finosc is a sine-excitation oscillator IP on SKY130 for a capacitive-sensor
interface chip. It delivers a trimmed 1.000 MHz sine of 100 mV peak on its
high range and 250 kHz on its low range, so one die serves short and long
sensor cables. The core is a two-integrator oscillator of two voltage
differencing, differential input buffered amplifiers (VD-DIBAs) with grounded
MIM capacitors. Range and trim act only on gm2, which tunes the tone without
disturbing the condition of oscillation, and an amplitude loop turns on a
triode beside R1 to hold the output at 100 mV.

## 1 Block diagram

```
                 VREF   EN  HOLD                 RANGE  TRIM[6:0]
                   |     |    |                    |       |
              +----+-----+----+----+          +----+-------+----+
              |   finosc_bias      |--IBDAC-->|   finosc_dac    |
              | beta multiplier,   |          | squared trim,   |
              | VREF divider, hold |          | 16 segment tails|
              +--+------+-----+----+          +--------+--------+
       vcm_q, VTOP  holdi   IB1..IB6                   | T0..T15
                 |              |                       v
   +-------------+--------------+-----------------------+-----------+
   |                                                                 |
   |   finosc_diba1                      finosc_diba2                |
   |   gm1: Z1 - W2 -> Z1                gm2: W1/2 - vcm -> Z2       |
   |   buf: W1 = (Z1 + vcm_q)/2          buf: W2 = (Z2 + vcm_q)/2 ---+--> OUTQ
   |        |                                 |                      |
   |   Z1 --+-- C1 4.40 pF               Z2 --+-- C2 4.40 pF         |
   |        +-- R1a --X-- R1b --tap-- R1b -- vcm <-- finosc_vcmbuf   |
   |                  |          |                                   |
   |             finosc_agc: triode X to vcm, gate network on tap,   |
   |             crest detector on OUT timed from OUTQ               |
   |                                                                 |
   |   finosc_bufo: OUT = (Z1 + vcm_q)/2, outside the loop ----------+--> OUT
   +-----------------------------------------------------------------+
```

## 2 Pins

The core `finosc_core` has the pins listed in the following table.

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | analog supply |
| VREF | input | 1.200 V, 2.5 uA | reference from the chip's bandgap, sets vcm_q and the amplitude target |
| EN | input | CMOS | high enables the bias, and the hold releases once the bias has settled |
| HOLD | input | CMOS | high holds Z2 at the kick level and Z1 at vcm, and parks the amplitude loop |
| RANGE | input | CMOS | high selects 1 MHz (16 segments), low selects 250 kHz (1 segment) |
| TRIM[6:0] | input | CMOS | trim code, binary, nominal 55 |
| OUT | output | vcm_q +- 100 mV | tone, into 10 pF and 100 kohm to VSS |
| OUTQ | output | vcm_q +- 100 mV high, +- 25 mV low | quadrature tone inside the oscillator loop, for observation only, to be left unloaded as in every figure |

## 3 Blocks

Each block is a hand-written SPICE subcircuit in `spice/`, sized from the
gm/ID tables in `sizing/tables`, which `sizing/gmid_sweep.py` generates from
the kit's models. The following table lists the blocks.

| block | function | drawn |
|---|---|---|
| finosc_gm1 | nfet_01v8_lvt pair degenerated between two 28 uA tails, cascoded pfet_01v8_lvt mirror | yes |
| finosc_gm2 | 16 equal segments, each a pair with its own 1 by 4 um mirror and tail, compensated 2:1 divider | yes |
| finosc_buf | two-stage differential-difference buffer, Miller compensated, two instances | yes |
| finosc_bufo | output buffer of the same form for 10 pF and 100 kohm | no |
| finosc_dac | two cascaded binary-weighted DACs sharing TRIM, offset 120, 16 segment tails | yes |
| finosc_bias | beta multiplier at gm/ID 20, start-up, VREF divider, hold timer, seven 2 uA outputs | no |
| finosc_vcmbuf | class-AB buffer with DC-coupled translinear output | no |
| finosc_agc | crest detector with replica, PI error amplifier, clip paths, park clamp, triode across R1b | no |

The core file `spice/finosc_core.spice` adds C1 and C2 (4.40 pF each), R1
from `spice/finosc_r1.spice` (18.6 kohm, 85 % res_high_po by value, R1b at
0.42 of it with a tap at 0.565 of R1b) and the hold switches, and `finosc_diba1` and `finosc_diba2` join
each transconductor to its buffer.

## 4 Amplitude loop

The loop starts every die from growth and only adds loss. While held, the
triode gate is parked 100 mV beyond the diode level of one of its own
fingers at 130 nA, so the parked triode adds almost nothing at Z1 and the
tone grows on release at every corner. On the high range the integrator's
lower plate sits on VREF while held and moves to the R1b tap on release, so
the loop starts about 200 mV (VREF less vcm) below the park, nearer its
settled level, at every corner. A source follower at 4 uA tracks OUT
through a 5 pF coupling capacitor. Its track capacitor follows it from
trough to crest, and from crest to trough the crest is handed to a 0.5 pF
transfer capacitor at the gate of the error amplifier. The crest instants
come from OUTQ against its own mean, which a transmission gate presets to
OUTQ while held. A replica follower at the target VTOP runs through matched
switches and capacitors, so the follower's Vgs and the switches' charge
cancel. The held level is fresh every period and never droops.

The error amplifier is a folded pair whose tail sets the gain, about 100 nA
on the high range and 4.8 nA on the low range at tt. While held, a wake
branch charges its common node and mirror gates, which its nA tail alone
took about 100 us to do. It drives the triode gate
through a series resistor (0.55 Mohm high, 2.4 Mohm low) into a 14 pF
integrator, which makes it proportional plus integral. The gate is clamped
between its park and VSS. Two continuous-time clip paths act within a cycle
when OUT's crest or trough passes 150 % of the target (120 % for the crest
on the high range), because sampled crests misread once gm1 compresses.
On the high range the crest clip pulls the gate itself, by at most about
0.5 uA, so that an overshoot cannot take the gate to VSS and stop the tone.
Missing-crest timers close both switches if no crest has come for about
10 us. On the low range the clip drains the whole excess into the integrator
under a cascode cap, either clip side raises a flag that mutes the
amplifier's sourcing side, and a second pair on the held levels lands the
gate near its settled level once the flag has dropped. The gate network
takes 0.567 of the triode's drain-source swing, from two capacitors and
from the R1b tap to which the integrator returns, which cancels most of the
triode's second harmonic.

## 5 Drawn blocks

gm1, gm2, the core buffer and the DAC are drawn by `layout/finosc_layout.py`,
one gdstk function a block, which places the kit's devices and wires them in
rows with metal tracks between. gm1's pair and every gm2 segment's pair are
common-centroid with dummies, the mirrors are interdigitated and the DAC's
units form a common-centroid array closed by dummies. CI draws the GDS from
the script before the sign-off, and each block has a configuration of kind
analog (`signoff/finosc_gm1.toml` and the others) that runs DRC, LVS,
extraction and one row on the extracted block. Magic lists every finger of
a device as its own instance, so `layout/merge_parallel.py` folds the
extracted netlists into m=N mult=N lines for the whole-circuit benches.

## 6 Results

Every figure below comes from one sign-off run, `.ci/run` on a clean clone
of commit ad08c4a with an empty HOME, at the corners tt (1.8 V, 27 C),
slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot
(ff, 1.98 V, 85 C, low), with ten fixed-seed mismatch samples where a row
asks for them. The whole-circuit benches (osc, range, rangeswitch, agcstep,
headroom, pushing, trim) ran with the extracted gm1, gm2 and core buffers
and the other blocks as schematics. The block rows of gm1, gm2 and the core
buffer come from their extracted netlists, and the DAC rows from its
schematic. No figure comes from a model. Each entry gives the worst corner,
or the corner that failed, as listed in the following table.

| figure | limit | result | corner | view |
|---|---|---|---|---|
| untrimmed frequency at the nominal code, tt | 0.90 to 1.10 MHz | 1.003 MHz | tt | extracted core |
| untrimmed frequency over corners | 0.70 to 1.40 MHz | 0.795 to 1.246 MHz | slow_cold, fast_hot | extracted core |
| trimmed error at 27 C | +-1 % | -0.187 %, 0.119 % and 0.085 % at codes 54, 124 and 5 | tt | extracted core |
| drift from 27 C, trimmed | +-4 % | -3.22 % | tt | extracted core |
| trim span f(127)/f(0) | at least 1.667 | 1.687 | fast_hot | DAC schematic |
| largest trim step | at most 0.8 % | 0.745 %, 0.766 % under mismatch | slow_cold | DAC schematic |
| least trim step under mismatch | at least 0.1 % | 0.241 % | fast_hot | DAC schematic |
| range ratio at the nominal code | 0.2425 to 0.2575 | 0.2504 to 0.2541 | slow_cold, fast_hot | extracted core |
| range ratio under mismatch | each sample in limits | 0.2505 to 0.2537 in 9 samples, 1 without a tone | tt | extracted core |
| amplitude, high range | 90 to 110 mV | 102.3 to 105.2 mV | fast_hot | extracted core |
| amplitude, high range, under mismatch | each sample in limits | 102.3 to 106.7 mV | tt | extracted core |
| amplitude, low range | 90 to 110 mV | 99.7 to 102.4 mV | slow_cold | extracted core |
| amplitude, low range, under mismatch | each sample in limits | 99.9 to 106.1 mV in 9 samples, 1 without a tone | tt | extracted core |
| THD, high range | at most 2 % | 1.61 % | fast_hot | extracted core |
| THD, high range, stretch goal | at most 0.5 % | 1.24 to 1.61 %, missed | every corner | extracted core |
| THD, low range | at most 2 % | 1.41 and 1.21 %, 3.03 % missed | tt, fast_hot, slow_cold | extracted core |
| THD, low range, tt at 1.62 V, 27 and 85 C | at most 2 % | 1.90 and 1.89 % | tt | extracted core |
| THD, high range, fast process at 1.62 V and 85 C | at most 2 % | 1.87 % | fast_hot | extracted core |
| start-up, high range | at most 50 us | 28.3 us | tt | extracted core |
| start-up, high range, tt at 1.62 V and 85 C | at most 50 us | 30.8 us | tt | extracted core |
| start-up, high range, slow process at 1.98 V and -40 C | at most 50 us | 40.0 us | slow_cold | extracted core |
| start-up, low range | at most 200 us | 163.0 us | slow_cold | extracted core |
| range ratio at the recorded code | 0.2425 to 0.2575 | 0.2509 to 0.2540 | slow_cold, fast_hot | extracted core |
| amplitude, high range, at the recorded code | 90 to 110 mV | 103.5 to 105.8 mV | slow_cold | extracted core |
| amplitude, low range, at the recorded code | 90 to 110 mV | 101.2 to 103.5 mV | slow_cold | extracted core |
| THD, high range, at the recorded code | at most 2 % | 1.46 % | fast_hot | extracted core |
| THD, low range, at the recorded code | at most 2 % | 1.41 and 1.70 %, 2.52 % missed | tt, fast_hot, slow_cold | extracted core |
| start-up, high range, at the recorded code | at most 50 us | 28.4 and 23.4 us, 51.0 us missed | tt, fast_hot, slow_cold | extracted core |
| start-up, high range, slow process, recorded code held at 85 C | at most 50 us | 51.0 us at 1.62 V (its 27 C run) and 47.2 us at 1.8 V, missed, and no figure at 1.98 V, where the trim command's low-range run loses its tone | slow_cold supplies at 85 C | extracted core |
| start-up, low range, at the recorded code | at most 200 us | 166.7 us | slow_cold | extracted core |
| envelope ripple | at most 2 % | 0.29 % | fast_hot | extracted core |
| supply current, high range | at most 300 uA | 218.6 uA | tt | extracted core |
| supply pushing | +-13.9 %/V | 9.19 %/V | tt | extracted core |
| least tail voltage | at least 150 mV | 192.9 and 220.7 mV, 126.8 mV missed | tt, fast_hot, slow_cold | extracted core |
| phase margin, output, core and vcm buffers | at least 45 deg | 57.9, 54.4 and 60.3 deg | fast_hot, fast_hot, tt | core buffer extracted |
| core buffer lag at 1 MHz | at most 3 deg | 2.67 deg | slow_cold | extracted |
| gm1 HD3 at 224 mV | at most 0.15 % | 0.142 % | fast_hot | extracted |
| gm2 describing function | at least 0.95 | 0.9505 | slow_cold | extracted |
| triode span at Z1 | at least 30 uS | 31.7 uS | slow_cold | schematic |
| settled triode gate place, high and low range | 0.05 to 0.75 | 0.262 to 0.381 and 0.184 to 0.330 | fast_hot, slow_cold | extracted core |
| target step overshoot, high and low range | at most 30 % | 27.9 % and 3.2 % | slow_cold, tt | extracted core |
| target step settling, high and low range | at most 50 and 200 us | 19.1 and 91.4 us | slow_cold, tt | extracted core |
| second and third harmonic on vcm, low range | at most 0.2 mV | 0.118 and 0.073 mV | fast_hot, slow_cold | extracted core |
| harmonics on vcm, vcm buffer alone | at most 0.2 mV | 0.080 mV | fast_hot, slow_cold | schematic |
| settling after a range change, high to low | at most 200 us | 128.2 us | slow_cold | extracted core |
| settling after a range change, low to high | at most 50 us | 31.7 us | slow_cold | extracted core |
| OUT off its mean at the end of a range-change hold | at most 10 mV | 21.6 to 127.0 mV, missed | slow_cold | extracted core |
| bias start-up | at most 10 us | 0.99 us | slow_cold | schematic |

The open items, each with its reason, are listed in `signoff/pending`, which
CI prints. The low range's THD misses at slow_cold, where the triode works
near weak inversion and gm2's offset, which follows the supply, puts a DC
voltage across it. The DIBA2 core buffer's tail falls to 126.8 mV at the
trough of the high-range tone there. At the code that the slow process
records at 1.62 V the high range settles 1 us late at 27 C, where the
envelope sits near 150 mV after the first overshoot and the error amplifier
carries the triode gate down at about 1 mV/us. At 1.98 V and 85 C on the
slow process the low range at the recorded code loses its tone, so the trim
command gives no figure there, although the high range at that code starts
in 45.6 us (osc bench, run by itself on ad08c4a). One low-range mismatch sample at tt
loses its tone, and the state of OUT after a range-change hold is missed.
The control logic, the behavioural model and two of the planted faults are
not built yet.

The drawn blocks each pass their own sign-off (DRC, LVS, extraction and one
row on the extracted block) in the same run. Their areas are listed in the
following table.

| block | configuration | row on the extracted block | area (um2) | verdict |
|---|---|---|---|---|
| finosc_gm1 | signoff/finosc_gm1.toml | gm1_hd3, and the planted layout fault | 15752 | SIGNOFF PASS |
| finosc_gm2 | signoff/finosc_gm2.toml | gm2_describing | 15451 | SIGNOFF PASS |
| finosc_buf | signoff/finosc_buf.toml | core_buffer_lag | 11117 | SIGNOFF PASS |
| finosc_dac | signoff/finosc_dac.toml | trim_span | 187960 | SIGNOFF PASS |

![gm1](doc/plots/layout_gm1.png)

![gm2](doc/plots/layout_gm2.png)

![core buffer](doc/plots/layout_buf.png)

![DAC](doc/plots/layout_dac.png)

## 7 Run times

The CPU time of each bench at tt, one ngspice thread and one run, is given
in the following table. It was measured with `/usr/bin/time` around
`signoff sim signoff/finosc.toml BENCH --corner tt --samples 0` with the
extracted gm1, gm2 and core buffers, on commit 999e319 for the block benches
and on commit 567644c for the whole-circuit ones, while a sign-off run and a
sweep shared the machine, so they read high. The trim figure is from a run
with every block as schematic, before the loop's last changes.

| bench | runs at tt | CPU (s) |
|---|---|---|
| osc | one transient, 120 us | 73 |
| range | 120 us high and 320 us low | 261 |
| rangeswitch | a settled tone, then 300 us and 340 us with a range change | 386 |
| agcstep | four target steps, codes 0 and 127 on both ranges | 464 |
| headroom | operating points at three codes, then a trough on each range | 244 |
| pushing | the high range at 1.62 and 1.98 V | 217 |
| trim | twelve transients, up to four at once | 621 |
| dac | 128 transfer ramps | 47 |
| agc | triode control sweep and park | 37 |
| gm2 | describing function at three temperatures | 33 |
| vcmbuf | harmonics, DC load and recovery | 11 |
| gm1, buf, stab, bias | block transients and AC | 3 to 7 each |

CI on a clean clone of commit ad08c4a, with an empty HOME and the machine
otherwise idle, took 62 minutes and ended with SIGNOFF OPEN for finosc and
SIGNOFF PASS for the four drawn blocks, and it gave section 6. Its trim
bench also ran the slow process at 85 C at each of the three supplies
beside the other benches.

## 8 Use

Two commands do all the set-up on a fresh machine and then run. The first
runs the main job, the whole oscillator at the typical corner from enable,
and prints its frequency, amplitude and THD. The second passes the tests,
which are the measurement code's own cases, the drawing of the GDS and its
extraction, and then the whole sign-off of every configuration in
`signoff/`.

```
make main
make test
```

`make bench BENCH=range CORNER=slow_cold` runs one bench at one corner while
designing, `make layout` draws and extracts the four blocks, `make tables`
makes the gm/ID tables again, and `make plots` draws the curves in
`doc/plots` from the last sign-off run. `make crossings` and `make mismatch`
are the long sweeps outside CI, and each writes its table into `doc/`.

The project needs `signoff`, the sign-off command installed on the machine,
together with ngspice, Magic, Netgen, KLayout and the SKY130 kit under
`$PDK_ROOT`. The last line of a sign-off run is its verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failing item is on the
open list in `signoff/pending`, and SIGNOFF FAIL means that one is not.

## 9 Start-up and range change

At enable the bias settles within 1 us and holds the core for a further
3 us. While held, Z1 is tied to vcm, Z2 to the kick level 50 mV above vcm_q
and the triode gate to its park. On release the high-range integrator steps
about 200 mV down, the tone grows from nearly the full excess conductance of
gm1 over R1 and overshoots, and the clip paths and the
error amplifier bring it to the target, as the curve below shows. A range
change must be held. The benches hold for 1.5 us on each side of it, 96
cycles of the 32 MHz control clock in all, which is the hold that
finosc_ctrl will give. The hold switches kick vcm and the kick level by
charge sharing, and OUT is still 21.6 to 127.0 mV from its settled mean at the end of
that hold, against the 10 mV of the switch_hold_parked row.

![High range from enable at tt](doc/plots/startup_high.png)

![Settled tone on both ranges at tt](doc/plots/ranges.png)

![Trim law at three corners](doc/plots/trim_law.png)

The plots are generated by `doc/plots/make_plots.py` from the sign-off run
of commit ad08c4a.

## 10 Supply pushing

The tone moves 9.15 %/V of supply at tt between 1.62 and 1.98 V (pushing
bench, sign-off run of commit 567644c). It comes from the bias. The bias
bench at tt on commit 999e319 gives 1.935 uA at 1.62 V and 2.069 uA at 1.98
V from each output, 19 %/V, because the drain-source voltage of each pfet
output mirror follows VDD. gm2's segments run in weak inversion, so gm2
follows its tail current and the tone follows the square root of gm2, which
accounts for about 9.5 %/V, close to all of it. A code trimmed at one supply
therefore stays within the +-5 % band over the whole supply range, but
cascoded bias outputs would be needed for a tighter one.
