Design review
=============

The plan was reviewed twice before the blocks were designed. The first review (DR-1 to DR-12)
worked concrete cases through the architecture by hand, and the plan was changed to fix them. A
second reading of the plan and the specification (SR-1 to SR-3) found three more cases. Each line
below gives the failing case in short, its severity, the fix, and the test or run that covers it
now. Where nothing covers it yet, the line says so, and the part is on the pending list
(signoff/pending).

Runs named here are ``signoff sim signoff/eurythm.toml BENCH --corner CORNER`` on the schematic,
or ``signoff run signoff/eurythm.toml`` for every corner.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A 5 to 20 fF limiter load on unequal ladder tap impedances lags the mid taps by degrees.
     - high
     - Series resistors per tap, tuned with the limiters' real input load.
     - polyphase bench (phase_err_deg, own row polyphase_phase) and the duty row. The series
       resistors could not be tuned for the real load, so every output is now a divider with the
       same source impedance. 0.38 to 0.44 degree at the limiter gates against 0.27, still
       open, while the duty row is met at every corner.
   * - DR-2
     - The amplitude chain leaves the weakest tap under the limiter floor.
     - high
     - Release at 0.80 V, code 15 at 1.0 V or more, followers with body tied to source, 60 mV floor.
     - xo bench (rneg_ohm), detector bench (release_v), clock bench (tap_min_mv, own row
       tap_amplitude). The steady amplitude per code needs the search bench, not built yet.
   * - DR-3
     - The Gm search judges a code before its amplitude settles.
     - high
     - 2^16 cycles a step, re-armed detector, release level as floor, time-out with weak.
     - Not covered yet: gm_search and the search bench are not built.
   * - DR-4
     - DC steps at the limiter inputs on enable stretch the wake time past 100 ns.
     - high
     - Driver and limiter first stages run in sleep. en gates only second stages and combiner.
     - wake row (clock.settle_ns) at every corner. The agree bench's settle_ns at mismatch seeds
       is not built yet.
   * - DR-5
     - Whole-circuit runs that start from the operating point measure a common-mode transient.
     - medium
     - A settling run seeds the whole-circuit run with .ic and the motional current.
     - clock bench (own rows pin_drift and amplitude_drift).
   * - DR-6
     - The first corners missed the RC extremes.
     - medium
     - Locked corners tt, ss_cold, ss_hot (RC x1.35) and ff_cold (RC x0.72).
     - Every row at the four corners, and the polyphase bench.
   * - DR-7
     - A code frozen at one corner loses amplitude at another.
     - medium
     - Up-only tracking after the search.
     - Not covered yet: gm_search and the search bench are not built.
   * - DR-8
     - The followers' common-mode second harmonic moves single-ended limiter crossings.
     - high
     - Weak back-to-back inverters join the first stages of limiters k and k+8.
     - clock bench at the release level (duty met) and clock_high at the upper detector level
       (duty missed), every corner. limcomb bench with 8% common-mode second harmonic (run once
       at tt with the earlier limiter).
   * - DR-9
     - Undefined windows let missing edges or sleep current pass.
     - medium
     - Edges, duty and current over the last 8 crystal periods from 140 ns after enable. No edge
       before enable.
     - tests/test_edges.py (missing edge at a boundary, runt pulse, sleep interval), own row
       quiet_sleep.
   * - DR-10
     - The spur budget spent all 24 dB on random error.
     - medium
     - Systematic lines below -36 dBc, random edge error 30 ps sigma at most.
     - Not covered yet: the spur bench is not built.
   * - DR-11
     - 46 dB of image rejection overfills the polyphase share of the duty budget.
     - medium
     - At least 52 dB over the RC spread.
     - polyphase bench (image_db, own row polyphase_image) at every corner.
   * - DR-12
     - The CI time was underestimated.
     - medium
     - Budget revised, spur run shortened to three settled periods.
     - CI prints its own run time and the clock bench prints its CPU time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - A settling run of crystal, core and driver alone leaves every limiter at its no-signal bias,
       so duty and spur are measured while the self-bias still moves.
     - high
     - The settling run holds the whole circuit asleep (polyphase and limiters included) for 1 us,
       and the clock run starts from its state.
     - clock bench, own row limiter_settle (gate_drift_mv, the largest change of a limiter
       gate's cycle mean over the last crystal period of the settling run). It reads 0.2 to
       0.9 uV, well under 0.1 mV per bias time constant of about 80 ns. The spur and agree
       benches are not built yet.
   * - SR-2
     - Tracking only steps up, so supply and temperature can double the amplitude after the
       search and clip the followers.
     - high
     - The detector has an upper level (over, about 1.5 V peak differential, more than one code
       step above trip). The search must step the code down when over stays asserted for a whole
       wait.
     - detector bench (over_v 1.46 to 1.54 V), clock_high bench (clock started at the upper
       level, code 15, every corner). clock_high keeps 8 edges but its duty reads 45.9 to 86.7%,
       so the case holds and stays open. The step-down rule waits for gm_search, which is not
       built yet.
   * - SR-3
     - A threshold made from vdd - VGS lets release fall to about 0.55 V at ss_cold, and no row
       checks it.
     - high
     - The detector threshold comes from a current-mode bandgap, so release holds at or above
       0.80 V over the corners.
     - detector bench (own row detector_release, release_v at least 0.80 V at every corner,
       0.806 V at ss_cold). A lower measured level counting as a search failure waits for the
       search bench.
