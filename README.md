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

## 2 Results

RESULTS

## 3 Use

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
