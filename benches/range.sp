* finosc range bench: both ranges from enable at the nominal code
* ---------------------------------------------------------------------------
* range.sp               high and low range from enable
* ---------------------------------------------------------------------------
.param code = 55
.param rng  = 1
.param ten  = 1u
.param hold = 0
.param tsw  = 1
.param awake = 0
.include benches/harness.sp

.control
save v(out) v(xdut.vcm)
set wr_singlescale
set wr_vecnames

* high range
tran 5n 120u 0 5n
wrdata range_high.dat v(out)

* low range
alterparam rng = 0
reset
tran 20n 320u 0 20n
wrdata range_low.dat v(out) v(xdut.vcm)
.endc
