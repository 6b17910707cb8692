* finosc drawn dac bench: trim span of gm2 at the end codes
* ---------------------------------------------------------------------------
* dac.sp                 drawn DAC and gm2 at codes 0 and 127, high range
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, bias and control pins
* ---------------------------------------------------------------------------

vsup    vdd      0 {vdd}

* A plain 2 uA reference stands in for the bias block, which has no layout.
* The span is a ratio of unit counts and barely moves with the reference.
ibias   vdd      ibn 2u

vrange  rangesrc 0 {vdd}
vtrim0  trimsrc0 0 0
vtrim1  trimsrc1 0 0
vtrim2  trimsrc2 0 0
vtrim3  trimsrc3 0 0
vtrim4  trimsrc4 0 0
vtrim5  trimsrc5 0 0
vtrim6  trimsrc6 0 0
rrange  rangesrc range 1k
rtrim0  trimsrc0 trim0 1k
rtrim1  trimsrc1 trim1 1k
rtrim2  trimsrc2 trim2 1k
rtrim3  trimsrc3 trim3 1k
rtrim4  trimsrc4 trim4 1k
rtrim5  trimsrc5 trim5 1k
rtrim6  trimsrc6 trim6 1k

* ---------------------------------------------------------------------------
* gm2 with its DAC, Z held at 1.0 V
* ---------------------------------------------------------------------------

* W1 at 100 mV peak and 1 MHz, as the core drives it
vinp    inpsrc   0 dc 1.0 sin(1.0 0.1 1meg 0 0 0)
rinp    inpsrc   inp 100
vvcm    vcm      0 1.0
vz      z        0 1.0

xdac    vdd 0 ibn range trim0 trim1 trim2 trim3 trim4 trim5 trim6
+       t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 finosc_dac
xdut    vdd 0 inp vcm z
+       t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 finosc_gm2

.control
set num_threads=1
let vhigh = @vsup[dc]

* ---------------------------------------------------------------------------
* Describing function at code 0, then at code 127
* ---------------------------------------------------------------------------
* Three whole periods after 2 us are kept, and the last sample is dropped so
* that the sums see no partial period. The frequency follows the square root
* of gm2, so the span is the root of the ratio.

tran 1n 5u 2u 1n
linearize i(vz)
let last = length(time) - 2
let phi = 2*pi*1e6*time[0,last]
let iz = i(vz)[0,last]
let gm2_code0_us = 1e6*2*mean(iz*sin(phi))/0.1
echo "gm2_code0_us = $&gm2_code0_us"
set low = "$&gm2_code0_us"

alter vtrim0 dc = vhigh
alter vtrim1 dc = vhigh
alter vtrim2 dc = vhigh
alter vtrim3 dc = vhigh
alter vtrim4 dc = vhigh
alter vtrim5 dc = vhigh
alter vtrim6 dc = vhigh
tran 1n 5u 2u 1n
linearize i(vz)
let last = length(time) - 2
let phi = 2*pi*1e6*time[0,last]
let iz = i(vz)[0,last]
let gm2_code127_us = 1e6*2*mean(iz*sin(phi))/0.1
let span_ratio = sqrt(gm2_code127_us/$low)
echo "gm2_code127_us = $&gm2_code127_us"
echo "span_ratio = $&span_ratio"
.endc

.end
