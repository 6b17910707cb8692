* finosc end-code bench: high range at a trim end code
* ---------------------------------------------------------------------------
* endcode.sp             high-range tone at code 0 or 127
* ---------------------------------------------------------------------------
.param code = {endcode}
.param rng  = 1
.param hold = 0
.param tsw  = 1
.param awake = 0
.include benches/timing.sp
.include benches/harness.sp

.control
set num_threads=1
save v(out)
tran 5n $&high_stop 0 5n
set wr_singlescale
set wr_vecnames
wrdata osc.dat v(out)
.endc
