* finosc buffer bench: gain, phase and distortion of the core and output buffers
* ---------------------------------------------------------------------------
* buf.sp                 core and output buffers with v tied to w
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies, bias and drive
* ---------------------------------------------------------------------------
* Each buffer has its own supply source so that its current can be read.

vsupcore  vddcore 0 {vdd}
vsupout   vddout  0 {vdd}
vsupload  vddload 0 {vdd}
ibcore    vddcore ibncore 2u
ibout     vddout  ibnout  2u
ibload    vddload ibnload 2u
vcmq      vcmq    0 1.0
vcm       vcm     0 1.0

* Z swings 200 mV peak about 1.0 V. Its frequency is changed with alter.
vzsrc     zsrc    0 dc 1.0 ac 1 sin(1.0 0.2 1meg 0 0 0)
rz        zsrc    z 100

* ---------------------------------------------------------------------------
* Core buffer and its load
* ---------------------------------------------------------------------------
* W carries both loads that a core buffer can meet: the 2:1 divider at the
* input of gm2, with 0.3 pF standing in for the 16 P gates on its tap, and the
* N gate of gm1.

xcore     vddcore 0 z w w vcmq ibncore finosc_buf

xdivtop   w       tap vcm sky130_fd_pr__res_high_po  w=0.69 l=211
xdivbot   tap     vcm vcm sky130_fd_pr__res_high_po  w=0.69 l=211
xcdivtop  w       tap     sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcdivbot  tap     vcm     sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcgates   tap     0       sky130_fd_pr__cap_mim_m3_1 w=12 l=12

vgm1inp   gm1inp  0 1.0
vgm1z     gm1z    0 1.0
xgm1      vddload 0 gm1inp w gm1z ibnload finosc_gm1

cwire_w   w       0 20f

* ---------------------------------------------------------------------------
* Output buffer and pin load
* ---------------------------------------------------------------------------

xout      vddout  0 z out out vcmq ibnout finosc_bufo
cpin      out     0 10p
rpin      out     0 100k

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

op
let buf_idd_ua = -1e6*i(vsupcore) - 2
let bufo_idd_ua = -1e6*i(vsupout) - 2
let w_offset_mv = 1e3*(v(w) - 1.0)
let out_offset_mv = 1e3*(v(out) - 1.0)
echo "buf_idd_ua = $&buf_idd_ua"
echo "bufo_idd_ua = $&bufo_idd_ua"
echo "w_offset_mv = $&w_offset_mv"
echo "out_offset_mv = $&out_offset_mv"

* ---------------------------------------------------------------------------
* Closed-loop gain and phase
* ---------------------------------------------------------------------------

ac lin 1 1meg 1meg
let gain_1mhz = mag(v(w))
let lag_1mhz_deg = -180/pi*ph(v(w))
let out_gain = mag(v(out))
let out_lag_deg = -180/pi*ph(v(out))
echo "gain_1mhz = $&gain_1mhz"
echo "lag_1mhz_deg = $&lag_1mhz_deg"
echo "out_gain = $&out_gain"
echo "out_lag_deg = $&out_lag_deg"

ac lin 1 250k 250k
let gain_250khz = mag(v(w))
let lag_250khz_deg = -180/pi*ph(v(w))
let out_lag_250khz_deg = -180/pi*ph(v(out))
echo "gain_250khz = $&gain_250khz"
echo "lag_250khz_deg = $&lag_250khz_deg"
echo "out_lag_250khz_deg = $&out_lag_250khz_deg"

* ---------------------------------------------------------------------------
* Distortion at 1 MHz
* ---------------------------------------------------------------------------
* Four whole periods after 4 us are kept, and the last sample is dropped so
* that the sums see no partial period.

tran 1n 8u 4u 1n
linearize v(w) v(out)
let points = length(time) - 1
if points < 3990
  echo "Error: transient kept only $&points points"
  quit 1
end
let last = points - 1
let phi = 2*pi*1e6*time[0,last]
let wave = v(w)[0,last]
let h1 = sqrt(mean(wave*sin(phi))^2   + mean(wave*cos(phi))^2)
let h2 = sqrt(mean(wave*sin(2*phi))^2 + mean(wave*cos(2*phi))^2)
let h3 = sqrt(mean(wave*sin(3*phi))^2 + mean(wave*cos(3*phi))^2)
let hd2_pct = 100*h2/h1
let hd3_pct = 100*h3/h1
let wave = v(out)[0,last]
let o1 = sqrt(mean(wave*sin(phi))^2   + mean(wave*cos(phi))^2)
let o2 = sqrt(mean(wave*sin(2*phi))^2 + mean(wave*cos(2*phi))^2)
let o3 = sqrt(mean(wave*sin(3*phi))^2 + mean(wave*cos(3*phi))^2)
let o4 = sqrt(mean(wave*sin(4*phi))^2 + mean(wave*cos(4*phi))^2)
let o5 = sqrt(mean(wave*sin(5*phi))^2 + mean(wave*cos(5*phi))^2)
let out_thd_pct = 100*sqrt(o2^2 + o3^2 + o4^2 + o5^2)/o1
let out_amp_mv = 2e3*o1
echo "hd2_pct = $&hd2_pct"
echo "hd3_pct = $&hd3_pct"
echo "out_thd_pct = $&out_thd_pct"
echo "out_amp_mv = $&out_amp_mv"

* ---------------------------------------------------------------------------
* Distortion at 250 kHz
* ---------------------------------------------------------------------------

alter @vzsrc[sin] = [ 1.0 0.2 250k 0 0 0 ]
tran 4n 24u 16u 4n
linearize v(w) v(out)
let points = length(time) - 1
if points < 1990
  echo "Error: transient kept only $&points points"
  quit 1
end
let last = points - 1
let phi = 2*pi*250e3*time[0,last]
let wave = v(w)[0,last]
let h1 = sqrt(mean(wave*sin(phi))^2   + mean(wave*cos(phi))^2)
let h2 = sqrt(mean(wave*sin(2*phi))^2 + mean(wave*cos(2*phi))^2)
let h3 = sqrt(mean(wave*sin(3*phi))^2 + mean(wave*cos(3*phi))^2)
let hd2_250khz_pct = 100*h2/h1
let hd3_250khz_pct = 100*h3/h1
let wave = v(out)[0,last]
let o1 = sqrt(mean(wave*sin(phi))^2   + mean(wave*cos(phi))^2)
let o2 = sqrt(mean(wave*sin(2*phi))^2 + mean(wave*cos(2*phi))^2)
let o3 = sqrt(mean(wave*sin(3*phi))^2 + mean(wave*cos(3*phi))^2)
let o4 = sqrt(mean(wave*sin(4*phi))^2 + mean(wave*cos(4*phi))^2)
let o5 = sqrt(mean(wave*sin(5*phi))^2 + mean(wave*cos(5*phi))^2)
let out_thd_250khz_pct = 100*sqrt(o2^2 + o3^2 + o4^2 + o5^2)/o1
echo "hd2_250khz_pct = $&hd2_250khz_pct"
echo "hd3_250khz_pct = $&hd3_250khz_pct"
echo "out_thd_250khz_pct = $&out_thd_250khz_pct"
.endc

.end
