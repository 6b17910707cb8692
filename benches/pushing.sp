* finosc pushing bench: high-range tone at both supply ends
* ---------------------------------------------------------------------------
* pushing.sp             supply pushing between 1.62 and 1.98 V
* ---------------------------------------------------------------------------
.param code = 55
.param rng  = 1
.param hold = 0
.param tsw  = 1
.param awake = 0
.include benches/timing.sp
.include benches/harness.sp

.control
save v(out)
set wr_singlescale
set wr_vecnames

* Low supply end
alterparam vdd = 1.62
reset
tran 5n $&high_stop 0 5n
wrdata pushing_low.dat v(out)

* High supply end
alterparam vdd = 1.98
reset
tran 5n $&high_stop 0 5n
wrdata pushing_high.dat v(out)
.endc
