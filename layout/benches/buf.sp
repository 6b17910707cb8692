* finosc drawn core buffer bench: closed-loop gain and phase with its real load
* ---------------------------------------------------------------------------
* buf.sp                 drawn core buffer with v tied to w
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies, bias and drive
* ---------------------------------------------------------------------------

vsupcore  vddcore 0 {vdd}
vsupload  vddload 0 {vdd}
ibcore    vddcore ibncore 2u
ibload    vddload ibnload 2u
vcmq      vcmq    0 1.0
vcm       vcm     0 1.0

vzsrc     zsrc    0 dc 1.0 ac 1 sin(1.0 0.2 1meg 0 0 0)
rz        zsrc    z 100

* ---------------------------------------------------------------------------
* Core buffer and its load
* ---------------------------------------------------------------------------
* The output buffer of the full bench is left out, since it has no layout and
* loads only Z. The 0.3 pF stands in for the 16 P gates on the divider tap.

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

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

op
let buf_idd_ua = -1e6*i(vsupcore) - 2
let w_offset_mv = 1e3*(v(w) - 1.0)
echo "buf_idd_ua = $&buf_idd_ua"
echo "w_offset_mv = $&w_offset_mv"

* ---------------------------------------------------------------------------
* Closed-loop gain and phase
* ---------------------------------------------------------------------------

ac lin 1 1meg 1meg
let gain_1mhz = mag(v(w))
let lag_1mhz_deg = -180/pi*ph(v(w))
echo "gain_1mhz = $&gain_1mhz"
echo "lag_1mhz_deg = $&lag_1mhz_deg"

ac lin 1 250k 250k
let gain_250khz = mag(v(w))
let lag_250khz_deg = -180/pi*ph(v(w))
echo "gain_250khz = $&gain_250khz"
echo "lag_250khz_deg = $&lag_250khz_deg"
.endc

.end
