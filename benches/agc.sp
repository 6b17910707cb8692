* finosc agc bench: triode conductance span and preset operating point
* ---------------------------------------------------------------------------
* agc.sp                 amplitude loop triode across R1b
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, bias and references
* ---------------------------------------------------------------------------

vsup   vdd    0 {vdd}
ibias  vdd    ibn  2u
vsuph  vddh   0 {vdd}
ibiash vddh   ibnh 2u
vcmq   vcmq   0 1.0
vtop   vtop   0 1.1
vvcm   vcm    0 1.0
vvcmh  vcmh   0 1.0
vout   out    0 1.0

* ---------------------------------------------------------------------------
* Swept copy, released, with its gate driven from a source
* ---------------------------------------------------------------------------
* Z1 sits 10 mV above VCM. The copy of R1 without a triode gives the
* current that R1 alone draws, so the difference is the added conductance.

vz     z1     0 1.01
xr1ah  z1     r1am 0 sky130_fd_pr__res_high_po    w=0.69 l=22.2
xr1ag  r1am   x      sky130_fd_pr__res_generic_po w=0.33 l=10.8
xr1bh  x      r1bm 0 sky130_fd_pr__res_high_po    w=0.69 l=9.3
xr1bg  r1bm   vcm    sky130_fd_pr__res_generic_po w=0.33 l=4.7

vzc    z1c    0 1.01
xr1ahc z1c    r1amc 0 sky130_fd_pr__res_high_po    w=0.69 l=22.2
xr1agc r1amc  xc      sky130_fd_pr__res_generic_po w=0.33 l=10.8
xr1bhc xc     r1bmc 0 sky130_fd_pr__res_high_po    w=0.69 l=9.3
xr1bgc r1bmc  vcm     sky130_fd_pr__res_generic_po w=0.33 l=4.7

vhold0 hold0  0 0
vholdv holdv  0 {vdd}
xdut   vdd 0 out vcm x vtop vcmq hold0 holdv ibn vdd finosc_agc
vctl   xdut.gate 0 0.6

* ---------------------------------------------------------------------------
* Held copy, for the preset that the loop starts from
* ---------------------------------------------------------------------------

xheld  vddh 0 out vcmh vcmh vtop vcmq holdv hold0 ibnh vddh finosc_agc

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Preset, supply current and VCM load
* ---------------------------------------------------------------------------

op
let preset_mv = 1e3*v(xheld.preset)
let idd_ua = -1e6*i(vsup)
let vcm_load_ua = -1e6*i(vvcmh)
echo "preset_mv = $&preset_mv"
echo "idd_ua = $&idd_ua"
echo "vcm_load_ua = $&vcm_load_ua"
set preset = "$&v(xheld.preset)"
set supply = "$&v(vdd)"

* ---------------------------------------------------------------------------
* Conductance added at Z1 over the control span
* ---------------------------------------------------------------------------

dc vctl 0 $supply 0.01
let gadd_us = 1e6*(i(vzc) - i(vz))/0.01
let last = length(gadd_us) - 1
let g_max_us = gadd_us[0]
let g_min_us = gadd_us[last]
echo "g_max_us = $&g_max_us"
echo "g_min_us = $&g_min_us"

* A failed measure keeps -1, which no conductance here can reach.
let g_preset_us = -1
meas dc g_preset_us find gadd_us at=$preset

* ---------------------------------------------------------------------------
* Triode overdrive at the preset
* ---------------------------------------------------------------------------

alter vctl dc = $preset
op
let tri_vsg_mv = 1e3*(v(vcm) - v(xdut.gate))
let tri_vth_mv = 1e3*abs(@m.xdut.xtriode.msky130_fd_pr__pfet_01v8_lvt[vth])
let tri_vov_mv = tri_vsg_mv - tri_vth_mv
echo "tri_vsg_mv = $&tri_vsg_mv"
echo "tri_vth_mv = $&tri_vth_mv"
echo "tri_vov_mv = $&tri_vov_mv"
.endc
.end
