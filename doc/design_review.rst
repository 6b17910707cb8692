=====================
finosc design review
=====================

1 Scope
=======

The plan of finosc was reviewed before design by working concrete cases
through it at the worst corner, with real loads. A second reading of the plan
and the specification added four cases, R1 to R4. Each finding is kept below
with its failing case, its severity, the fix in the design and the bench that
covers it. Every result is the worst corner of the sign-off run on the
schematics of commit ed79945, unless it says otherwise.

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
     - thd_low 1.91 % at the nominal code (HD2 1.90 %, HD3 0.18 %); the
       fixed-resistor run is not made yet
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

3 Departures from the plan
==========================

The amplitude loop departs from the plan in three places. Its triode gate
capacitors are 2.25 pF to the drain and 1.2 pF to the source, because the
proportional-path capacitor of 1.9 pF also loads the gate, so the drain still
sets about half of the gate's swing. It has no separate discharge branch,
since a bleed of 12 mV/us on the held peak releases an overshoot within about
one low-range period. Its integral gain is halved while RANGE is low, because
the detector updates four times less often there and the full gain squegged
at fast_hot. The trim offset is 115 units rather than 120, and C1 and C2 are
4.55 pF rather than 5 pF, for the reasons given in R4. The DR1 test asks for
a span of 30 uS, which R1b at 0.3 R1 cannot give, since even a shorted
triode adds only 0.43/R1, about 23 uS.
