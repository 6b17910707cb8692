* finosc headroom bench: transconductor tails at rest and at the trough
* ---------------------------------------------------------------------------
* headroom.sp            least tail voltage over codes and ranges
* ---------------------------------------------------------------------------
.param code = 0
.param rng  = 1
.param ten  = 1u
.param hold = 0
.param tsw  = 1
.param awake = 0
.include benches/harness.sp

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.xdiba1.xgm.sp) v(xdut.xdiba1.xgm.sn)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7)
+ v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)

* Operating points, enabled and held. Held is the rest state of the core,
* because with the loop free the operating point of an oscillator is its
* unstable equilibrium, and ngspice can settle on a latched solution there.
alterparam awake = 1
alterparam hold = 1
foreach value 0 55 127
  foreach selected 1 0
    alterparam code = $value
    alterparam rng = $selected
    reset
    op
    wrdata op_code{$value}_range{$selected}.dat v(xdut.xdiba1.xgm.sp) v(xdut.xdiba1.xgm.sn)
+   v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7)
+   v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
  end
end

* settled tone at code 127, high range
alterparam awake = 0
alterparam hold = 0
alterparam code = 127
alterparam rng = 1
reset
tran 5n 120u 0 5n
wrdata tone_range1.dat v(out) v(xdut.xdiba1.xgm.sp) v(xdut.xdiba1.xgm.sn)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7)
+ v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)

* settled tone at code 127, low range
alterparam rng = 0
reset
tran 20n 320u 0 20n
wrdata tone_range0.dat v(out) v(xdut.xdiba1.xgm.sp) v(xdut.xdiba1.xgm.sn) v(xdut.t0)
.endc
