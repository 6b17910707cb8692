* finosc dac bench: gm2 transfer curves at all 128 codes
* ---------------------------------------------------------------------------
* dac.sp                 transfer of gm2 by code, high range
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, bias and control pins
* ---------------------------------------------------------------------------

vsup    vdd      0 {vdd}
vrefs   vrefsrc  0 {vref}
rref    vrefsrc  vref 1k
ven     en       0 {vdd}
vhold   hold     0 0

* The DAC takes its reference from the bias block, because the trim step at
* slow_cold depends on the bias current that the corner gives.
xbias   vdd 0 vref en hold vcmq vkick vtop vbot holdi holdb
+       spare spare spare spare spare ibnprobe ibn finosc_bias
xspare  spare spare 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=2 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=5 mult=5

vrange  rangesrc 0 {vdd}
vtrim0  trimsrc0 0 0
vtrim1  trimsrc1 0 0
vtrim2  trimsrc2 0 0
vtrim3  trimsrc3 0 0
vtrim4  trimsrc4 0 0
vtrim5  trimsrc5 0 0
vtrim6  trimsrc6 0 0
rrange  rangesrc range 1k
rtrim0  trimsrc0 trim0 1k
rtrim1  trimsrc1 trim1 1k
rtrim2  trimsrc2 trim2 1k
rtrim3  trimsrc3 trim3 1k
rtrim4  trimsrc4 trim4 1k
rtrim5  trimsrc5 trim5 1k
rtrim6  trimsrc6 trim6 1k

* ---------------------------------------------------------------------------
* gm2 with its DAC, Z held at 1.0 V
* ---------------------------------------------------------------------------

* INP rests at 1.0 V for the operating point, then ramps over +-120 mV
vinp    inpsrc   0 pwl(0 1.0 5u 1.0 10u 0.88 250u 1.12)
rinp    inpsrc   inp 100
vvcm    vcm      0 1.0
vz      z        0 1.0

xdac    vdd 0 ibn range trim0 trim1 trim2 trim3 trim4 trim5 trim6
+       t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 finosc_dac
xdut    vdd 0 inp vcm z
+       t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 finosc_gm2

* ---------------------------------------------------------------------------
* Tail probe
* ---------------------------------------------------------------------------
* A second DAC on the same pins, its T0 on a source for current and
* compliance and the other tails at 0.45 V.

vprobe  tprobe   0 0.45
vrest   trest    0 0.45
xprobe  vdd 0 ibnprobe range trim0 trim1 trim2 trim3 trim4 trim5 trim6
+       tprobe trest trest trest trest trest trest trest trest trest trest trest
+       trest trest trest trest finosc_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vhigh = @vsup[dc]

* ---------------------------------------------------------------------------
* Transfer at every code
* ---------------------------------------------------------------------------
* A slow transient ramp of INP for each code is written to dac_code_N.dat,
* and the post script takes the fundamental under a 100 mV sine. A DC sweep
* is avoided on purpose, because with the DAC's switches it falls back to
* gmin stepping at every point and takes five times as long.

let code = 0
while code < 128
  alter vtrim0 dc = vhigh*(code - 2*floor(code/2))
  alter vtrim1 dc = vhigh*(floor(code/2)  - 2*floor(code/4))
  alter vtrim2 dc = vhigh*(floor(code/4)  - 2*floor(code/8))
  alter vtrim3 dc = vhigh*(floor(code/8)  - 2*floor(code/16))
  alter vtrim4 dc = vhigh*(floor(code/16) - 2*floor(code/32))
  alter vtrim5 dc = vhigh*(floor(code/32) - 2*floor(code/64))
  alter vtrim6 dc = vhigh*(floor(code/64) - 2*floor(code/128))
  set number = "$&code"

  if code = 0 | code = 55 | code = 127
    op
    let tail_mv = 1e3*v(t0)
    let tail_ua = -1e6*i(vprobe)
    echo "tail_code{$number}_mv = $&tail_mv"
    echo "tail_code{$number}_ua = $&tail_ua"
  end

  tran 2u 250u 10u 2u
  wrdata dac_code_{$number}.dat v(inp) i(vz)

  destroy all
  setplot const
  let code = code + 1
end

* ---------------------------------------------------------------------------
* Tail compliance at code 127
* ---------------------------------------------------------------------------
* The least T0 voltage at which the tail current stays within 1 % of the
* straight line through its values at 0.45 V and 0.6 V, so that the output
* resistance of the tail is not counted as a loss of compliance.

dc vprobe 0 0.6 0.01
let itail = -i(vprobe)
let slope = (itail[60] - itail[45])/0.15
let line = itail[45] + slope*(v(tprobe) - 0.45)
let saturated = itail ge 0.99*line
let index = 45
while index > 0
  if saturated[index - 1] = 0
    break
  end
  let index = index - 1
end
let tail_compliance_mv = 1e3*v(tprobe)[index]
echo "tail_compliance_mv = $&tail_compliance_mv"
.endc

.end
