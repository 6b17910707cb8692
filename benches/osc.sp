* finosc osc bench: whole circuit from enable, high range, nominal code
* ---------------------------------------------------------------------------
* osc.sp                 enable to settled tone, high range
* ---------------------------------------------------------------------------
.param code = 55
.param rng  = 1
.param hold = 0
.param tsw  = 1
.param awake = 0
.include benches/timing.sp
.include benches/harness.sp

.control
save v(out) i(vsup) v(xdut.xagc.gate) v(xdut.xagc.park)
tran 5n $&high_stop 0 5n

meas tran idd_avg avg i(vsup) from=$&high_from to=$&high_stop
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"

* Settled gate as a share of its travel from the park down to the floor at
* VSS, where the loop's output devices leave saturation.
meas tran gate_avg avg v(xdut.xagc.gate) from=$&high_from to=$&high_stop
meas tran park_avg avg v(xdut.xagc.park) from=$&high_from to=$&high_stop
let tri_place   = (park_avg - gate_avg)/park_avg
let tri_gate_mv = gate_avg*1e3
echo "tri_place = $&tri_place"
echo "tri_gate_mv = $&tri_gate_mv"

set wr_singlescale
set wr_vecnames
wrdata osc.dat v(out)
.endc
