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
   |   Z1 --+-- C1 5 pF                  Z2 --+-- C2 5 pF            |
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
| finosc_vcmbuf | class-AB buffer with DC-coupled translinear output | 19.7 | vcmbuf, stab |
| finosc_agc | AC-coupled peak detector, replica, PI error amplifier, triode across R1b, preset servo | 4.1 | agc |

The block currents were read from the block benches at tt with a 2 uA
reference, except that of finosc_vcmbuf, which was read before its output
stage was widened by a fifth. The core file `spice/finosc_core.spice` adds C1
and C2 (4.55 pF each), R1 (18.6 kohm, 85 % res_high_po by value) and the
hold switches, and `finosc_diba1` and `finosc_diba2` join each transconductor
to its buffer.

## 4 Results

RESULTS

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
designing, and `make tables` makes the gm/ID tables again.

The project needs `signoff`, the sign-off command installed on the machine,
together with ngspice and the SKY130 kit under `$PDK_ROOT`. Only a sign-off
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the open list in `signoff/pending`.
