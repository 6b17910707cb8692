* finosc agcstep bench: amplitude-target step on a settled tone
* ---------------------------------------------------------------------------
* agcstep.sp             envelope response to a target step
* ---------------------------------------------------------------------------
.param code  = 0
.param rng   = 1
.param ten   = 1u
.param hold  = 0
.param tsw   = 1
.param awake = 0
.include benches/harness.sp

* ---------------------------------------------------------------------------
* Target step
* ---------------------------------------------------------------------------
* An extra 0.9 uA drawn from the replica follower raises its Vgs and lowers
* the target by about a fifth. It is released at tstep, so the target
* steps up by about 25 % on a tone that has settled at the lower level.
* The source reaches the replica node through its hierarchical name.

.param tstep = 90u
.param istep = 0.9u
istep xdut.xagc.rfollow 0 pwl(0 {istep} {tstep} {istep} {tstep + 10n} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)

* High range. At code 127 the envelope creeps down from its first
* overshoot until about 80 us, so the step waits until 90 us.
alterparam code = 0
alterparam rng = 1
alterparam tstep = 90u
reset
tran 5n 140u 0 5n
wrdata step_high_0.dat v(out)

alterparam code = 127
reset
tran 5n 140u 0 5n
wrdata step_high_127.dat v(out)

* Low range. At code 0 the tone takes about 300 us from enable to settle,
* so the step waits until 380 us.
alterparam code = 0
alterparam rng = 0
alterparam tstep = 380u
reset
tran 20n 530u 0 20n
wrdata step_low_0.dat v(out)

alterparam code = 127
reset
tran 20n 530u 0 20n
wrdata step_low_127.dat v(out)
.endc
