* finosc drawn gm2 bench: describing function at code 55
* ---------------------------------------------------------------------------
* gm2.sp                 drawn gm2 and DAC at code 55, Z held at 1.0 V
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, bias and control pins
* ---------------------------------------------------------------------------

vsup    vdd      0 {vdd}
ibias   vdd      ibn 2u

* Code 55 is 0110111, and the pins are fed through 1 kohm
vrange  rangesrc 0 {vdd}
vtrim0  trimsrc0 0 {vdd}
vtrim1  trimsrc1 0 {vdd}
vtrim2  trimsrc2 0 {vdd}
vtrim3  trimsrc3 0 0
vtrim4  trimsrc4 0 {vdd}
vtrim5  trimsrc5 0 {vdd}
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
* Drive and device under test
* ---------------------------------------------------------------------------
* Only the high-range figures of the full gm2 bench are kept, since the flat
* extracted DAC makes every analysis about fifteen times slower.

vinp    inpsrc   0 dc 1.0 ac 1 sin(1.0 0.1 1meg 0 0 0)
rinp    inpsrc   inp 100
vvcm    vcm      0 1.0
vz      z        0 1.0

xdac    vdd 0 ibn range trim0 trim1 trim2 trim3 trim4 trim5 trim6
+       t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 finosc_dac
xdut    vdd 0 inp vcm z
+       t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 finosc_gm2

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Small-signal gm2, divider and phase
* ---------------------------------------------------------------------------

ac lin 1 1k 1k
let gm2_ss_us = 1e6*real(i(vz))
echo "gm2_ss_us = $&gm2_ss_us"
set gss = "$&gm2_ss_us"

ac lin 1 1meg 1meg
let div_gain = mag(v(xdut.tap)/v(inp))
let div_phase_deg = 180/pi*ph(v(xdut.tap)/v(inp))
let gm2_lag_deg = -180/pi*ph(i(vz))
echo "div_gain = $&div_gain"
echo "div_phase_deg = $&div_phase_deg"
echo "gm2_lag_deg = $&gm2_lag_deg"

* ---------------------------------------------------------------------------
* Describing function at 100 mV
* ---------------------------------------------------------------------------
* Three whole periods after 2 us are kept, and the last sample is dropped so
* that the sums see no partial period.

tran 1n 5u 2u 1n
linearize i(vz)
let last = length(time) - 2
let phi = 2*pi*1e6*time[0,last]
let iz  = i(vz)[0,last]
let gm2_df_us = 1e6*2*mean(iz*sin(phi))/0.1
let df_ratio = gm2_df_us/$gss
echo "gm2_df_us = $&gm2_df_us"
echo "df_ratio = $&df_ratio"
.endc

.end
