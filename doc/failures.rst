======================
finosc design failures
======================

Each failure met while designing finosc is kept here with its cause and fix,
block by block. The runs named are the block benches at the corner given.

1 gm1 transconductor
====================

1. A self-biased cascode load, with its resistor in the diode branch, left
   the input device 75 mV of drain-source voltage at slow_cold and gave
   0.88 % HD3 (gm1 bench). A wide-swing cascode biased from its own 2 uA
   branch raised it to 289 mV.
2. With a 0.5 um mirror the cascode's mirror device sat in triode and the
   output conductance at Z was 2.8 uS. An L = 1 um mirror with cascodes of
   twice its width, each in a well tied to its source, gave 0.86 uS.
3. Body effect multiplies the degeneration by n, so gm1 came to 56.6 uS
   against 62.8 uS. Rs was shortened to 25.3 kohm.
4. At 1.62 V the output cascode kept only 0.16 V at a 1.2 V crest of Z
   against a saturation voltage of 0.12 V at tt and 85 C, and its output
   conductance rose fivefold on every crest. The low range's THD read
   2.30 % at tt 1.62 V 27 C and 2.70 % at 85 C, and the high range's
   2.06 % at ff 1.62 V 85 C (range and osc benches, extracted). A smaller
   cascode bias drop starved the mirror instead and raised the harmonic
   current further, a plain mirror of L = 2 um without cascode gave five
   times the HD2 even at 1.8 V, and cascodes of L = 0.5 um did worse at
   every 1.62 V point (scratch harmonic runs of gm1 alone, Z swinging as
   in the core). A mirror three times and cascodes twice as wide run near
   gm/ID 15 with 0.1 V beyond saturation each at ff 1.62 V 85 C, and gave
   1.90 %, 1.89 % and 1.88 % at those three points (CI run of f573a3a).

2 Trim DAC and gm2
==================

1. A resistor-biased pfet cascode in the second DAC went into triode,
   because its drop grows with I1 while the pfet_01v8_lvt Vsg is only
   0.25 V at fast_hot. The code 0 tail read 38 % high and the span 1.60.
   pfet_01v8 units under pfet_01v8_lvt cascodes, with no resistor, fixed it.
2. DC sweeps of the DAC fall back to gmin stepping at every point under the
   kit's compatibility mode, about 10 s a code. The dac bench ramps the input
   slowly in a transient instead, 35 to 45 s a corner.
3. 16 kohm of degeneration in each segment leg cut the span more than the
   step (span 1.69, step 0.735 %) and was taken out again.
4. Measured at 1 MHz, the low-range gm read 1.2 % high, because the open
   tails couple the divider tap into the tail gate line. The gm2 bench
   measures the low range at 250 kHz, where the ratio is 1/16 exactly.
5. With the bias block's own current of 1.45 uA at slow_cold in place of a
   fixed 2 uA, the segments run deeper in weak inversion at code 0, and the
   step there was 0.809 % with an offset of 110 units. The offset was raised
   to 115 units (second DAC diode 170), which gave 0.774 % and a span of
   1.86 at slow_cold (dac bench, slow_cold). The dac bench now takes its
   reference from finosc_bias.
6. Under ten mismatch samples at tt the low-range gm over the high-range gm
   spread by 4.1 % (1 sigma), and the range ratio read 0.2397 to 0.2589
   where a low-range tone was left to measure (gm2 and range benches,
   10 samples, tt). Each segment's 1.2 by 1 um pfet_01v8_lvt mirror, the
   kit's worst-matched device, set most of it. A 1 by 3 um mirror gave
   1.47 %, and the 1 by 4 um mirror now in every segment gives 1.19 %, with
   six measurable samples at 0.2473 to 0.2512.
7. The longer mirror gave up the short one's 2 % gain from channel-length
   modulation, so gm2 at code 55 fell 2.6 % and the tone at tt moved from
   1.0105 to 0.9987 MHz. Both end codes keep 3.7 to 5 % of margin, so the
   offset stayed.
8. With the offset at 115 units the dac bench at slow_cold read a largest
   step of 0.780 to 0.841 % over ten samples, from a nominal 0.777 % at
   code 0 and the second DAC's pfet units at the carries. The offset went
   to 120 units on both DACs (second DAC diode 175) and those units to
   4 by 12 um, which gave 0.748 to 0.771 % at slow_cold and 0.653 to 0.666 %
   at fast_hot (dac bench, 10 samples). An offset above about 122 units
   would take the span at fast_hot under 1.667.
9. With the drawn gm1, gm2 and buffers extracted, the tone fell about 2 %
   against the schematics, and at slow_cold code 127 gave only 0.9842 MHz,
   so the trim bench found no code there (sign-off run of commit 999e319).
   At 27 C code 0 at fast_hot gave 0.9476 MHz. C1 and C2 went from 4.55 pF
   to 4.40 pF, which centres the two end codes on 1 MHz.
10. gm2's offset at W1 moves by about 18 mV per volt of supply, because the
    diode side's drain follows VDD while Z2 sits at vcm. The pair's
    channel-length modulation carries about four fifths of it and the
    mirror the rest (operating points of one segment at tt). Through Z1's
    DC level it puts a DC drain-source voltage on the triode, whose cubic
    term turns it into low-range HD2 of about 0.12 % per mV at W1 (range
    bench at tt 1.62 V with a source in series with DIBA2's N input,
    scratch runs). A pair of L = 6 um or a mirror of L = 8 um took only 12 %
    and 8 % off the slope. Cascodes over both sides of every pair, gated
    150 mV above vcm, cut the slope to a fifth and kept 0.125 V across the
    cascode at the high range's Z2 trough at ff 1.62 V 85 C. They moved the
    low range's THD at tt 1.62 V from 1.90 to 1.81 % at 27 C and from 1.77
    to 1.82 % at 85 C, raised it at 1.98 V from 1.21 to 1.27 %, took the
    high range at ff 1.62 V 85 C from 1.66 to 1.49 % and lowered the tone
    by 0.8 % (range and osc benches on the schematics, the gate driven from
    an ideal source, scratch runs). Extrapolated from the offset runs, the
    HD2 null lies near a W1 offset of -10 mV rather than at zero, so an
    offset-free gm2 gives only the mid-supply HD2, and the cascodes were
    not kept.

3 Buffers
=========

1. A mismatch in current density between the first-stage mirror and the
   output pfet left 30 nA of offset current, which the compressed pair Gm
   turned into 0.57 % HD2. The drive pfet now runs at the mirror's density
   with the same L.
2. Undegenerated weak-inversion pairs must carry the Miller current at the
   zero crossings and lose half their Gm toward the crest, which left 0.3 to
   0.5 % HD3. 100 kohm of degeneration per pair brought it to 0.04 %.
3. Unequal common-mode swings of the two pairs gave 0.13 % HD2 through body
   effect. Each core-buffer pair now has its body on the middle of its
   degeneration, in a p-well of its own. The output buffer keeps its body on
   VSS, where the same change raised HD2.
4. The 200 kohm divider load of gm2 lowered the core buffer's gain by 1.4 %
   at fast_hot. Mirror and drive at L = 0.75 um gave 0.5 %.
5. The core buffer's phase margin was 48.5 degrees at fast_hot. Rz went from
   35 to 60 kohm and Cc down to 0.1 pF, so the lag at 1 MHz stays under
   3 degrees at slow_cold.

4 Bias
======

1. The pfet diode of the beta multiplier was wired to the wrong node and the
   core settled at 0.17 uA. The wide nfet's drain now drives the pfet diode.
2. An nfet_01v8 start-up injector with a 0.7 V threshold took 15 us at
   slow_cold. An lvt injector that pulls the pfet gates down, with a stronger
   pull-up, takes 1 us.
3. At the end of a low-to-high range hold OUT sat 24.8 mV from its settled
   mean (rangeswitch bench, tt). Scratch runs showed that RANGE's flip
   pulls VKICK and VCMQ, 1 pF taps of the VREF divider, about 40 mV down
   through the Z2 hold switch, and that they settle 7 mV below their
   low-range level, because gm2's high-range output current flows into the
   kick tap while Z1 sits 8 mV under vcm in its own switch. A 4 us hold
   still left OUT 10 mV off, and 5 pF tap filters only slowed the
   recovery. Neither was kept. The fix needs a kick level that does not
   load the divider, which is not built yet.

5 vcm buffer
============

1. Widening the gate-bias diode of the class-AB output the wrong way cut the
   quiescent current to 0.6 uA, and vcm ran away under load. A
   minimum-width diode 20 um long, a 1:400 copy of the output nfet, restored
   15 uA.
2. In the whole core, vcm floats while the IP is powered down and the hold
   switch ties Z1 to it. At enable gm1 saw a large input and pushed its whole
   tail current into vcm, which the AC-coupled class-AB output could not sink
   beyond its 15 uA quiescent current, and vcm latched near 1.5 V with no
   tone (osc bench, tt, with the amplitude loop replaced by a fixed
   resistor). The output stage was redesigned to sink and source at DC.

6 Amplitude loop
================

1. The triode was written as w=3 nf=4, which in these models is 3 um in
   all, so the loop had far too little conductance. It is now w=3 m=4.
2. A res_high_po from the error amplifier to the triode gate leaked part of
   the drain-source swing into the gate and left 1.7 % HD2 on the low range.
   The gate is now driven as a current, with a capacitor-coupled
   proportional path, and HD2 fell to 0.44 % (behavioural core).
3. A 4:1 replica ratio from the crest-deficit estimate gave about +-7 %
   amplitude from -40 C to 85 C. A 2:1 ratio with a 27 mV offset on the
   replica gate holds it within about 1 % (behavioural core).
4. A single-ended error amplifier at a 0.75 V gate left -7.7 mV of error and
   87 mV of amplitude at fast_hot. A symmetric self-cascoded amplifier
   replaced it.
5. A pfet-diode preset drifted 1.5 mV/K against the 0.7 mV/K needed, so the
   tone died at -40 C and overshot at 85 C. A servo on one triode finger
   beside a resistor of the R1 mix replaced it.
6. nA mirrors with large gate area took 20 to 200 us to wake, and the tone
   died. Small mirror devices and faster bias diodes fixed it.
7. Resetting the coupling tap to a 0.8 Mohm divider tap left it 110 mV off
   at release. The tap is reset to VCMQ and the offset moved to the replica.
8. A 250 nA preset driver could not slew the 4.5 pF gate network within the
   hold. A 4 uA sink switched by HOLDI does.
9. Pulling the hold node and the replica low while held kicked the gate at
   release. Both are now precharged from a replica follower.
10. In the whole core the loop, tuned on a behavioural core, overshot to
    about 260 mV and took over 200 us to come back, because its integral
    path ran on 4.5 nA and the real core needs a lower gate than the preset
    (osc bench, tt). The integral tail went to 36 nA and the proportional
    loads to 2.8 Mohm, which settled the tone in 36 us at tt.
11. The held node was not settled at release. Bias start-up lifted it to
    about 1.05 V and a 250 nA sink into 2.1 pF could not bring it down in
    time, so at tt it was released 150 mV above the replica (osc bench, tt).
    The precharge sink went to 500 nA with a follower of 32 units that
    follows VTOP.
12. The preset step coupled through the proportional capacitor and left the
    proportional load node 0.25 V low at release, which kicked the gate
    50 mV up. The loads went to 0.7 Mohm at 750 nA, and a switch keeps both
    load nodes together while held.
13. With an 8 mV/us droop the detector lagged a falling envelope and the
    loop overshot downward. The bleed is now 23 nA, 12 mV/us.
14. A weak-inversion floor follower on the held node, meant to keep it below
    the replica, leaked a third of the bleed and the fast_hot amplitude fell
    to 66 mV. It was dropped.
15. On the low range at fast_hot the tone grew to about 300 mV, died and
    regrew every 80 us (range bench, fast_hot). The preset sits 107 mV above
    the settled gate there, and the detector, which updates once a period,
    is four times slower on the low range. Half the integral current is now
    switched off while RANGE is low, and the low range settles in 82 us at
    fast_hot (range bench, fast_hot).
16. Run by hand on a deck copied from the sign-off folder, ngspice stops at
    slow_cold with "Fatal: Pclm not positive" in the vcm buffer unless its
    start-up file sets ng_nomodcheck and ngbehavior=hsa, as the sign-off
    tool's does.
17. At the code that trim records at fast_hot (code 3) the low-range THD
    was 2.69 %, almost all HD2, against 1.91 % at the nominal code (trim and
    range benches, fast_hot). At code 3 the tone is lower, so the same
    harmonic currents meet a larger impedance at Z1. The HD2 comes mainly
    from the 250 kHz ripple of the held peak reaching the gate through the
    proportional path. A switched 3 pF, and then 1 pF, on each proportional
    load node while RANGE is low cut HD2 at the nominal code to 1.44 % and
    1.63 %, but the slower path squegged the low range at code 3 (range
    bench at code 3, fast_hot), so both were taken out. The row stays open.

18. The revised loop's triode gate took 0.633 of the drain-source swing
    through capacitors to X and vcm, and the low range read thd_low 2.82 %
    (HD2 2.59 %) at tt (range bench). A sweep of that share gave HD2 of
    5.59, 3.77, 1.97, 2.60 and 4.60 % at 0.30, 0.40, 0.50, 0.633 and 0.75,
    and the 14 pF integrator, returned to a quiet node, pulled and shifted
    the share through the series resistor. The share is now 0.55 and the
    integrator returns to a tap of R1b at the same share, which gave
    thd_low 1.33 % (HD2 0.57 %) at tt.
19. The loop's port for that tap was first named TAP while the detector's
    coupling node inside was named tap. ngspice does not tell case apart,
    so both were one net, and the tone ran at 0.666 MHz with 27.9 % THD
    (osc bench, tt). The port is R1TAP, and no other subcircuit holds two
    names that differ only in case.
20. The low range rang with a period near 60 us and squegged at code 0
    (agcstep bench, tt). The proportional gain was about three times too
    high for the crest delay and the pole of the series resistor with the
    gate capacitors, and the full clip excess drove the gate 40 mV past its
    settled level. The low-range tail went from 5 nA to about 1.7 nA, the
    gate capacitors were halved and the low-range clip was cut to a third.
    A 2.5 nA tail rang at +-15 % and was dropped.
21. The high range overshot a target step by 29.5 to 32.7 % (agcstep, tt),
    because each transfer moved the held level only half way. The held and
    replica capacitors went from 1 pF to 0.5 pF, which gave 25 %.
22. At slow_cold the high range started in 63.8 us (osc bench). The
    integrator started 130 mV above the park, and the clip tripped only
    near 1.75 times the target at -40 C. The clip threshold is 120 % on the
    high range and the hold clamp four times wider, which gave 46.4 us. A
    120 % clip on the low range as well dipped that tone to a fifth of its
    target (startup_low 200.7 us), so the threshold switches with RANGE.
23. At fast_hot the low range's first overshoot latches the core with OUT
    at 0.677 V, and at slow_cold the low-range tone stays in gm1
    compression at about 255 mV, because the crest timer goes stale there
    and the forced switches hand the follower's mean to the error
    amplifier (range bench, both corners). Both failures predate the
    changes of items 20 to 22.
24. At fast_hot the latch held because the trough clip read the coupling
    tap, which settles back to VCMQ within its 11 us corner, so the clip let
    go after about two periods and the error amplifier then turned the
    triode off (agcstep bench, fast_hot, low range, code 0). The trough clip
    now reads OUT itself, which met every agcstep row at fast_hot on the
    schematics.
25. At slow_cold the crest clip's 2 by 2 um pfet diode needed 1.06 V and
    left its input device 30 mV, so the crest side passed about a seventh of
    its excess (range bench, slow_cold). The diode, its copy and the flag
    source are 8 by 1 um, which brought the low-range envelope's fall over
    the window from 27.6 % to 5.9 %. It still does not settle there. lvt
    diodes settled it in 143 us, but their leakage at zero Vsg, a few nA
    against a 1.7 nA tail, pulled fast_hot's amplitude to 75 mV.
26. Stronger low-range clip drains (two thirds and all of the excess) and a
    mute of the error amplifier while clipped did not settle slow_cold and
    lost the tt tone for up to 200 us, so none was kept.
27. With the whole excess as the low-range drain, the tt tone died from 60
    to 140 us, and at code 0 it died for about 120 us after the first
    compression (scratch runs of the range bench). The error amplifier's
    nA tail took about 100 us after enable to charge the pair's 2 pF common
    node and its mirror gates, and gave no output until then. A wake branch
    now drives 350 nA into the tail and 175 nA into the replica-side diode
    while held.
28. With the wake switch at the replica-side diode, the fast_hot low-range
    tone settled at 65.6 mV, because the switch leaked into that mirror.
    Both wake switches sit on the supply side with l=0.5.
29. In compression at slow_cold the error amplifier pushed the gate up at 5
    to 7 nA on stale held crests against a 40 to 57 nA drain, and the clip
    flag never rose, because it copied only the crest side, which passes 13
    to 22 nA there. On the low range the trough clip raises the flag too,
    and the flag opens the amplifier's sourcing output.
30. The whole excess as the low-range drain, uncapped, took the fast_hot
    gate more than 100 mV down within 20 us and the tone squegged and was
    lost. A cascode from pkfeed caps the drain.
31. After compression the slow_cold gate landed 7 to 20 mV from its settled
    level and the error amplifier alone took over 150 us to close that, so
    the envelope still fell 5.3 % over the window. A low-range downward
    path from the held levels, off while the clip flag is up, lands the
    gate. Left on in compression, where held crests read high, it drained
    the tt gate past its settled level and the tone died for 80 us. With
    items 27 to 31 the low range settles at every sign-off corner (range
    bench, commit 7a49a21), which is the third recorded attempt at it.
32. thd_low read 2.12 % at tt, almost all HD2 (range bench). The gate took
    0.513 of the drain-source swing, not the 0.55 of its capacitors,
    because the triode's own gate capacitance and the wire load pull it
    toward vcm, while the HD2 null of the pfet_01v8_lvt with its well on vcm
    lies near 0.60. The capacitors are 0.61 and 0.39 pF and the R1b tap sits
    at 0.565, which gives a share of 0.567 and 1.39 % at tt.
33. The low-range HD2 moved by about 1 % when gm2's mirrors changed. The
    triode's cubic term turns a DC offset across it into HD2, up to about
    0.15 % at OUT per mV, and Z1's mean follows about four times gm2's input
    offset through the Z2 integrator, so X moved from -7.9 to -1.8 mV
    against vcm. The two settled HD2 values seen earlier were these two
    circuits, not two states of one.
34. A share at tt's best of 0.585 raised fast_hot at code 4 to 1.89 %,
    because X sits 7.5 mV under vcm there and moves that corner's null to
    about 0.53. The share was lowered to 0.567, which gives 1.66 % there.
35. The loop's comments gave the error amplifier's low-range tail as
    1.7 nA, the timer sources as 16 nA and the park feed as 49 nA, from the
    W/L ratios of xea's current. A probe of the range bench at tt on commit
    7a49a21 read 4.8 nA, 45 nA and 130 nA, because the 0.42 um pfet copies
    carry about three times their W/L share, so the missing-crest timers
    fire after about 4 us rather than 10 us. The comments now give the
    simulated currents.
36. Under mismatch at tt four low-range samples read 113 to 127 mV while the
    high range stayed inside its limits (range bench, 10 samples). The 2 by
    0.5 um crest comparator stayed linear on the 25 mV low-range OUTQ, so
    the track ended 16 degrees before OUT's crest, where each millivolt of
    comparator offset moved the amplitude by about 1.2 %. Its pair is now
    8 by 2 um and its loads 4 by 4 um, which put every settled sample
    between 97.2 and 104.6 mV in the helper's run on the loop before
    commit 7a49a21.
37. The longer comparator added 26 ns to the track's end, 9.5 degrees at
    1 MHz, and the high range read 107.4 mV with three of ten samples over
    110 mV. The starved inverter's current went from 1 to 1.5 uA, which
    restores the 80 ns delay.
38. Once the low range settled at slow_cold, thd_low read 2.96 % there
    (HD2 2.21 %, HD3 1.97 %, range bench, commit af45373). At -40 C the
    triode's gate settles near weak inversion, where one device's HD3 at
    the 65 mV swing is about 7 % in a DC scan, and agc_span rules out a
    narrower device. Moving the share alone gave 2.61 % at 0.555 and
    1.62 % at 0.61. A series pair of 8-finger devices on one gate, the
    upper well on the midpoint, with 0.50 and 0.30 pF and the R1b tap at
    0.59, gave 1.41 % at slow_cold, 0.92 % at tt and 1.06 % at fast_hot,
    with startup_low 191 us at slow_cold (helper runs of the range bench on
    af45373). It is not in the netlist yet, because the agcstep,
    rangeswitch, headroom and trim benches had not run with it when this
    session's last sign-off run started.
39. At slow_cold the low range at code 0 stayed near 185 mV for the whole
    agcstep run, so the target step moved its envelope 6.9 mV and no row
    had a value, and after the switch down the low range still fell 5.1 %
    over its window (agcstep and rangeswitch benches, commit 7a49a21). The
    timers of item 35 fired after about 3.6 us, close to that tone's half
    period, so they forced the switches on healthy crests and the held
    level read low. Their sources are now 12.7 um long for the intended
    16 nA, and in runs on af45373 with that change agcstep and rangeswitch
    met every row at slow_cold (overshoot 19.0 % and 2.6 %, settling 17.7
    and 80.0 us, switch_down 142.0 us, switch_up 44.0 us). The same change
    left the trim command's low-range run at fast_hot, code 4, still
    growing 7 % over its window, where it had settled at 101.2 mV on
    af45373 (sign-off run of 5a863bf). Item 40 mends it.
40. At 1.62 V and 85 C, and at the codes that trim records on the slow
    process, the high range took 51 to 90 us from enable to settle
    (scratch runs of the osc deck on 4518f95: 64.1 us at tt 1.62 V 85 C,
    code 55, and 90.1 us at ss 1.62 V 85 C, code 123). One cause was the
    crest comparator's reference qref. It was preset through a lone nfet
    whose gate sat at VDD, and at 1.62 V that nfet could not pass OUTQ's
    1.0 V level, so qref kept the powered-down OUTQ near VDD and fell over
    its RC for 20 to 50 us. The crests were timed wrong in that time, the
    held levels read low through the first overshoot and went stale once
    the tone fell below qref. A pfet beside the nfet makes the preset a
    transmission gate. With it the fast_hot low range at code 4 settles
    (28.9 us, 99.7 mV), where it had lost its tone after the first
    overshoot, and the trim command gives every figure at fast_hot. The
    high range still took 57.5 us at tt 1.62 V 85 C, 79.5 us at ss 1.62 V
    85 C, code 123, and 75.4 us at ss 1.62 V 27 C, code 121, because the
    error amplifier's 70 to 100 nA into the 14 pF integrator carries the
    gate about 2 mV/us down from the park, 250 mV above its settled level
    there. That is open.
41. Four attempts at the rest of item 40 failed, each in scratch runs of
    the osc deck. The low range's held-level drain, switched onto the high
    range without a cap before the preset was mended, drained on stale held
    crests and the tt tone was dead from 14 to 38 us. The clip's excess
    copied into the integrator on the high range squegged at tt. A doubled
    error-amplifier tail on the high range, beside that drain, gave 44.8 us
    at ss 1.62 V 85 C but a 48.5 % overshoot of the target step at
    fast_hot. The same drain with the preset mended and a cascode cap near
    90 nA started the tested points of tt, ss and ff, 1.62 to 1.98 V and
    -40 to 85 C, at the nominal and the recorded codes in 19.3 to 43.8 us,
    and met agcstep and rangeswitch at the three corners (sign-off run in
    the working tree), but it squegged the
    high range at code 0 at ss 1.8 V 27 C and in mismatch sample 6 at tt,
    where the loop before it had settled in 44.4 and 44.8 us. Cap devices
    of 1.5 and 2 times the length, for about two thirds and half of that
    current, took 97.6 us and squegged at code 0 there.
42. Released at the park, the integrator sits 255 to 290 mV above its
    settled level at every corner and code tried, and after the first
    overshoot the envelope falls by about 1 mV/us while the gate creeps down
    (77.6 us at ss 1.62 V 85 C, code 124, and 50.4 us at tt 1.62 V 85 C).
    Seven changes failed. The first six are scratch runs of the osc deck on
    ab68351, given at those two points. A resistor under the hold clamp's
    reference, fed by the park's 130 nA, lowered the preset by 100 to 230 mV
    at tt and gave 68.8 to 32.0 us and 46.0 to 17.9 us, but its drop
    followed the bias current and the sink's headroom, from 85 mV at
    slow_cold, where the sink sits 0.11 V above VSS, to 275 mV at fast_hot.
    A proportional resistor of twice the value made the envelope ring with
    an 8 us period (81.9 and 65.8 us). Half the integrator on the high
    range, or twice the error amplifier's tail with half the resistor, each
    over the 150 mV resistor, gave 24.5 and 30.1 us at ss but 61.0 and 49.7
    % overshoot of the target step at fast_hot, code 0. A share capacitor,
    emptied to VSS while held and joined to the integrator on release,
    starts the loop a fixed share of the park below it. Shares of 0.2, 0.25
    and 0.28 met both points but left the tone squegging for 50 to 100 us at
    code 0 on the slow process at 1.8 V 27 C, and at 1.98 V -40 C for 0.28,
    where the clip's twelve times the excess cut each overshoot to a tenth.
    A clip of four or eight times with shares of 0.25 and 0.3 removed that,
    but let the first overshoot run to 1.8 times the target and took 58.3 us
    at ss 1.62 V 27 C, code 124. The seventh, a share of 0.3 with the clip
    unchanged, was committed as 0c4649a. Its CI run, stopped while
    rangeswitch and the slow process's trim at 1.8 and 1.98 V ran and before
    agcstep, met startup_high at every corner (19.8 to 30.8 us),
    startup_high_low_supply (42.1 us) and startup_trimmed at slow_cold (37.6
    us at code 124, 30.9 us at 85 C), and put every mismatch sample at tt
    between 14.4 and 42.6 us. It took fast_hot's trimmed start-up from 36.1
    to 56.4 us, so it was taken out. At 85 C on the fast process the settled
    gate lies only about a quarter of the park below it, the 0.3 share
    started the loop under it, and at code 5 the tone died on release,
    regrew to 269 mV and squegged against the clip until 56 us. A share
    always moves the preset in proportion to the park, which runs from 0.68
    to 1.05 V, while the distance to the settled gate stays near 270 mV, so
    no one share suits both the slow process at 27 C and the fast process at
    85 C. Item 43 takes a drop that does not follow the park from the
    integrator's own lower plate.
43. On the slow process at 1.98 V and -40 C the high range settled late at
    the nominal code. A harness with CMOS gates on the control pins took
    52.4 us there, and the project's osc deck on a03b618 took 44.7 us (48.8
    us with two inverters on EN, HOLD and RANGE in a scratch copy of the
    harness). Its envelope showed the cause. Released at the park, 0.68 V,
    with the integrator's settled level at 0.41 V, the tone overshot to
    twice the target, the high-range clip pulled the gate to VSS, the tone
    collapsed, and the upward fast path raised the integrator toward the
    park again, four or five times over. At code 0 the same corner took
    84.2 us. Two changes failed alone, each in scratch runs of the osc deck.
    A release step, which moves the integrator's lower plate from VREF to
    the R1b tap on release and so starts the loop about 200 mV below the
    park at every corner, gave 15.4 us at ss 1.62 V 85 C, code 124, 30.8 us
    at tt 1.62 V 85 C and 41.7 us at the corner above, but at ss 1.8 V 27 C,
    code 0, the first clip pulled the gate to VSS, the tone fell to 4 mV,
    the crest comparator stopped and the held level stayed 9 mV under the
    replica until the missing-crest timers ran out 10 us later, and the tone
    squegged. A cap of 0.3 uA on the clip's pull alone gave 49.5 us at the
    corner above and 80.8 us at ss 1.62 V 85 C, code 124. Both together,
    with the pull capped near 0.5 uA, gave 40.0 us at the corner above,
    34.8 us at ss 1.8 V 27 C, code 0, 39.5 us at ss 1.62 V 85 C, code 124,
    30.8 us at tt 1.62 V 85 C and 21.6 us at ff 1.98 V 85 C, code 5 (sign-off
    simulations of the osc bench on the present loop). The slow process's recorded code 124 at 27 C still takes
    51.0 us, where the envelope sits near 150 mV and the error amplifier
    carries the gate down at about 1 mV/us.
44. The low range at fast_hot, 85 C and code 5 overshoots to 350 mV after
    enable, dies to under 1 mV for about 80 us and then regrows. Its
    start-up in the trim command was 153.9 us in the CI run of f573a3a and
    206.1 us, over the 200 us limit, in the CI run of 4a4734b, whose only
    change that the low range sees is a pair of switches at the
    integrator's lower plate that stay still there. Reruns of that trim
    deck with the sign-off's ngspice settings gave 202.0
    to 206.1 us with the nfet of that transmission gate and 149.8 to 153.9
    us without it, so the figure follows how deep the dead tone falls, which
    moves with any change to the netlist. The VREF switch is now a lone
    pfet, which passes VREF's 1.2 V at every supply, and the trim deck gives
    153.9 us again. The squeg on the low range is not mended.

7 Benches
=========

1. The first headroom bench took its operating points with EN low, because
   a PWL source gives its first value at the operating point, and read the
   tails of a powered-down core (1.19 V at tt). EN is now high for them.
2. With EN high and the loop free, ngspice settled the operating point of
   the oscillator on latched solutions with a gm1 tail at 19 mV at fast_hot
   (headroom bench). The operating points are now taken held, which is the
   core's rest state.
3. The low-to-high range change at 240 us left only 10 us between release
   and a settled window that ended at 300 us, so the post script saw a
   decaying envelope (rangeswitch bench, tt). That run now ends at 340 us.
4. Two sign-off simulations of the same bench started together share one
   run folder, and one emptied the other's. Parallel runs now get an output
   folder each.
5. A fixed 15.08 kohm resistor in the triode's place, the run that was to
   isolate the triode's share of thd_low, grew the tone into compression at
   301 mV, because gm1 compresses too little at 100 mV to hold a tone
   against a linear loss. The triode share bench trims that resistor slowly
   from the mean square of X.
6. The agc, stab and gm1 benches carried their own copies of R1, which kept
   the old tap when the core's moved, and the stab bench's C1 was still
   5 pF. R1 is now the subcircuit finosc_r1, which the core and every bench
   instantiate, and the stab bench's C1 is 4.40 pF.

8 Drawn blocks
==============

1. The first drawn core buffer lagged 4.74 degrees at 1 MHz against the
   3 degree limit, from the capacitance of its long output and compensation
   tracks (buf bench on the extracted buffer). A tighter track pitch and
   folded device rows brought it to 2.67 degrees at slow_cold.
2. The first DAC array broke the kit's spacing rule between neighbouring
   met2 stubs at the unit pitch. The stubs were narrowed to 0.28 um.
3. The drawn gm2's describing function came to 0.9424, 0.9470 and 0.9492
   at slow_cold in three attempts at its wiring against the 0.95 row
   (gm2 bench on the extracted gm2). The divider's tap carried 43.5 fF to
   VSS, part of it the upper capacitor's bottom plate, against 36 fF to the
   input. Both capacitors now have their top plate on the tap and the upper
   one is 20.4 um square, which gives 0.9515 at slow_cold and 0.9597 at tt.
4. The whole circuit with the extracted gm1, gm2 and buffer ran 313 s at tt
   against 110 s on the schematics (osc bench), because Magic lists every
   finger of a device as its own instance. The extracted netlists are now
   folded, fingers of one size on the same nets into one line with
   m=N mult=N, which keeps their capacitance and brought the run back to
   about the schematic's time.
5. A first DAC array of 16 rows turned its top row over, and that row's
   via2 stubs met those of the cascode row (rule via2.1a_b). The array has
   15 rows of 25 units, so every group stays centred.
