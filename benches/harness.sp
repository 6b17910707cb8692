* ---------------------------------------------------------------------------
* harness.sp             finosc_core with driven pins and pin load
* ---------------------------------------------------------------------------
.include spice/finosc_r1.spice
.include spice/finosc_diba1.spice
.include spice/finosc_diba2.spice
.include spice/finosc_core.spice

.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
.param bit6 = {floor(code/64) - 2*floor(code/128)}

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------

vsup   vdd     0 {vdd}
vrefs  vrefsrc 0 {vref}
rref   vrefsrc vref 1k

* ---------------------------------------------------------------------------
* Control pins through 1 kohm with 1 ns edges
* ---------------------------------------------------------------------------
* A deck that needs an operating point with the IP enabled sets awake to 1.
* A deck that changes range while running sets tsw. RANGE flips at tsw and
* HOLD is high for thold on each side of it, 96 cycles of the 32 MHz
* control clock in all. The hold switches kick vcm and the kick level, and
* both recover within about 1 us, so the hold ends in the same state.

.param thold = 1.5u

ven    ensrc    0 pwl(0 {awake*vdd} {ten} {awake*vdd} {ten + 1n} {vdd})
vhold  holdsrc  0 pwl(0 {hold*vdd} {tsw - thold} {hold*vdd} {tsw - thold + 1n} {vdd}
+                      {tsw + thold} {vdd} {tsw + thold + 1n} {hold*vdd})
vrange rangesrc 0 pwl(0 {rng*vdd} {tsw} {rng*vdd} {tsw + 1n} {(1 - rng)*vdd})
vtrim0 trimsrc0 0 {bit0*vdd}
vtrim1 trimsrc1 0 {bit1*vdd}
vtrim2 trimsrc2 0 {bit2*vdd}
vtrim3 trimsrc3 0 {bit3*vdd}
vtrim4 trimsrc4 0 {bit4*vdd}
vtrim5 trimsrc5 0 {bit5*vdd}
vtrim6 trimsrc6 0 {bit6*vdd}

ren    ensrc    en    1k
rhold  holdsrc  hold  1k
rrange rangesrc range 1k
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k
rtrim4 trimsrc4 trim4 1k
rtrim5 trimsrc5 trim5 1k
rtrim6 trimsrc6 trim6 1k

* ---------------------------------------------------------------------------
* Device under test and pin load
* ---------------------------------------------------------------------------

xdut vdd 0 vref en hold range trim0 trim1 trim2 trim3 trim4 trim5 trim6 out outq finosc_core

cload out 0 10p
rload out 0 100k
