* finosc common-mode buffer bench: harmonics, DC load and recovery on VCM
* ---------------------------------------------------------------------------
* vcmbuf.sp              finosc_vcmbuf with sine, DC and start-up loads
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, bias and reference
* ---------------------------------------------------------------------------

vsup      vdd     0 {vdd}
ibias     vdd     ibn 2u
vqsrc     qsrc    0 1.0
rq        qsrc    vcmq 1k

xdut      vdd 0 vcmq vcm ibn finosc_vcmbuf

* ---------------------------------------------------------------------------
* Load
* ---------------------------------------------------------------------------
* The sine current stands for what R1, the triode and the gm2 divider return
* at the low-range tone. Its frequency is changed with alter. 3 pF stands for
* the 16 N gates of gm2, the triode well and the wiring. itest is the DC load.

iload     vcm     0 dc 0 sin(0 15u 250k 0 0 0)
itest     vcm     0 dc 0
xcload    vcm     0 sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5

* ---------------------------------------------------------------------------
* Recovery copy
* ---------------------------------------------------------------------------
* A second buffer on its own supply starts with IBN at zero and VCM held at
* vpre by a transmission gate. At 2 us the gate opens and IBN ramps to 2 uA
* in 0.2 us. vpre is VDD (1.8 V at tt) in the first run and VSS in the
* second.

vsuprec   vddrec  0 {vdd}
ibiasrec  vddrec  ibnrec pwl(0 0 2u 0 2.2u 2u)
xrec      vddrec 0 vcmq vcmrec ibnrec finosc_vcmbuf
xcrec     vcmrec  0 sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5

vpre      pre     0 {vdd}
vclosesrc closesrc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rclose    closesrc close 1k
vopensrc  opensrc 0 pwl(0 0 2u 0 2.001u {vdd})
ropen     opensrc open 1k
xpren     pre     close  vcmrec 0      sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprep     pre     open   vcmrec vddrec sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

op
let vcm_offset_mv = 1e3*(v(vcm) - v(vcmq))
let vcmbuf_idd_ua = -1e6*i(vsup) - 2
echo "vcm_offset_mv = $&vcm_offset_mv"
echo "vcmbuf_idd_ua = $&vcmbuf_idd_ua"

* ---------------------------------------------------------------------------
* DC sink and source
* ---------------------------------------------------------------------------

alter itest dc = -40u
op
let sink_40ua_mv = 1e3*(v(vcm) - v(vcmq))
echo "sink_40ua_mv = $&sink_40ua_mv"

alter itest dc = 40u
op
let source_40ua_mv = 1e3*(v(vcm) - v(vcmq))
echo "source_40ua_mv = $&source_40ua_mv"
alter itest dc = 0

* ---------------------------------------------------------------------------
* Harmonics at 250 kHz
* ---------------------------------------------------------------------------
* Four whole periods are kept after 24 us and the last sample is dropped.

tran 4n 40u 24u 4n
linearize v(vcm)
let points = length(time) - 1
if points < 3990
  echo "Error: transient kept only $&points points"
  quit 1
end
let last = points - 1
let phi = 2*pi*250e3*time[0,last]
let wave = v(vcm)[0,last]
let h1 = sqrt(mean(wave*sin(phi))^2   + mean(wave*cos(phi))^2)
let h2 = sqrt(mean(wave*sin(2*phi))^2 + mean(wave*cos(2*phi))^2)
let h3 = sqrt(mean(wave*sin(3*phi))^2 + mean(wave*cos(3*phi))^2)
let h4 = sqrt(mean(wave*sin(4*phi))^2 + mean(wave*cos(4*phi))^2)
let vcm_h1_mv = 2e3*h1
let vcm_hd2_mv = 2e3*h2
let vcm_hd3_mv = 2e3*h3
let vcm_hd4_mv = 2e3*h4
let vcm_mean_mv = 1e3*(mean(wave) - 1.0)
echo "vcm_h1_mv = $&vcm_h1_mv"
echo "vcm_hd2_mv = $&vcm_hd2_mv"
echo "vcm_hd3_mv = $&vcm_hd3_mv"
echo "vcm_hd4_mv = $&vcm_hd4_mv"
echo "vcm_mean_mv = $&vcm_mean_mv"

* ---------------------------------------------------------------------------
* Harmonics at 1 MHz
* ---------------------------------------------------------------------------

alter @iload[sin] = [ 0 15u 1meg 0 0 0 ]
tran 1n 32u 28u 1n
linearize v(vcm)
let points = length(time) - 1
if points < 3990
  echo "Error: transient kept only $&points points"
  quit 1
end
let last = points - 1
let phi = 2*pi*1e6*time[0,last]
let wave = v(vcm)[0,last]
let h1 = sqrt(mean(wave*sin(phi))^2   + mean(wave*cos(phi))^2)
let h2 = sqrt(mean(wave*sin(2*phi))^2 + mean(wave*cos(2*phi))^2)
let h3 = sqrt(mean(wave*sin(3*phi))^2 + mean(wave*cos(3*phi))^2)
let vcm_h1_1mhz_mv = 2e3*h1
let vcm_hd2_1mhz_mv = 2e3*h2
let vcm_hd3_1mhz_mv = 2e3*h3
echo "vcm_h1_1mhz_mv = $&vcm_h1_1mhz_mv"
echo "vcm_hd2_1mhz_mv = $&vcm_hd2_1mhz_mv"
echo "vcm_hd3_1mhz_mv = $&vcm_hd3_1mhz_mv"

* ---------------------------------------------------------------------------
* Recovery from VDD and from VSS
* ---------------------------------------------------------------------------
* The time counts from the start of IBN to the last sample outside a 10 mV
* band around VCMQ, which VCM must be inside at the end.

tran 2n 12u
let error = abs(v(vcmrec) - v(vcmq))
let final_mv = 1e3*error[length(error) - 1]
let settled = vecmax(time*(error gt 10m))
let recover_high_us = -1
if settled > 2e-6 & final_mv < 10
  let recover_high_us = 1e6*(settled - 2e-6)
end
echo "recover_high_us = $&recover_high_us"
set recover_high = "$&recover_high_us"

alter vpre dc = 0
tran 2n 12u
let error = abs(v(vcmrec) - v(vcmq))
let final_mv = 1e3*error[length(error) - 1]
let settled = vecmax(time*(error gt 10m))
let recover_low_us = -1
if settled > 2e-6 & final_mv < 10
  let recover_low_us = 1e6*(settled - 2e-6)
end
echo "recover_low_us = $&recover_low_us"

let recover_us = $recover_high
if recover_low_us > recover_us
  let recover_us = recover_low_us
end
if $recover_high < 0 | recover_low_us < 0
  echo "Error: VCM did not settle within 10 mV of VCMQ"
  quit 1
end
echo "recover_us = $&recover_us"
.endc

.end
