* finosc gm2 bench: describing function, distortion and divider
* ---------------------------------------------------------------------------
* gm2.sp                 gm2 and its DAC at code 55, Z held at 1.0 V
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

* W1 at 100 mV peak and 1 MHz, and vcm from a source in place of finosc_vcmbuf
vinp    inpsrc   0 dc 1.0 ac 1 sin(1.0 0.1 1meg 0 0 0)
rinp    inpsrc   inp 100
vvcm    vcm      0 1.0

* Z held at the common mode, and i(vz) is the current that gm2 delivers to Z
vz      z        0 1.0

xdac    vdd 0 ibn range trim0 trim1 trim2 trim3 trim4 trim5 trim6
+       t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 finosc_dac
xdut    vdd 0 inp vcm z
+       t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 finosc_gm2

.control
set num_threads=1
let vhigh = @vsup[dc]

* ---------------------------------------------------------------------------
* High range at the corner temperature
* ---------------------------------------------------------------------------

op
let idd_ua = -1e6*i(vsup)
let tail_rest_mv = 1e3*v(t0)
let offset_ua = 1e6*i(vz)
echo "idd_ua = $&idd_ua"
echo "tail_rest_mv = $&tail_rest_mv"
echo "offset_ua = $&offset_ua"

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

dc vz 0.95 1.05 0.05
let gz_us = 1e6*(i(vz)[0] - i(vz)[2])/0.1
echo "gz_us = $&gz_us"

* Three whole periods after 2 us are kept, and the last sample is dropped so
* that the sums see no partial period. The in-phase part of the fundamental
* is the describing function, and the quadrature part is printed beside it.
tran 1n 5u 2u 1n
linearize i(vz) v(t0)
let last = length(time) - 2
let phi = 2*pi*1e6*time[0,last]
let iz  = i(vz)[0,last]
let h1  = sqrt(mean(iz*sin(phi))^2   + mean(iz*cos(phi))^2)
let h2  = sqrt(mean(iz*sin(2*phi))^2 + mean(iz*cos(2*phi))^2)
let h3  = sqrt(mean(iz*sin(3*phi))^2 + mean(iz*cos(3*phi))^2)
let gm2_df_us = 1e6*2*mean(iz*sin(phi))/0.1
let gm2_quad_us = 1e6*2*mean(iz*cos(phi))/0.1
let df_ratio = gm2_df_us/$gss
let hd2_pct = 100*h2/h1
let hd3_pct = 100*h3/h1
let tail_min_mv = 1e3*vecmin(v(t0))
echo "gm2_df_us = $&gm2_df_us"
echo "gm2_quad_us = $&gm2_quad_us"
echo "df_ratio = $&df_ratio"
echo "hd2_pct = $&hd2_pct"
echo "hd3_pct = $&hd3_pct"
echo "tail_min_mv = $&tail_min_mv"
set dfhigh = "$&gm2_df_us"

* ---------------------------------------------------------------------------
* Low range at the corner temperature
* ---------------------------------------------------------------------------
* The low range is driven at its own 250 kHz, because the open tails couple
* a little of the tap into the tail gate line, in proportion to frequency.

alter vrange dc = 0
alter @vinp[sin] = [ 1.0 0.1 250k 0 0 0 ]
tran 4n 20u 8u 4n
linearize i(vz)
let last = length(time) - 2
let phi = 2*pi*250e3*time[0,last]
let iz  = i(vz)[0,last]
let gm2_low_df_us = 1e6*2*mean(iz*sin(phi))/0.1
let range_gm_ratio = gm2_low_df_us/$dfhigh
echo "gm2_low_df_us = $&gm2_low_df_us"
echo "range_gm_ratio = $&range_gm_ratio"

* ---------------------------------------------------------------------------
* Both ranges at -40, 27 and 85 C
* ---------------------------------------------------------------------------
* IBN stays at 2 uA here, while the bias block makes it follow temperature.

foreach celsius -40 27 85
  if $celsius < 0
    set label = cold
  else
    if $celsius < 50
      set label = room
    else
      set label = hot
    end
  end
  option temp = $celsius
  destroy all

  alter vrange dc = vhigh
  alter @vinp[sin] = [ 1.0 0.1 1meg 0 0 0 ]
  ac lin 1 1k 1k
  let gss_t = 1e6*real(i(vz))
  tran 1n 5u 2u 1n
  linearize i(vz)
  let last = length(time) - 2
  let phi = 2*pi*1e6*time[0,last]
  let iz  = i(vz)[0,last]
  let h1  = sqrt(mean(iz*sin(phi))^2   + mean(iz*cos(phi))^2)
  let h3  = sqrt(mean(iz*sin(3*phi))^2 + mean(iz*cos(3*phi))^2)
  let df_t = 1e6*2*mean(iz*sin(phi))/0.1
  let ratio_t = df_t/ac1.gss_t
  let hd3_t = 100*h3/h1
  echo "gm2_df_{$label}_us = $&df_t"
  echo "df_ratio_{$label} = $&ratio_t"
  echo "hd3_{$label}_pct = $&hd3_t"

  alter vrange dc = 0
  alter @vinp[sin] = [ 1.0 0.1 250k 0 0 0 ]
  tran 4n 20u 8u 4n
  linearize i(vz)
  let last = length(time) - 2
  let phi = 2*pi*250e3*time[0,last]
  let iz  = i(vz)[0,last]
  let low_t = 1e6*2*mean(iz*sin(phi))/0.1
  echo "gm2_low_df_{$label}_us = $&low_t"
end
.endc

.end
