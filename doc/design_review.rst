=====================
finosc design review
=====================

1 Scope
=======

The plan of finosc was reviewed before design by working concrete cases
through it at the worst corner, with real loads. A second reading of the plan
and the specification added four cases, R1 to R4. Each finding is kept below
with its failing case, its severity, the fix in the design and the bench that
covers it. The result column names the run that gave it, or says that the run
has not been made yet.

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
     - not yet run
   * - DR2
     - The core buffer drives the 10 pF pin load inside the loop, lags 10
       to 17 degrees at 1 MHz and moves the range ratio to 0.260 to 0.267.
     - blocker
     - OUT is driven by finosc_bufo outside the loop, and the core buffers
       see gate loads only.
     - stab, buf, range at tt and fast_hot
     - not yet run
   * - DR3
     - pfet_01v8 mirror loads need about 1.1 V at -40 C, which leaves the
       gm1 input device no drain voltage at the Z1 crest.
     - blocker
     - pfet_01v8_lvt mirror loads everywhere, gm1 degenerated between two
       tails, vcm at 1.0 V.
     - headroom (tail_min_mv with the trough of a settled tone), osc at
       slow_cold
     - not yet run
   * - DR4
     - gm2 compresses at 100 mV input, so the describing-function gm2 falls
       to 0.84 of its small-signal value and the dac figures read wrong.
     - serious
     - compensated 2:1 divider at gm2's input, segments sized as a
       describing function, dac bench from the fundamental of the segment
       current.
     - gm2 (df_ratio, hd3_pct), dac
     - not yet run
   * - DR5
     - A bias core more strongly inverted than the segments widens the
       untrimmed spread past the trim range at slow_cold and fast_hot.
     - blocker
     - bias core at the segments' inversion level, search clamped to codes
       0 to 127 and failing where the target lies beyond them.
     - trim at slow_cold and fast_hot, tests/test_trim.py
     - not yet run
   * - DR6
     - Harmonic currents at Z1 pass four times more on the low range, and a
       single-ended triode gives thd_low of 2.3 to 4.7 %.
     - serious
     - THD budgeted per range, gm1 HD3 held to 0.15 %, triode gate driven
       with half its drain-source swing through equal capacitors.
     - range (thd_low_pct with hd2_low_pct and hd3_low_pct), gm1
     - not yet run
   * - DR7
     - A class-A vcm buffer modulated about 80 % leaves 5 to 10 mV of second
       harmonic on vcm, which reaches OUT five times on the low range.
     - serious
     - class-AB finosc_vcmbuf with each low-range harmonic below 0.2 mV.
     - vcmbuf, range (vcm_h2_mv, vcm_h3_mv)
     - not yet run
   * - DR8
     - The amplitude loop overshoots and squegs from its off state and on a
       range change, which leaves up to four times the new amplitude on C2.
     - serious
     - presets while held, discharge branch above the target, HOLD raised
       around every range change, measurement that fails on a squegging
       tone.
     - range, rangeswitch, tests/test_tone.py
     - not yet run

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
     - detection referred to OUT's own level
     - amplitude_low_mismatch (range.amp_low_mv, 10 samples)
     - not yet run
   * - R2
     - Amplitude, THD and range ratio are measured at the nominal code, not
       at the code the product runs at after trim.
     - serious
     - the trim bench repeats these figures at its recorded code
     - trim (ratio_trim, amp_trim_mv, thd_trim_pct, amp_low_trim_mv,
       thd_low_trim_pct)
     - not yet run
   * - R3
     - With Z2 held and Z1 free, Z1 integrates gm1 times the held W2 and
       clips within a few microseconds, so release starts from a clipped
       state.
     - serious
     - Z1 is switched to vcm during hold as well, and both switches release
       together.
     - rangeswitch (hold_out_dev_mv, settle_down_us, settle_up_us)
     - not yet run
   * - R4
     - With an offset of 120 the slow_cold code lands near 122, which leaves
       only 1.4 % of range for mismatch at the slow end.
     - serious
     - offset b lowered to 110 with the nominal code at 55, which leaves
       about 2.9 % above the slow_cold code.
     - dac, trim at slow_cold
     - not yet run
