* finosc triode share bench: low-range harmonics with the triode isolated
* ---------------------------------------------------------------------------
* triodeshare.sp         low-range HD2 with the triode isolated
* ---------------------------------------------------------------------------
.param code  = 55
.param rng   = 0
.param hold  = 0
.param tsw   = 1
.param awake = 0
.include benches/timing.sp
.include benches/harness.sp

* ---------------------------------------------------------------------------
* Case elements
* ---------------------------------------------------------------------------
* Each element reaches into the core by its flattened node name and is open
* unless its case selects it. A pinned gate sits 1 ohm from its source, so
* the error amplifier's current and the clip paths no longer move it.

.param tappin      = 0
.param vcmpin      = 0
.param vcmfree     = 1
.param fixed       = 0
.param gatetap     = -0.33
.param gatevcm     = -0.33
.param vcmlevel    = 1.0
.param conductance = 60u
.param meansquare  = 2m

vgatetap  tapsource xdut.r1tap      {gatetap}
rgatetap  tapsource xdut.xagc.gate  {1 + 1e12*(1 - tappin)}
vgatevcm  vcmsource xdut.vcm        {gatevcm}
rgatevcm  vcmsource xdut.xagc.gate  {1 + 1e12*(1 - vcmpin)}
vvcmlevel vcmpinned 0               {vcmlevel}
rvcmlevel vcmpinned xdut.vcm        {1 + 1e12*vcmfree}

* The fixed resistor stands in for the triode at its settled conductance.
* gm1 compresses too little at 100 mV to hold the tone against a linear
* loss, so a slow trim of 2 % per unit of mean-square error and 200 per
* second of its integral holds the amplitude. Its 20 us smoothing leaves
* the conductance a ripple of about 0.03 %, far below any harmonic read here.
brectify  rectified 0         v = (v(xdut.x) - v(xdut.vcm))^2/{meansquare}
rsmooth   rectified envelope  20k
csmooth   envelope  0         1n
btrim     0         trim      i = {fixed*200}*(v(envelope) - 1)
ctrim     trim      0         1
bfixed    xdut.x    xdut.vcm  i = {fixed*conductance}*(1 + 0.02*(v(envelope) - 1) + v(trim))*(v(xdut.x) - v(xdut.vcm))

* R1a and R1b alone, to turn the settled swings into the triode's conductance.
* The first copy shorts R1b and the second R1a.
vr1a      r1acopy   0         0.1
xr1acopy  r1acopy   0 r1atap 0 0 finosc_r1
vr1b      r1bcopy   0         0.1
xr1bcopy  r1bcopy   r1bcopy r1btap 0 0 finosc_r1

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Cases
* ---------------------------------------------------------------------------
* loop       as built
* vcm        vcm pinned at its settled level
* held       gate pinned at its settled level above the R1b tap
* bare       gate pinned at its settled level above vcm, with no share
* resistor   triode off and gate pinned as in held, with a fixed resistor of
*            the triode's settled conductance

setplot const
compose casetap   values 0 0 1 0 1
compose casevcm   values 0 0 0 1 0
compose casefree  values 1 0 1 1 1
compose casefixed values 0 0 0 0 1
let index = 0
set casename  = ( loop vcm held bare resistor )
set nodename  = ( xdut.z1 xdut.z2 xdut.w1 outq out xdut.vcm )
set waves     = ( v(out) v(outq) v(xdut.z1) v(xdut.z2) v(xdut.w1) v(xdut.vcm) v(xdut.x) v(xdut.r1tap) v(xdut.xagc.gate) )

echo "case      node       fund_mv   hd2_pct   hd3_pct"
foreach name $casename
  let setting = casetap[index]
  alterparam tappin = $&setting
  let setting = casevcm[index]
  alterparam vcmpin = $&setting
  let setting = casefree[index]
  alterparam vcmfree = $&setting
  let setting = casefixed[index]
  alterparam fixed = $&setting
  reset

* The netlist cannot drop the triode, so the resistor case moves its
* threshold 1.5 V away, which leaves it under a picoampere.
  if casefixed[index] > 0.5
    alter @m.xdut.xagc.xtriode.msky130_fd_pr__pfet_01v8_lvt[delvto] = -1.5
  end
  save $waves i(vr1a) i(vr1b)
  tran 20n $&low_stop 0 20n
  let level = -0.1/mean(i(vr1a))
  set r1a = "$&level"
  let level = -0.1/mean(i(vr1b))
  set r1b = "$&level"

* Window of whole cycles
  linearize $waves
  meas tran outdc avg v(out) from=$&low_from to=$&low_stop
  meas tran firstrise when v(out)=$&outdc rise=1 td=$&low_from
  meas tran nextrise when v(out)=$&outdc rise=2 td=$&low_from
  meas tran lastrise when v(out)=$&outdc rise=last td=$&low_from
  let cycles = floor((lastrise - firstrise)/(nextrise - firstrise) + 0.5)
  let tone = cycles/(lastrise - firstrise)
  let inside = (time ge firstrise) and (time lt lastrise)
  let span = mean(inside)

* Settled levels and conductance, kept for the later cases
  if index = 0
    let drop = v(xdut.x) - v(xdut.vcm)
    let triode = (v(xdut.z1) - v(xdut.x))/$r1a - drop/$r1b
    let level = mean(inside*(v(xdut.xagc.gate) - v(xdut.r1tap)))/span
    alterparam gatetap = $&level
    let level = mean(inside*(v(xdut.xagc.gate) - v(xdut.vcm)))/span
    alterparam gatevcm = $&level
    let level = mean(inside*v(xdut.vcm))/span
    alterparam vcmlevel = $&level
    let level = mean(inside*drop^2)/span
    alterparam meansquare = $&level
    let level = mean(inside*triode*drop)/mean(inside*drop^2)
    alterparam conductance = $&level
    set settled = "$&level"
  end

* Harmonics through a Hann window over whole cycles
  let phase = 2*pi*tone*(time - firstrise)
  let window = inside*(1 - cos(phase/cycles))
  let weight = mean(window)
  foreach node $nodename
    let wave = v($node) - mean(window*v($node))/weight
    let h1 = sqrt(mean(window*wave*cos(phase))^2 + mean(window*wave*sin(phase))^2)
    let h2 = sqrt(mean(window*wave*cos(2*phase))^2 + mean(window*wave*sin(2*phase))^2)
    let h3 = sqrt(mean(window*wave*cos(3*phase))^2 + mean(window*wave*sin(3*phase))^2)
    let fund_mv = 2e3*h1/weight
    let hd2_pct = 100*h2/h1
    let hd3_pct = 100*h3/h1
    echo "$name $node $&fund_mv $&hd2_pct $&hd3_pct"
  end
  let tone_khz = 1e-3*tone
  echo "$name tone_khz $&tone_khz"
  let index = index + 1
end
echo "triode settled conductance $settled S"
.endc
