* finosc gm1 bench: transconductance, distortion and tail headroom
* ---------------------------------------------------------------------------
* gm1.sp                 gm1 with Z held at the common mode
* ---------------------------------------------------------------------------
.include spice/finosc_r1.spice

* ---------------------------------------------------------------------------
* Supply, bias and drive
* ---------------------------------------------------------------------------

vsup   vdd    0 {vdd}
ibias  vdd    ibn 2u

* Z1 and W2 in quadrature, 200 mV and 100 mV peak, 224 mV peak between them
vinp   inpsrc 0 dc 1.0 ac 1 sin(1.0 0.2 1meg 0 0 0)
vinn   innsrc 0 dc 1.0      sin(1.0 0.1 1meg 0 0 -90)
rinp   inpsrc inp 100
rinn   innsrc inn 100

* Z held at the common mode, and i(vz) is the current that gm1 delivers to Z
vz     z      0 1.0

xdut   vdd 0 inp inn z ibn finosc_gm1

* R1 as the core builds it, 10 mV across it at the common mode
vr1top r1top  0 1.01
vr1bot r1bot  0 1.0
xr1    r1top  r1x   r1tap r1bot 0 finosc_r1

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

op
let sp_rest = v(xdut.sp)
let sn_rest = v(xdut.sn)
let tail_rest_mv = 1e3*(sp_rest*(sp_rest le sn_rest) + sn_rest*(sp_rest gt sn_rest))
let idd_ua = -1e6*i(vsup)
let offset_ua = 1e6*i(vz)
let r1_kohm = -0.01/i(vr1top)*1e-3
echo "tail_rest_mv = $&tail_rest_mv"
echo "idd_ua = $&idd_ua"
echo "offset_ua = $&offset_ua"
echo "r1_kohm = $&r1_kohm"
set r1 = "$&r1_kohm"

* ---------------------------------------------------------------------------
* Small-signal transconductance and phase
* ---------------------------------------------------------------------------

ac lin 1 1k 1k
let gm1_us = 1e6*real(i(vz))
let gm1_r1 = gm1_us*1e-3*$r1
echo "gm1_us = $&gm1_us"
echo "gm1_r1 = $&gm1_r1"

ac lin 1 1meg 1meg
let gm1_lag_deg = -180/pi*ph(i(vz))
echo "gm1_lag_deg = $&gm1_lag_deg"

* ---------------------------------------------------------------------------
* Output conductance
* ---------------------------------------------------------------------------

dc vz 0.95 1.05 0.05
let gz_us = 1e6*(i(vz)[0] - i(vz)[2])/0.1
echo "gz_us = $&gz_us"

* ---------------------------------------------------------------------------
* Distortion and headroom along the quadrature drive
* ---------------------------------------------------------------------------
* Three whole periods after 2 us are kept, and the last sample is dropped so
* that the sums see no partial period.

tran 1n 5u 2u 1n
linearize i(vz) v(xdut.sp) v(xdut.sn) v(xdut.gate)
let points = length(time) - 1
if points < 2990
  echo "Error: transient kept only $&points points"
  quit 1
end
let last = points - 1
let t   = time[0,last]
let iz  = i(vz)[0,last]
let phi = 2*pi*1e6*t
let h1  = sqrt(mean(iz*sin(phi))^2   + mean(iz*cos(phi))^2)
let h2  = sqrt(mean(iz*sin(2*phi))^2 + mean(iz*cos(2*phi))^2)
let h3  = sqrt(mean(iz*sin(3*phi))^2 + mean(iz*cos(3*phi))^2)
let hd2_pct = 100*h2/h1
let hd3_pct = 100*h3/h1
let gm1_large_us = 1e6*2*h1/sqrt(0.2^2 + 0.1^2)
echo "hd2_pct = $&hd2_pct"
echo "hd3_pct = $&hd3_pct"
echo "gm1_large_us = $&gm1_large_us"

let sp_min = vecmin(v(xdut.sp))
let sn_min = vecmin(v(xdut.sn))
let tail_min_mv = 1e3*(sp_min*(sp_min le sn_min) + sn_min*(sp_min gt sn_min))
let pair_vds_min_mv = 1e3*vecmin(v(xdut.gate) - v(xdut.sp))
echo "tail_min_mv = $&tail_min_mv"
echo "pair_vds_min_mv = $&pair_vds_min_mv"
.endc

.end
