* finosc rangeswitch bench: live range change in each direction
* ---------------------------------------------------------------------------
* rangeswitch.sp         range change while running, held
* ---------------------------------------------------------------------------
.param code = 55
.param rng  = 1
.param hold = 0
.param tsw  = 1
.param awake = 0
.include benches/timing.sp
.include benches/harness.sp

.control
save v(out) v(hold) v(xdut.z2)
set wr_singlescale
set wr_vecnames

* Z2 crest on the high range, after the slowest corner has settled
tran 5n $&crest_stop 0 5n
meas tran crest max_at v(xdut.z2) from=$&crest_look to=$&crest_stop
let crest_us = crest*1e6
echo "crest_us = $&crest_us"

* high to low at that crest
alterparam tsw = $&crest
reset
tran 10n $&down_stop 0 10n
wrdata switch_down.dat v(out) v(hold)

* Low to high at a fixed time, because the low range leaves at most a
* quarter of the high range's state on C2.
alterparam rng = 0
alterparam tsw = $&up_switch
reset
tran 10n $&up_stop 0 10n
wrdata switch_up.dat v(out) v(hold)
.endc
