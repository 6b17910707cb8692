* finosc agc bench: triode conductance span, park and supply current
* ---------------------------------------------------------------------------
* agc.sp                 amplitude loop triode across R1b
* ---------------------------------------------------------------------------
.include spice/finosc_r1.spice

* ---------------------------------------------------------------------------
* Supply, bias and references
* ---------------------------------------------------------------------------

vsup   vdd    0 {vdd}
ibias  vdd    ibn  2u
vsuph  vddh   0 {vdd}
ibiash vddh   ibnh 2u
vref   vref   0 1.2
vcmq   vcmq   0 1.0
vbot   vbot   0 0.9
vtop   vtop   0 1.093
vvcm   vcm    0 1.0
vvcmh  vcmh   0 1.0
vout   out    0 1.0
voutq  outq   0 1.0

* ---------------------------------------------------------------------------
* Swept copy, released, with its gate driven from a source
* ---------------------------------------------------------------------------
* Z1 sits 10 mV above VCM. The copy of R1 without a triode gives the
* current that R1 alone draws, so the difference is the added conductance.

vz     z1     0 1.01
xr1    z1     x      r1tap  vcm 0 finosc_r1

vzc    z1c    0 1.01
xr1c   z1c    xc     r1tapc vcm 0 finosc_r1

vhold0 hold0  0 0
vholdv holdv  0 {vdd}
xdut   vdd 0 out outq vcm x r1tap vref vtop vcmq vbot hold0 holdv ibn vdd finosc_agc
vctl   xdut.gate 0 0.6

* ---------------------------------------------------------------------------
* Held copy, for the park that the loop starts from
* ---------------------------------------------------------------------------

xheld  vddh 0 out outq vcmh vcmh vcmh vref vtop vcmq vbot holdv hold0 ibnh vddh finosc_agc

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Park, supply current and VCM load
* ---------------------------------------------------------------------------
* The held gate rests on the park clamp, and the finger that sets the park
* has its source on VTOP, so its gate is the park's reference level.

op
let park_mv = 1e3*v(xheld.gate)
let park_ref_mv = 1e3*v(xheld.park)
let park_vsg_mv = 1e3*(v(vcm) - v(xheld.gate))
let idd_ua = -1e6*i(vsup)
let vcm_load_ua = -1e6*i(vvcmh)
echo "park_mv = $&park_mv"
echo "park_ref_mv = $&park_ref_mv"
echo "park_vsg_mv = $&park_vsg_mv"
echo "idd_ua = $&idd_ua"
echo "vcm_load_ua = $&vcm_load_ua"
set park = "$&v(xheld.gate)"
set supply = "$&v(vdd)"

* ---------------------------------------------------------------------------
* Conductance added at Z1 over the control span
* ---------------------------------------------------------------------------

dc vctl 0 $supply 0.01
let gadd_us = 1e6*(i(vzc) - i(vz))/0.01
let last = length(gadd_us) - 1
let g_max_us = gadd_us[0]
echo "g_max_us = $&g_max_us"

* A failed measure keeps -1, which no conductance here can reach.
let g_park_us = -1
meas dc g_park_us find gadd_us at=$park
echo "g_park_us = $&g_park_us"
.endc
.end
