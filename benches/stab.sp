* finosc stability bench: loop gain of the three buffers with their real loads
* ---------------------------------------------------------------------------
* stab.sp                return ratio from the closed-loop response
* ---------------------------------------------------------------------------
.include spice/finosc_r1.spice
* Every buffer closes its own feedback inside the cell, where no source can be
* inserted, so the loop is not broken. For a unity-gain follower H = T/(1 + T)
* gives T = H/(1 - H). The core and output buffers are differential-difference
* amplifiers with v tied to w, whose loop gain is T = Hz + Hq over
* 1 - (Hz + Hq), where Hz and Hq are the closed-loop responses at w to Z and
* to VCMQ. On copies of the cells with the feedback gate brought out to a pin,
* this agreed with a 1 GH / 1 F break at the operating point within 1 degree.

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

* The buffers take their tails from finosc_bias, whose copies run from
* 1.58 to 2.56 uA over the crossings, so each margin sees its real current.

vsup      vdd     0 {vdd}
vrefsrc   vrefsrc 0 {vref}
rref      vrefsrc vref 1k
ven       en      0 {vdd}
vhold     hold    0 0
xbias     vdd 0 vref en hold vcmq vkick vtop vbot holdi holdb
+         ibnload ibncore ibnspare ibnout ibnvcm ibnagc ibndac finosc_bias
vcmfoot   vcmfoot 0 1.0

* Unused copies into diodes at their usual level
vspare    ibnspare 0 0.6
vagc      ibnagc   0 0.6
vdac      ibndac   0 0.6

* ---------------------------------------------------------------------------
* Core buffer with the 2:1 divider of gm2 and the N gate of gm1
* ---------------------------------------------------------------------------

vzcore    zcore   0 dc 1.0 ac 1
vqcore    qcore   0 dc 1.0 ac 0
xcore     vdd 0 zcore wcore wcore qcore ibncore finosc_buf

xdivtop   wcore   tap     vcmfoot sky130_fd_pr__res_high_po  w=0.69 l=211
xdivbot   tap     vcmfoot vcmfoot sky130_fd_pr__res_high_po  w=0.69 l=211
xcdivtop  wcore   tap             sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcdivbot  tap     vcmfoot         sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcgates   tap     0               sky130_fd_pr__cap_mim_m3_1 w=12 l=12

vgm1inp   gm1inp  0 1.0
vgm1z     gm1z    0 1.0
xgm1      vdd 0 gm1inp wcore gm1z ibnload finosc_gm1
cwire_w   wcore   0 20f

* ---------------------------------------------------------------------------
* Output buffer with the pin load
* ---------------------------------------------------------------------------

vzout     zout    0 dc 1.0 ac 1
vqout     qout    0 dc 1.0 ac 0
xout      vdd 0 zout out out qout ibnout finosc_bufo
cpin      out     0 10p
rpin      out     0 100k

* ---------------------------------------------------------------------------
* Common-mode buffer with R1, C1 and the gate and well load
* ---------------------------------------------------------------------------
* R1 is built as in the core and returns through Z1, which C1 holds at AC
* ground above a few hundred kHz. 3 pF stands for the 16 N gates of gm2, the
* triode well and the wiring.

vqvcm     qvcm    0 dc 1.0 ac 1
xvcm      vdd 0 qvcm vcm ibnvcm finosc_vcmbuf

xr1       z1      x       r1tap   vcm 0 finosc_r1
xc1       z1      0       sky130_fd_pr__cap_mim_m3_1   w=46.9 l=46.9
vz1       z1src   0 1.0
rz1       z1src   z1 1meg
xcvcm     vcm     0       sky130_fd_pr__cap_mim_m3_1   w=38.5 l=38.5

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Bias running
* ---------------------------------------------------------------------------
* A beta multiplier also has a state with no current, so the deck stops if
* the operating point found that one.

op
let bias_diode_mv = v(ibncore)*1e3
echo "bias_diode_mv = $&bias_diode_mv"
if bias_diode_mv < 300
  echo "Error: the bias did not start in the operating point"
  quit 1
end

* ---------------------------------------------------------------------------
* Closed-loop responses
* ---------------------------------------------------------------------------

ac dec 40 10k 1g
let hzcore = v(wcore)
let hzout = v(out)
let hvcm = v(vcm)

alter vzcore acmag=0
alter vzout acmag=0
alter vqvcm acmag=0
alter vqcore acmag=1
alter vqout acmag=1
ac dec 40 10k 1g

* ---------------------------------------------------------------------------
* Loop gains and margins
* ---------------------------------------------------------------------------

let sumcore = ac1.hzcore + v(wcore)
let sumout = ac1.hzout + v(out)
let tcore = sumcore/(1 - sumcore)
let tout = sumout/(1 - sumout)
let tvcm = ac1.hvcm/(1 - ac1.hvcm)

let tcoredb = db(tcore)
let toutdb = db(tout)
let tvcmdb = db(tvcm)
let tcoreph = 180/pi*cph(tcore)
let toutph = 180/pi*cph(tout)
let tvcmph = 180/pi*cph(tvcm)

let core_cross_hz = -1
let out_cross_hz = -1
let vcm_cross_hz = -1
meas ac core_cross_hz when tcoredb=0 fall=1
meas ac out_cross_hz when toutdb=0 fall=1
meas ac vcm_cross_hz when tvcmdb=0 fall=1
if core_cross_hz < 0 | out_cross_hz < 0 | vcm_cross_hz < 0
  echo "Error: a loop gain never crossed 0 dB"
  quit 1
end
meas ac core_phase_deg find tcoreph at=core_cross_hz
meas ac out_phase_deg find toutph at=out_cross_hz
meas ac vcm_phase_deg find tvcmph at=vcm_cross_hz

let buf_core_pm_deg = 180 + core_phase_deg
let buf_out_pm_deg = 180 + out_phase_deg
let vcm_pm_deg = 180 + vcm_phase_deg
let buf_core_dc_db = tcoredb[0]
let buf_out_dc_db = toutdb[0]
let vcm_dc_db = tvcmdb[0]

echo "buf_core_pm_deg = $&buf_core_pm_deg"
echo "buf_out_pm_deg = $&buf_out_pm_deg"
echo "vcm_pm_deg = $&vcm_pm_deg"
echo "buf_core_dc_db = $&buf_core_dc_db"
echo "buf_out_dc_db = $&buf_out_dc_db"
echo "vcm_dc_db = $&vcm_dc_db"
.endc

.end
