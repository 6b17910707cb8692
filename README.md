# finosc

finosc is a sine-excitation oscillator IP on SKY130 for a capacitive-sensor
interface chip. It delivers a trimmed 1.000 MHz sine of 100 mV peak on its
high range and 250 kHz on its low range, so one die serves short and long
sensor cables. The core is a two-integrator oscillator of two voltage
differencing, differential input buffered amplifiers (VD-DIBAs) with grounded
MIM capacitors. Range and trim act only on gm2, which tunes the tone without
disturbing the condition of oscillation, and an amplitude loop trims a triode
beside R1 to hold the output at 100 mV.

## 1 Block diagram

```
                 VREF   EN  HOLD                 RANGE  TRIM[6:0]
                   |     |    |                    |       |
              +----+-----+----+----+          +----+-------+----+
              |   finosc_bias      |--IBDAC-->|   finosc_dac    |
              | beta multiplier,   |          | squared trim,   |
              | VREF divider, hold |          | 16 segment tails|
              +--+------+-----+----+          +--------+--------+
             vcm_q   holdi   IB1..IB6                   | T0..T15
                 |              |                       v
   +-------------+--------------+-----------------------+-----------+
   |                                                                 |
   |   finosc_diba1                      finosc_diba2                |
   |   gm1: Z1 - W2 -> Z1                gm2: W1/2 - vcm -> Z2       |
   |   buf: W1 = (Z1 + vcm_q)/2          buf: W2 = (Z2 + vcm_q)/2 ---+--> OUTQ
   |        |                                 |                      |
   |   Z1 --+-- C1 4.55 pF               Z2 --+-- C2 4.55 pF         |
   |        +-- R1a --X-- R1b -- vcm <-- finosc_vcmbuf <-- vcm_q     |
   |                  |                                              |
   |             finosc_agc (triode X to vcm, peak detector on OUT)  |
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
| HOLD | input | CMOS | high holds Z2 at the kick level and Z1 at vcm, and presets the amplitude loop |
| RANGE | input | CMOS | high selects 1 MHz (16 segments), low selects 250 kHz (1 segment) |
| TRIM[6:0] | input | CMOS | trim code, binary, nominal 55 |
| OUT | output | vcm_q +- 100 mV | tone, into 10 pF and 100 kohm to VSS |
| OUTQ | output | vcm_q +- 100 mV high, +- 25 mV low | quadrature tone, unloaded |

## 3 Blocks

Each block is a hand-written SPICE subcircuit in `spice/`, sized from the
gm/ID tables in `sizing/tables`, which `sizing/gmid_sweep.py` generates from
the kit's models. The following table lists the blocks with their current at
the typical corner from their block benches.

| block | function | current (uA) | bench |
|---|---|---|---|
| finosc_gm1 | nfet_01v8_lvt pair degenerated between two 28 uA tails, cascoded pfet_01v8_lvt mirror | 59.3 | gm1 |
| finosc_gm2 | 16 equal segments, each a pair with its own mirror and tail, compensated 2:1 divider | 14.3 | gm2 |
| finosc_buf | two-stage differential-difference buffer, Miller compensated, two instances | 15.1 each | buf, stab |
| finosc_bufo | output buffer of the same form for 10 pF and 100 kohm | 50.5 | buf, stab |
| finosc_dac | two cascaded binary-weighted DACs sharing TRIM, offset 115, 16 segment tails | 8.7 | dac |
| finosc_bias | beta multiplier at gm/ID 20, start-up, VREF divider, hold timer, seven 2 uA outputs | 18.0 | bias |
| finosc_vcmbuf | class-AB buffer with DC-coupled translinear output | 22.2 | vcmbuf, stab |
| finosc_agc | AC-coupled peak detector, replica, PI error amplifier, triode across R1b, preset servo | 5.1, and 2.1 from vcm | agc |

The block currents were read from the block benches at tt with a 2 uA
reference. Those of finosc_vcmbuf and finosc_agc come from the timing runs of
commit ed79945, the others from the block benches run while each block was
designed, on the same circuits. The core file `spice/finosc_core.spice` adds C1
and C2 (4.55 pF each), R1 (18.6 kohm, 85 % res_high_po by value) and the
hold switches, and `finosc_diba1` and `finosc_diba2` join each transconductor
to its buffer.

## 4 Results

Every figure below comes from one sign-off run, `signoff run
signoff/finosc.toml` on the schematics of commit ed79945, at the corners tt
(1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high)
and fast_hot (ff, 1.98 V, 85 C, low), with ten fixed-seed mismatch samples at
tt where a row asks for them. Each entry gives the worst corner. No block is
drawn yet, so no figure comes from an extracted layout, and no figure comes
from a model.

| figure | limit | result | corner |
|---|---|---|---|
| untrimmed frequency at the nominal code, tt | 0.90 to 1.10 MHz | 1.010 MHz | tt |
| untrimmed frequency over corners | 0.70 to 1.40 MHz | 0.792 to 1.290 MHz | slow_cold, fast_hot |
| trimmed error at 27 C | +-1 % | 0.34 % (codes 123, 53 and 3) | fast_hot |
| trimmed error at -40 C and 85 C | +-5 % | 3.62 % | slow_cold |
| drift from 27 C, trimmed | +-4 % | 3.12 % | tt |
| trim span f(127)/f(0) | at least 1.667 | 1.693 | fast_hot |
| largest trim step | at most 0.8 % | 0.774 % | slow_cold |
| range ratio at the nominal code | 0.2425 to 0.2575 | 0.2479 | fast_hot |
| range ratio at the recorded code | 0.2425 to 0.2575 | 0.2483 | fast_hot |
| amplitude, high range | 90 to 110 mV | 92.8 mV | slow_cold |
| amplitude, low range | 90 to 110 mV | 103.6 mV | fast_hot |
| THD, high range | at most 2 % | 1.08 % | fast_hot |
| THD, low range, nominal code | at most 2 % | 1.91 % | fast_hot |
| THD, low range, recorded code | at most 2 % | 2.69 %, missed | fast_hot |
| start-up, high range | at most 50 us | 42.3 us | slow_cold |
| start-up, low range | at most 200 us | 81.7 us | fast_hot |
| envelope ripple | at most 2 % | 0.12 % | slow_cold |
| supply current, high range | at most 300 uA | 202.6 uA | tt |
| least tail voltage, at rest and at the trough | at least 150 mV | 239 mV | slow_cold |
| phase margin, output buffer | at least 45 deg | 55.1 deg | fast_hot |
| phase margin, core buffer | at least 45 deg | 49.3 deg | fast_hot |
| phase margin, vcm buffer | at least 45 deg | 55.2 deg | slow_cold |
| bias start-up | at most 10 us | 0.99 us | slow_cold |
| second and third harmonic on vcm, low range | at most 0.2 mV | 0.125 and 0.071 mV | fast_hot, slow_cold |
| settling after a range change, high to low | at most 200 us | 36.8 us | slow_cold |
| settling after a range change, low to high | at most 50 us | 39.4 us | slow_cold |
| amplitude, range ratio under mismatch | each sample in limits | 1 and 3 of 10 samples lose the tone, missed | tt |

The CPU time of each bench at tt, one thread and one run, is given in the
following table. It was measured with `/usr/bin/time` around `signoff sim
signoff/finosc.toml BENCH --corner tt --samples 0 -j 1` at commit ed79945.

| bench | runs at tt | CPU (s) |
|---|---|---|
| osc | one transient, 120 us | 44 |
| range | 120 us high and 320 us low | 67 |
| rangeswitch | 41 us, then 300 us and 340 us with a range change | 111 |
| headroom | six operating points, 120 us high and 320 us low | 68 |
| trim | twelve transients of 120 us and one of 320 us | 611 |
| dac | 128 transfer ramps | 37 |
| gm2 | describing function at three temperatures | 30 |
| vcmbuf | harmonics, DC load and recovery | 15 |
| agc | triode control sweep and preset | 12 |
| bias, buf, gm1, stab | block transients and AC | 1 to 4 each |

The longest single transient, the 320 us low-range run, takes under a minute
and a half, well inside the 3 minutes allowed for one transient.

The open items, each with its reason, are listed in `signoff/pending`, which
CI prints. The ones that concern the circuit are the amplitude loop's
tolerance of mismatch, the low-range THD at the code recorded at fast_hot,
the recovery of vcm and VKICK within a range-change hold, and the span of the
triode. The control logic, the behavioural model, the layout and the planted
faults are not built yet.

## 5 Use

Two commands do all the set-up on a fresh machine and then run. The first
runs the main job, the whole oscillator at the typical corner from enable,
and prints its frequency, amplitude and THD. The second passes the tests,
which are the measurement code's own cases followed by the whole sign-off.

```
make main
make test
```

`make bench BENCH=range CORNER=slow_cold` runs one bench at one corner while
designing, `make tables` makes the gm/ID tables again, and `make plots` draws
the curves in `doc/plots` from the last sign-off run.

The project needs `signoff`, the sign-off command installed on the machine,
together with ngspice and the SKY130 kit under `$PDK_ROOT`. Only a sign-off
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the open list in `signoff/pending`.

## 6 Start-up and range change

At enable the bias settles within 1 us and holds the core for a further 3 to
6 us. While held, Z1 is tied to vcm, Z2 to the kick level 50 mV above vcm_q,
the triode gate to the preset of the amplitude loop and the hold capacitor to
the target. On release the high-range tone starts at about a quarter of its
amplitude and overshoots to about twice it before the loop settles, as the
curve below shows. OUT also rises to about 1.6 V for a fraction of a
microsecond while the output buffer wakes. A range change must be held, and
the bench holds for 1 us around it. That is shorter than the 2 us that vcm
and VKICK need to recover from the charge that the hold switches share, so a
longer hold is needed from the control logic.

![High range from enable at tt](doc/plots/startup_high.png)

![Settled tone on both ranges at tt](doc/plots/ranges.png)

![Trim law at three corners](doc/plots/trim_law.png)

The plots are generated by `doc/plots/make_plots.py` from the sign-off run of
commit ed79945.
