* finosc range bench: both ranges from enable at the nominal code
* ---------------------------------------------------------------------------
* range.sp               high and low range from enable
* ---------------------------------------------------------------------------
.param code = 55
.param rng  = 1
.param hold = 0
.param tsw  = 1
.param awake = 0
.include benches/timing.sp
.include benches/harness.sp

.control
save v(out) v(xdut.vcm)
set wr_singlescale
set wr_vecnames

* high range
tran 5n $&high_stop 0 5n
wrdata range_high.dat v(out)

* low range
alterparam rng = 0
reset
save v(out) v(xdut.vcm) v(xdut.xagc.gate) v(xdut.xagc.park)
tran 20n $&low_stop 0 20n
wrdata range_low.dat v(out) v(xdut.vcm)

* Settled gate as a share of its travel from the park to the floor at VSS
meas tran gate_low avg v(xdut.xagc.gate) from=$&low_from to=$&low_stop
meas tran park_low avg v(xdut.xagc.park) from=$&low_from to=$&low_stop
let tri_place_low = (park_low - gate_low)/park_low
echo "tri_place_low = $&tri_place_low"
.endc
