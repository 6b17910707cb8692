=====================
finosc design review
=====================

1 Scope
=======

The plan of finosc was reviewed before design by working concrete cases
through it at the worst corner, with real loads. A second reading of the plan
and the specification added four cases, R1 to R4. Each finding is kept below
with its failing case, its severity, the fix in the design and the bench that
covers it. The results of section 2 are the worst corner of the sign-off run
on the schematics of commit ed79945, unless they say otherwise.

The first cut was then simulated under mismatch and at crossings of the
specification's ranges, and the amplitude loop was revised. The findings of
that review, DR9 to DR14 on the plan and R5 to R15 on the first cut, are in
section 3. Their results come from the sign-off run of commit 567644c, with the drawn gm1, gm2 and core buffers extracted.

2 Findings
==========

The first table lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 16 14

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - DR1
     - An nfet triode across R1b sits at vcm with its body at VSS, so body
       effect needs a gate above the supply. The tone grows until gm1
       compresses near 260 mV.
     - blocker
     - pfet_01v8_lvt triode in its own n-well tied to vcm, gate pulled
       toward VSS.
     - osc (amp_mv, tri_vsg_mv), agc (g_min_us, g_max_us)
     - met: amp_mv 92.8 to 101.3 mV, triode overdrive 84 to 338 mV; agc
       span 17.7 to 22.0 uS, below the 30 uS of the test
   * - DR2
     - The core buffer drives the 10 pF pin load inside the loop, lags 10
       to 17 degrees at 1 MHz and moves the range ratio to 0.260 to 0.267.
     - blocker
     - OUT is driven by finosc_bufo outside the loop, and the core buffers
       see gate loads only.
     - stab, buf, range at tt and fast_hot
     - met: range ratio 0.2479 to 0.2489, core buffer lag 2.4 deg at most
   * - DR3
     - pfet_01v8 mirror loads need about 1.1 V at -40 C, which leaves the
       gm1 input device no drain voltage at the Z1 crest.
     - blocker
     - pfet_01v8_lvt mirror loads everywhere, gm1 degenerated between two
       tails, vcm at 1.0 V.
     - headroom (tail_min_mv with the trough of a settled tone), osc at
       slow_cold
     - met: least tail voltage 239 mV at slow_cold, THD 0.86 % there
   * - DR4
     - gm2 compresses at 100 mV input, so the describing-function gm2 falls
       to 0.84 of its small-signal value and the dac figures read wrong.
     - serious
     - compensated 2:1 divider at gm2's input, segments sized as a
       describing function, dac bench from the fundamental of the segment
       current.
     - gm2 (df_ratio, hd3_pct), dac
     - met: df_ratio 0.954 at least, span 1.693, step 0.774 %
   * - DR5
     - A bias core more strongly inverted than the segments widens the
       untrimmed spread past the trim range at slow_cold and fast_hot.
     - blocker
     - bias core at the segments' inversion level, search clamped to codes
       0 to 127 and failing where the target lies beyond them.
     - trim at slow_cold and fast_hot, tests/test_trim.py
     - met: codes 123, 53 and 3 at slow_cold, tt and fast_hot, err_27_pct
       0.34 % at most
   * - DR6
     - Harmonic currents at Z1 pass four times more on the low range, and a
       single-ended triode gives thd_low of 2.3 to 4.7 %.
     - serious
     - THD budgeted per range, gm1 HD3 held to 0.15 %, triode gate driven
       with half its drain-source swing through equal capacitors.
     - range (thd_low_pct with hd2_low_pct and hd3_low_pct), gm1
     - thd_low 1.43 % at tt, 1.24 % at fast_hot and 2.99 % at slow_cold
       (range, commit 7a49a21); the triode share bench (make triodeshare)
       on that network at tt puts HD2 at OUT at 0.64 % in the loop, 0.62 %
       with the gate pinned at its settled share and 0.38 % with a trimmed
       linear resistor in the triode's place
   * - DR7
     - A class-A vcm buffer modulated about 80 % leaves 5 to 10 mV of second
       harmonic on vcm, which reaches OUT five times on the low range.
     - serious
     - class-AB finosc_vcmbuf with each low-range harmonic below 0.2 mV.
     - vcmbuf, range (vcm_h2_mv, vcm_h3_mv)
     - met: 0.125 and 0.071 mV on vcm in the whole core, 0.080 mV at most
       in the block bench
   * - DR8
     - The amplitude loop overshoots and squegs from its off state and on a
       range change, which leaves up to four times the new amplitude on C2.
     - serious
     - presets while held, discharge branch above the target, HOLD raised
       around every range change, measurement that fails on a squegging
       tone.
     - range, rangeswitch, tests/test_tone.py
     - met: start-up 81.7 us low and 42.3 us high, range change settled in
       39.4 us, measurement cases pass

The second table lists the cases of the second reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 16 14

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - R1
     - On the low range one segment's offset, doubled by the divider, moves
       OUT's mean. A detector referred to vcm_q turns that into amplitude
       error, and no row samples it.
     - serious
     - detection referred to OUT's own level through a coupling capacitor
     - amplitude_low_mismatch (range.amp_low_mv, 10 samples)
     - open: 3 of 10 samples lose the low-range tone, through the amplitude
       loop's own mismatch
   * - R2
     - Amplitude, THD and range ratio are measured at the nominal code, not
       at the code the product runs at after trim.
     - serious
     - the trim bench repeats these figures at its recorded code
     - trim (ratio_trim, amp_trim_mv, thd_trim_pct, amp_low_trim_mv,
       thd_low_trim_pct)
     - ratio 0.2483 and amplitude 98.8 to 104.8 mV met; thd_low 2.69 % at
       fast_hot, missed
   * - R3
     - With Z2 held and Z1 free, Z1 integrates gm1 times the held W2 and
       clips within a few microseconds, so release starts from a clipped
       state.
     - serious
     - Z1 is switched to vcm during hold as well, and both switches release
       together.
     - rangeswitch (hold_out_dev_mv, settle_down_us, settle_up_us)
     - settling 36.8 and 39.4 us met; OUT 21 to 97 mV off its mean at the
       end of a 1 us hold, missed
   * - R4
     - With an offset of 120 the slow_cold code lands near 122, which leaves
       only 1.4 % of range for mismatch at the slow end.
     - serious
     - offset b set to 115 with the nominal code at 55, where the step at
       code 0 with the real bias current stays under 0.8 %, and C1 and C2
       at 4.55 pF to centre the tone
     - dac, trim at slow_cold
     - codes 123 and 3 at slow_cold and fast_hot; the mismatch run of the
       end codes is not made yet

3 Review of the amplitude-loop revision
======================================

The first table lists the findings on the plan's amplitude loop.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 16 14

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - DR9
     - The first cut's preset put the triode gate near its typical
       settled value, but the settled gate spreads by about 66 mV (1
       sigma) and the preset by 33 mV, so the tone died or squegged in 4
       of 20 mismatch samples at tt.
     - blocker
     - The gate is parked 100 mV beyond the diode level of one triode
       finger at 50 nA while held, so every die starts from the full
       excess conductance.
     - amplitude_mismatch, amplitude_low_mismatch, range_ratio_mismatch
       (10 samples at tt), make mismatch
     - high range met in 10 of 10 samples (98.1 to 107.8 mV); low range
       open, 2 of 10 samples give no tone; make mismatch not run
   * - DR10
     - From the park the first crests overshoot to gm1's compression,
       and a drooping peak detector holds the gate down while the tone
       dies, so the loop squegs.
     - blocker
     - A crest detector whose held level is fresh every period, a
       proportional-plus-integral error amplifier, a clamp between park
       and floor, and continuous-time clip paths that limit the first
       overshoot.
     - agcstep (agc_overshoot, agc_settle, both ranges, codes 0 and 127,
       every corner), osc and range from enable
     - met at every corner on commit 5a863bf (overshoot 26.5 % at
       most, settling 17.7 us high and 90.5 us low at most)
   * - DR11
     - A finger parked at its diode level still conducts about 1.6 uS at
       Z1 at -40 C.
     - serious
     - The park sits 100 mV beyond the diode level of its own fingers.
     - osc and range start-up at every corner, growth at release in make
       mismatch
     - start-up met at every corner on commit 5a863bf (40.3 us high and
       149.6 us low at most); make mismatch not run on that loop
   * - DR12
     - The triode's span at its floor, 17.7 to 22.0 uS, is short of the
       +3 sigma die's settled need with margin.
     - serious
     - R1b raised from 0.3 R1 to 0.42 R1 with the triode at four fingers
       of 4.5 by 0.35 um.
     - agc_span (agc.g_max_us, 30 uS), triode_place and triode_place_low
     - met: span 31.6 to 39.5 uS, gate place 0.256 to 0.379 on the high
       range
   * - DR13
     - A source follower that conducts only near the crest reads low by
       a deficit that is not PTAT, 44 to 58 mV over temperature.
     - serious
     - The follower sinks 4 uA and tracks OUT over the whole period, and
       its replica at the target runs through matched switches and
       capacitors, so the deficit is a Vgs that the replica cancels. No
       PTAT part is needed.
     - amplitude and amplitude_low at every corner
     - met on the high range (103.8 to 104.5 mV); low range 101.5 and
       102.0 mV at tt and fast_hot, no value at slow_cold
   * - DR14
     - A drooping detector at hundreds of nA needs a 225 pF hold
       capacitor.
     - serious
     - The track capacitor (2 pF) is handed to a transfer capacitor
       (0.5 pF) once a period, so nothing droops.
     - the tests of DR10
     - as DR10

The second table lists the cases found by simulating the first cut.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 16 14

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - R5
     - The code recorded at fast_hot squegged on the low range at 85 C,
       and the trimmed rows were judged at 27 C only.
     - blocker
     - The trim bench runs both ranges at the recorded code at 27 C and
       at the corner's own temperature and judges each trimmed row on
       the worse.
     - trim (amplitude_trimmed, thd_low_trimmed and the other trimmed
       rows), tests/test_trim.py
     - met at tt (code 53) and slow_cold (code 122) on commit 5a863bf,
       except thd_low_trimmed at slow_cold (2.55 %); fast_hot open, the
       low-range run at code 4 still grows 7 % over its window
   * - R6
     - Under ten samples at tt the tone died in one sample on the high
       range and squegged or died in three on the low range.
     - blocker
     - The park of DR9.
     - amplitude_mismatch, amplitude_low_mismatch
     - high range met; low range open, 1 of 10 samples gives no tone
       (commit 5a863bf)
   * - R7
     - Where the tone survived, the amplitude under mismatch spanned
       64.8 to 120.7 mV, from a held-minus-replica offset of -27 to +14
       mV.
     - serious
     - Follower and replica at 120 um2 each (0.7 mV sigma between them
       by the kit's coefficients) with 4 uA sinks and matched switches
       and capacitors. The error amplifier's share, from the kit's
       coefficients, is 1.85 mV sigma at its input, which with the
       follower pair gives 1.98 mV against the 1.5 mV budget. The
       low-range spread came from the crest comparator, which stayed
       linear on the 25 mV low-range OUTQ, and its pair and loads are now
       long.
     - amplitude_mismatch, amplitude_low_mismatch
     - high range met (101.4 to 105.3 mV); low range 97.7 to 104.4 mV
       in 9 samples, 1 without a tone (commit 5a863bf)
   * - R8
     - The range ratio under mismatch spanned 0.24128 to 0.25823,
       because segment 0 alone carries the low range and its mirror and
       tail were too small to match.
     - serious
     - Every segment's pfet mirror goes from 1.2 by 1 um to 1 by 4 um,
       which takes the spread of the low-range gm over the high-range gm
       from 4.1 % to 1.19 % (1 sigma, gm2 bench, 10 samples at tt).
     - range_ratio_mismatch (10 samples at tt)
     - 0.2502 to 0.2541 in 9 samples; open, 1 sample gives no low-range
       tone (commit 5a863bf)
   * - R9
     - Every kit device with m=N carried one device's mismatch on all N
       copies, and the DAC read a largest step of up to 2.93 % under
       mismatch at slow_cold.
     - serious
     - mult=N written beside every m=N, and project rows on the DAC's
       largest and least step under mismatch.
     - trim_step_mismatch and trim_step_least_mismatch (dac, 10 samples
       at slow_cold and fast_hot)
     - met: largest step 0.653 to 0.766 %, least step 0.241 to 0.311 %
   * - R10
     - stab_agc judged only a settled window, while the same run's
       envelope rang before 60 us.
     - serious
     - The agcstep bench steps the target by about 25 % on a settled
       tone at codes 0 and 127 on both ranges.
     - agc_overshoot, agc_overshoot_low, agc_settle, agc_settle_low at
       every corner
     - as DR10
   * - R11
     - gm2's output conductance at Z2 moves the settled gate with range,
       and rangeswitch changed range before slow_cold had settled.
     - serious
     - The park removes the preset's dependence on range, and
       rangeswitch now changes range from a settled tone.
     - rangeswitch (switch_down, switch_up, switch_hold_parked)
     - switch_down and switch_up met (142.0 and 44.0 us at slow_cold,
       commit 5a863bf); switch_hold_parked open, 20.6 to 138.8 mV
   * - R12
     - The headroom bench covered only the gm1 and gm2 tails, while a
       core buffer tail sat at 158.5 mV at slow_cold.
     - serious
     - The headroom bench reads every tail of the IP at codes 0, nominal
       and 127 and at the trough of a settled tone.
     - headroom (tail_min_mv)
     - 191.8 mV at tt and 220.7 mV at fast_hot; open at slow_cold, 126.6
       mV at the DIBA2 core buffer's tail (commit 5a863bf)
   * - R13
     - At five of six crossings start-up missed 50 us, one gave no low-
       range tone, and two missed thd_low.
     - serious
     - The revised loop, then a make target that runs the block benches,
       osc and range at the crossings and records its table.
     - make crossings, recorded in doc/crossings.rst
     - run on commit 292a8ff and recorded in doc/crossings.rst, not rerun
       on the loop of commit 5a863bf; open at six of ten crossings, on the low range and on start-up at ff 1.62
       V 85 C, and listed in signoff/pending
   * - R14
     - The stab bench fed the buffers an ideal 2 uA, while the real bias
       gives 1.58 to 2.56 uA over the crossings.
     - lesser
     - The stab bench takes its bias from finosc_bias.
     - stab
     - met: 54.4 deg at least, core buffer at fast_hot
   * - R15
     - The triode overdrive figure took BSIM's threshold of a device
       whose source and drain swap. The README showed 5 pF, xbiasr's
       comment called a PTAT drop a resistor ratio, no test checked the
       trim's worst pick in both orders, and the bench timing lived in
       two places.
     - lesser
     - A figure of the gate's place between park and floor replaces the
       overdrive, the comments and diagram are mended,
       tests/test_trim.py checks the worst pick with unequal values in
       both orders, and every whole-circuit deck and post script takes
       its times from benches/timing.sp.
     - triode_place, triode_place_low, tests/test_trim.py,
       tests/test_report.py
     - met: 0.256 to 0.379 on the high range; tests pass
   * - R16
     - High-range start-up took 51 to 90 us at 1.62 V and hot and at the
       slow process's recorded codes.
     - serious
     - Transmission-gate preset of qref, and since R18 a release step
       and capped clip pull.
     - startup_trimmed, startup_trimmed_slow, startup_high_low_supply
     - met at tt 1.62 V 85 C (30.8 us); open at the slow process's code
       124 at 27 C (51.0 us) and at 1.98 V, where the trim command gives
       no figure (CI run of ad08c4a)
   * - R17
     - THD missed 2 % at 1.62 V with typical and fast process, because
       gm1's output cascode and mirror ran out of headroom.
     - serious
     - Wider gm1 mirror and cascodes. gm2's supply-dependent offset is
       not mended.
     - thd_low_low_supply, thd_low_supply
     - met: 1.90, 1.89 and 1.87 % (CI run of ad08c4a)
   * - R18
     - Released at the park on the slow process at 1.98 V and -40 C, the
       high range relaxed through clipped overshoots.
     - lesser
     - 200 mV release step, capped clip pull.
     - startup_high_slow_top_supply
     - met: 40.0 us (CI run of ad08c4a)

4 Departures from the plan
==========================

The amplitude loop meets the plan's aims by another detector. In place of
two hold capacitors that sample alternate crests and are cleared at the
trough, one 2 pF track capacitor follows the source follower from trough to
crest and is handed to a 0.5 pF transfer capacitor from crest to trough,
with the instants taken from OUTQ against its own mean. The held level is
fresh every period and never droops, as the plan asks. The follower runs at
4 uA and tracks OUT over the whole period, so its deficit is its own Vgs,
which a replica follower at the target copies through matched switches and
capacitors. The target therefore carries no PTAT part, and VTOP sits 93 mV
above vcm_q, because the detector reads 7 % low at 1 MHz and 2 % low at
250 kHz.

Three parts have no place in the plan. Continuous-time clip paths pull the
gate when OUT's crest or trough passes 150 % of the target (120 % for the
crest on the high range), because sampled crests misread in gm1
compression and could not bring the first overshoot down. The crest clip's
pull on the high range is capped near 0.5 uA, and the integrator's lower
plate moves from VREF to the R1b tap when the high range is released, so the
loop starts about 200 mV below the park. An upward fast
path on the high range raises the gate once the tone falls about a third
short. Missing-crest timers close both switches when no crest has come for
about 10 us, so a lost crest cannot freeze the held level. On the low range
a wake branch charges the error amplifier's nodes while held, the clip
drains the whole excess under a cascode cap and mutes the amplifier's
sourcing side, and a second pair on the held levels lands the gate after
the first compression.

The triode gate takes 0.567 of the drain-source swing through two
capacitors of 0.61 and 0.39 pF, because the triode's own gate capacitance
pulled an equal-share split to 0.513 while the HD2 null lies near 0.6, and
the 14 pF integrator returns to a tap of R1b at the same
share rather than to a quiet node, so the series resistor neither pulls nor
shifts that share. R1b is 0.42 of R1, as planned, with the tap at 0.565 of
R1b. The
hold lasts 1.5 us on each side of its edge, 96 cycles of the 32 MHz control
clock in all, and every bench holds for exactly that time.

C1 and C2 are 4.40 pF rather than 5 pF, to centre the trim range with the
drawn blocks in the core, and the trim offset is the plan's 120 units again
since R4's 115 let the largest step pass 0.8 % under mismatch. The drawn DAC
is judged after extraction in its own configuration, while the whole-circuit
benches take its schematic. Its extracted netlist holds 1370 wiring
capacitors, and with it the osc bench at tt took 264 s of CPU against 176 s
without it, which CI's hour could not carry over every corner and sample.
