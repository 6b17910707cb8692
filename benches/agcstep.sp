* finosc agcstep bench: amplitude-target step on a settled tone
* ---------------------------------------------------------------------------
* agcstep.sp             envelope response to a target step
* ---------------------------------------------------------------------------
.param code  = 0
.param rng   = 1
.param hold  = 0
.param tsw   = 1
.param awake = 0
.include benches/timing.sp
.include benches/harness.sp

* ---------------------------------------------------------------------------
* Target step
* ---------------------------------------------------------------------------
* An extra 0.9 uA drawn from the replica follower raises its Vgs and lowers
* the target by about a fifth. It is released at tstep, so the target
* steps up by about 25 % on a tone that has settled at the lower level.
* The source reaches the replica node through its hierarchical name.

.param tstep = {step_high}
.param istep = 0.9u
istep xdut.xagc.rfollow 0 pwl(0 {istep} {tstep} {istep} {tstep + 10n} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)

* High range
alterparam code = 0
alterparam rng = 1
alterparam tstep = $&step_high
reset
tran 5n $&step_high_stop 0 5n
wrdata step_high_0.dat v(out)

alterparam code = 127
reset
tran 5n $&step_high_stop 0 5n
wrdata step_high_127.dat v(out)

* Low range
alterparam code = 0
alterparam rng = 0
alterparam tstep = $&step_low
reset
tran 20n $&step_low_stop 0 20n
wrdata step_low_0.dat v(out)

alterparam code = 127
reset
tran 20n $&step_low_stop 0 20n
wrdata step_low_127.dat v(out)
.endc
