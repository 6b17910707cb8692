* finosc headroom bench: every tail at rest and at the trough of a tone
* ---------------------------------------------------------------------------
* headroom.sp            tail voltages over codes, ranges and a settled tone
* ---------------------------------------------------------------------------
.param code = 0
.param rng  = 1
.param hold = 0
.param tsw  = 1
.param awake = 0
.include benches/timing.sp
.include benches/harness.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Tail nodes
* ---------------------------------------------------------------------------
* The list must match the tails of finosc/post_headroom.py. A node that no
* longer exists stops ngspice at the first write, and the post script then
* fails on the missing file.

set tails = ( v(vdd) v(xdut.xdiba1.xgm.sp) v(xdut.xdiba1.xgm.sn)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6)
+ v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12)
+ v(xdut.t13) v(xdut.t14) v(xdut.t15)
+ v(xdut.xdiba1.xbuf.sourcez) v(xdut.xdiba1.xbuf.sourcev)
+ v(xdut.xdiba1.xbuf.sourceq) v(xdut.xdiba1.xbuf.sourcew)
+ v(xdut.xdiba2.xbuf.sourcez) v(xdut.xdiba2.xbuf.sourcev)
+ v(xdut.xdiba2.xbuf.sourceq) v(xdut.xdiba2.xbuf.sourcew)
+ v(xdut.xbufo.sourcez) v(xdut.xbufo.sourcev) v(xdut.xbufo.sourceq)
+ v(xdut.xbufo.sourcew) v(xdut.xvcm.tail)
+ v(xdut.xdac.diode1) v(xdut.xdac.sum1) v(xdut.xdac.gate1) v(xdut.xdac.ref2)
+ v(xdut.xdac.diode2) v(xdut.xdac.sum2) v(xdut.xdac.tailref)
+ v(xdut.xagc.ctail) v(xdut.xagc.eatail) v(xdut.xagc.fatail)
+ v(xdut.xagc.cliptail) v(xdut.xagc.clipltl) )
save v(out) $tails

* ---------------------------------------------------------------------------
* Operating points, enabled and held
* ---------------------------------------------------------------------------
* Held is the rest state of the core, because with the loop free the
* operating point of an oscillator is its unstable equilibrium, and ngspice
* can settle on a latched solution there.

alterparam awake = 1
alterparam hold = 1
foreach value 0 55 127
  foreach selected 1 0
    alterparam code = $value
    alterparam rng = $selected
    reset
    op
    wrdata op_code{$value}_range{$selected}.dat $tails
  end
end

* ---------------------------------------------------------------------------
* Settled tone at code 127
* ---------------------------------------------------------------------------

alterparam awake = 0
alterparam hold = 0
alterparam code = 127
alterparam rng = 1
reset
tran 5n $&high_stop 0 5n
wrdata tone_range1.dat v(out) $tails

alterparam rng = 0
reset
tran 20n $&low_stop 0 20n
wrdata tone_range0.dat v(out) $tails
.endc

.end
