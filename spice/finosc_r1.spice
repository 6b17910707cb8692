* ---------------------------------------------------------------------------
* finosc_r1.spice        R1 with the triode's taps
* ---------------------------------------------------------------------------
.subckt finosc_r1 Z1 X TAP VCM VSS

* R1 = R1a + R1b, 18.6 kohm for gm1 R1 near 1.17, 85 % res_high_po by value
* in each part. R1b is 0.42 R1, so the triode spans 30 uS at Z1 at every corner.
* R1b is split at 0.565 of its drop above vcm, with the same mix on both
* sides. The tap carries the triode gate network's ground, so the gate
* follows the drain-source swing by a resistor ratio in phase.

xr1ah Z1    r1am  VSS sky130_fd_pr__res_high_po    w=0.69 l=18.3  $ 9.02 kohm
xr1ag r1am  X         sky130_fd_pr__res_generic_po w=0.33 l=9.07  $ 1.59 kohm
xr1bh X     r1bm  VSS sky130_fd_pr__res_high_po    w=0.69 l=5.08  $ 2.88 kohm
xr1bg r1bm  TAP       sky130_fd_pr__res_generic_po w=0.33 l=2.88  $ 0.51 kohm
xr1ch TAP   r1cm  VSS sky130_fd_pr__res_high_po    w=0.69 l=6.93  $ 3.74 kohm
xr1cg r1cm  VCM       sky130_fd_pr__res_generic_po w=0.33 l=3.75  $ 0.66 kohm, tap at 0.565 of R1b

.ends finosc_r1
