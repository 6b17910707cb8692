* finosc bias bench: start-up, enable, hold release and references
* ---------------------------------------------------------------------------
* bias.sp                supply ramp, enable step and hold pin
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, reference and control pins
* ---------------------------------------------------------------------------
* The supply ramps from 0 to vdd over 10 us with EN following it. EN falls at
* 30 us and rises again at 40 us, and HOLD is high from 50 to 52 us. Control
* pins go through 1 kohm with 1 ns edges.

vsup      vdd     0 pwl(0 0 10u {vdd})
vrefsrc   vrefsrc 0 {vref}
rref      vrefsrc vref 1k
vensrc    ensrc   0 pwl(0 0 10u {vdd} 30u {vdd} 30.001u 0 40u 0 40.001u {vdd})
ren       ensrc   en 1k
vholdsrc  holdsrc 0 pwl(0 0 50u 0 50.001u {vdd} 52u {vdd} 52.001u 0)
rhold     holdsrc hold 1k

xdut      vdd 0 vref en hold vcmq vkick vtop vbot holdi holdb
+         ib1 ib2 ib3 ib4 ib5 ib6 ib7 finosc_bias

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* Each output feeds a consumer diode as the buffers build it. IB1 is read
* through vprobe. The hold outputs drive 0.3 pF of switch gates each.

vprobe    ib1     ib1load 0
xload1    ib1load ib1load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xload2    ib2     ib2     0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xload3    ib3     ib3     0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xload4    ib4     ib4     0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xload5    ib5     ib5     0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xload6    ib6     ib6     0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xload7    ib7     ib7     0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xcholdi   holdi   0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xcholdb   holdb   0 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

.control
set num_threads=1

tran 5n 60u
let half = vdd/2

* ---------------------------------------------------------------------------
* Settled values
* ---------------------------------------------------------------------------
* With EN low the output pfets see off_gate_mv of gate drive. The consumer
* diodes then discharge slowly, so their current says little about leakage.

let ib_up = -1
let ib_en = -1
meas tran ib_up find i(vprobe) at=29u
meas tran ib_en find i(vprobe) at=49u
if ib_up <= 0 | ib_en <= 0
  echo "Error: no bias current"
  quit 1
end
meas tran vcmq_v find v(vcmq) at=29u
meas tran vkick_v find v(vkick) at=29u
meas tran vtop_v find v(vtop) at=29u
meas tran vbot_v find v(vbot) at=29u
meas tran idd_on find i(vsup) at=29u
let gate_drive = v(vdd) - v(xdut.vbp)
meas tran gate_off find gate_drive at=39u
meas tran vref_on find i(vrefsrc) at=29u
meas tran vcmq_off find v(vcmq) at=39u
meas tran holdi_off find v(holdi) at=39u
meas tran holdi_pin find v(holdi) at=51u
meas tran holdi_end find v(holdi) at=59u

let ib_ua = 1e6*ib_up
let ib_en_ua = 1e6*ib_en
let bias_idd_ua = -1e6*idd_on
let vref_ua = -1e6*vref_on
let off_gate_mv = 1e3*gate_off
let holdi_off_v = holdi_off
let holdi_pin_v = holdi_pin
let holdi_run_v = holdi_end
echo "ib_ua = $&ib_ua"
echo "ib_en_ua = $&ib_en_ua"
echo "bias_idd_ua = $&bias_idd_ua"
echo "vref_ua = $&vref_ua"
echo "off_gate_mv = $&off_gate_mv"
echo "holdi_off_v = $&holdi_off_v"
echo "holdi_pin_v = $&holdi_pin_v"
echo "holdi_run_v = $&holdi_run_v"

* ---------------------------------------------------------------------------
* Start-up and hold release
* ---------------------------------------------------------------------------
* Start after power-up counts from the supply passing 1.62 V, the bottom of
* its range, and start after enable from the EN step at 40 us. A current that
* is already at 95 % when the supply enters its range counts as zero.

let up95 = 0.95*ib_up
let en95 = 0.95*ib_en
let supply_in = -1
let ramp_done = -1
let enable_done = -1
let release_up = -1
let release_en = -1
meas tran supply_in when v(vdd)=1.62 rise=1
meas tran ramp_done when i(vprobe)=up95 rise=1
meas tran enable_done when i(vprobe)=en95 rise=1 from=40u
meas tran release_up when v(holdi)=half fall=last to=29u
meas tran release_en when v(holdi)=half fall=1 from=40u
if supply_in < 0 | ramp_done < 0 | enable_done < 0 | release_up < 0 | release_en < 0
  echo "Error: a start-up or release edge was not found"
  quit 1
end

let start_up_us = 1e6*(ramp_done - supply_in)
if start_up_us < 0
  let start_up_us = 0
end
let start_en_us = 1e6*(enable_done - 40u)
let start_us = start_up_us
if start_en_us > start_up_us
  let start_us = start_en_us
end
let hold_release_us = 1e6*(release_en - 40u)
let hold_release_up_us = 1e6*(release_up - supply_in)
echo "start_up_us = $&start_up_us"
echo "start_en_us = $&start_en_us"
echo "start_us = $&start_us"
echo "hold_release_us = $&hold_release_us"
echo "hold_release_up_us = $&hold_release_up_us"
.endc

.end
