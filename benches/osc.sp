* finosc osc bench: whole circuit from enable, high range, nominal code
* ---------------------------------------------------------------------------
* osc.sp                 enable to settled tone, high range
* ---------------------------------------------------------------------------
.param code = 55
.param rng  = 1
.param ten  = 1u
.param hold = 0
.param tsw  = 1
.param awake = 0
.include benches/harness.sp

.control
save v(out) i(vsup) v(xdut.vcm) v(xdut.xagc.gate) @m.xdut.xagc.xtriode.msky130_fd_pr__pfet_01v8_lvt[vth]
tran 5n 120u 0 5n

meas tran idd_avg avg i(vsup) from=100u to=120u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"

meas tran gate_avg avg v(xdut.xagc.gate) from=100u to=120u
meas tran vcm_avg  avg v(xdut.vcm)       from=100u to=120u
meas tran vth_avg  avg @m.xdut.xagc.xtriode.msky130_fd_pr__pfet_01v8_lvt[vth] from=100u to=120u
let tri_vsg_mv  = (vcm_avg - gate_avg)*1e3
let tri_vov_mv  = tri_vsg_mv - abs(vth_avg)*1e3
let tri_gate_mv = gate_avg*1e3
echo "tri_vsg_mv = $&tri_vsg_mv"
echo "tri_vov_mv = $&tri_vov_mv"
echo "tri_gate_mv = $&tri_gate_mv"

set wr_singlescale
set wr_vecnames
wrdata osc.dat v(out)
.endc
