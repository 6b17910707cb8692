* finosc common-mode buffer bench: harmonics on VCM under the R1 return current
* ---------------------------------------------------------------------------
* vcmbuf.sp              finosc_vcmbuf with a 15 uA peak sine load
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, bias and reference
* ---------------------------------------------------------------------------

vsup      vdd     0 {vdd}
ibias     vdd     ibn 2u
vqsrc     qsrc    0 1.0
rq        qsrc    vcmq 1k

xdut      vdd 0 vcmq vcm ibn finosc_vcmbuf

* ---------------------------------------------------------------------------
* Load
* ---------------------------------------------------------------------------
* The sine current stands for what R1, the triode and the gm2 divider return
* at the low-range tone. Its frequency is changed with alter. 3 pF stands for
* the 16 N gates of gm2, the triode well and the wiring.

iload     vcm     0 dc 0 sin(0 15u 250k 0 0 0)
xcload    vcm     0 sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

op
let vcm_offset_mv = 1e3*(v(vcm) - v(vcmq))
let vcmbuf_idd_ua = -1e6*i(vsup) - 2
echo "vcm_offset_mv = $&vcm_offset_mv"
echo "vcmbuf_idd_ua = $&vcmbuf_idd_ua"

* ---------------------------------------------------------------------------
* Harmonics at 250 kHz
* ---------------------------------------------------------------------------
* The gate of the output nfet settles with a 4 us time constant, so four
* whole periods are kept after 24 us and the last sample is dropped.

tran 4n 40u 24u 4n
linearize v(vcm)
let points = length(time) - 1
if points < 3990
  echo "Error: transient kept only $&points points"
  quit 1
end
let last = points - 1
let phi = 2*pi*250e3*time[0,last]
let wave = v(vcm)[0,last]
let h1 = sqrt(mean(wave*sin(phi))^2   + mean(wave*cos(phi))^2)
let h2 = sqrt(mean(wave*sin(2*phi))^2 + mean(wave*cos(2*phi))^2)
let h3 = sqrt(mean(wave*sin(3*phi))^2 + mean(wave*cos(3*phi))^2)
let h4 = sqrt(mean(wave*sin(4*phi))^2 + mean(wave*cos(4*phi))^2)
let vcm_h1_mv = 2e3*h1
let vcm_hd2_mv = 2e3*h2
let vcm_hd3_mv = 2e3*h3
let vcm_hd4_mv = 2e3*h4
let vcm_mean_mv = 1e3*(mean(wave) - 1.0)
echo "vcm_h1_mv = $&vcm_h1_mv"
echo "vcm_hd2_mv = $&vcm_hd2_mv"
echo "vcm_hd3_mv = $&vcm_hd3_mv"
echo "vcm_hd4_mv = $&vcm_hd4_mv"
echo "vcm_mean_mv = $&vcm_mean_mv"

* ---------------------------------------------------------------------------
* Harmonics at 1 MHz
* ---------------------------------------------------------------------------

alter @iload[sin] = [ 0 15u 1meg 0 0 0 ]
tran 1n 32u 28u 1n
linearize v(vcm)
let points = length(time) - 1
if points < 3990
  echo "Error: transient kept only $&points points"
  quit 1
end
let last = points - 1
let phi = 2*pi*1e6*time[0,last]
let wave = v(vcm)[0,last]
let h1 = sqrt(mean(wave*sin(phi))^2   + mean(wave*cos(phi))^2)
let h2 = sqrt(mean(wave*sin(2*phi))^2 + mean(wave*cos(2*phi))^2)
let h3 = sqrt(mean(wave*sin(3*phi))^2 + mean(wave*cos(3*phi))^2)
let vcm_h1_1mhz_mv = 2e3*h1
let vcm_hd2_1mhz_mv = 2e3*h2
let vcm_hd3_1mhz_mv = 2e3*h3
echo "vcm_h1_1mhz_mv = $&vcm_h1_1mhz_mv"
echo "vcm_hd2_1mhz_mv = $&vcm_hd2_1mhz_mv"
echo "vcm_hd3_1mhz_mv = $&vcm_hd3_1mhz_mv"
.endc

.end
