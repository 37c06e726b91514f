Design review
=============

The plan was reviewed twice before the blocks were designed. The first review (DR-1 to DR-12)
worked concrete cases through the architecture by hand, and the plan was changed to fix them. A
second reading of the plan and the specification (SR-1 to SR-3) found three more cases, and a
review of the first landing (RV-1 to RV-12) found twelve. Each line
below gives the failing case in short, its severity, the fix, and the test or run that covers it
now. Where nothing covers it yet, the line says so, and the part is on the pending list
(signoff/pending).

Runs named here are ``signoff run signoff/eurythm.toml`` at every corner, with the polyphase core
extracted from its layout and every other block from its schematic, unless a line names another
run.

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
     - polyphase bench (phase_err_deg, own row polyphase_phase, an AC figure with sixteen real
       limiters as load) and the duty row. The series resistors could not be tuned for the real
       load, so every output is a divider with the same source impedance. 0.040 to 0.117 degree
       at the limiter gates on the extracted core.
   * - DR-2
     - The amplitude chain leaves the weakest tap under the limiter floor.
     - high
     - Release at 0.80 V, code 15 at 1.0 V or more, followers with body tied to source, 60 mV floor.
     - xo bench (rneg_ohm), search bench (release_v and steady amplitude per
       code), clock bench (tap_min_mv, own row tap_amplitude). The extracted core's wiring
       and the limiters' input dividers bring the taps to 32.7 to 34.7 mV, so tap_amplitude is
       missed and on the pending list.
   * - DR-3
     - The Gm search judges a code before its amplitude settles.
     - high
     - 2^16 cycles a step, re-armed detector, release level as floor, time-out with weak.
     - search bench (locked row search, 0 failures at every corner) with the cases of a normal
       search, a kept code settling inside the hysteresis band and a code 15 that never trips.
       gm_search re-arms a flag of its own at each search step, because the detector has no
       re-arm input, and a release at any time in the wait rejects the code.
   * - DR-4
     - DC steps at the limiter inputs on enable stretch the wake time past 100 ns.
     - high
     - Driver and limiter first stages run in sleep. en gates only second stages and combiner.
     - wake row (clock.settle_ns) at every corner, and the agree bench's settle_ns at its two
       mismatch seeds (2.26 and 2.21 ns).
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
     - search bench cases with the bias current doubled, restored, halved and restored again
       after done, at every corner. Tracking also steps down on over (SR-2).
   * - DR-8
     - The followers' common-mode second harmonic moves single-ended limiter crossings.
     - high
     - Weak back-to-back inverters join the first stages of limiters k and k+8.
     - clock bench at the release level and clock_high at 1.1 times over at ss_cold and ss_hot
       (duty met at both, 50.5 to 52.6%). limcomb bench with 8% common-mode second harmonic (run once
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
     - spur bench (locked row spur, 20 seeds: 18.8 to 26.8 dB, missed), clock bench
       (systematic_spur, missed). Both are on the pending list.
   * - DR-11
     - 46 dB of image rejection overfills the polyphase share of the duty budget.
     - medium
     - At least 52 dB over the RC spread.
     - polyphase bench (image_db, own row polyphase_image) at every corner.
   * - DR-12
     - The CI time was underestimated.
     - medium
     - Budget revised. The spur run is asleep for 20 crystal periods and awake for 1.6.
     - .ci/run prints its wall and CPU time, and the clock and spur benches print theirs. CI took
       19 to 32 minutes and 120 to 191 CPU minutes on 8 cores, and 70 minutes held to two cores (32
       to 35 minutes and 216 to 223 CPU minutes on an earlier, slower build machine). The aim is
       met only on the fastest runs, and .ci/run prints its time on every run.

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
       gate's cycle mean over the last crystal period of the settling run, 0.2 to 1.2 uV) and
       spur bench (own row spur_settle, the same figure before its measured period, 9.4 to
       11.2 uV over the 20 seeds). The agree bench settles as the clock bench does.
   * - SR-2
     - Tracking only steps up, so supply and temperature can double the amplitude after the
       search and clip the followers.
     - high
     - The detector has an upper level over, set by the window rule of RV-9. The search must
       step the code down when over stays asserted for a whole wait.
     - search bench (over_v 1.13 to 1.19 V), clock_high bench at 1.1 times over (edges_high
       and duty_high met, 51.4 to 52.6%; systematic_spur_high missed), and the search bench's
       cases of a doubled bias and of an amplitude ramped up through over.
   * - SR-3
     - A threshold made from vdd - VGS lets release fall to about 0.55 V at ss_cold, and no row
       checks it.
     - high
     - The detector threshold comes from a current-mode bandgap, so release holds at or above
       0.80 V over the corners.
     - search bench (own row detector_release, release_v at least 0.80 V at every corner,
       0.807 V at ss_cold). The search bench counts a measured release under 0.80 V as a
       failure.

Review of the first landing
---------------------------

The first cut of every block was read as netlists, and the waveforms of the clock benches were
measured (RV-1 to RV-12).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The gated stage's trip offset is divided only by the first stage's gain of about 8, so the
       limiter's random edge error is about 110 ps against 22 ps.
     - high
     - Still open. A second self-biased gain stage gave 38 ps with up to 409 ps of rise and fall
       skew, because a self-biased stage that clips holds the mean of its output rather than its
       trip. The limiter now compares the ac-coupled first-stage outputs of the mates in a
       self-biased differential amplifier, for 71 and 76 ps at 64 uA a limiter, and 48.5 and
       50.4 ps with the input divider of RV-2, whose larger coupling capacitor keeps more of the
       swing. The attempts are in the failure notes.
     - limiter bench, own rows limiter_rise_sigma and limiter_fall_sigma (20 seeds at tt, 48.5
       and 50.4 ps against 114 and 120 for the first cut), and the spur row (spur bench, 20
       seeds, 18.8 to 26.8 dB). All are on the pending list.
   * - RV-2
     - The clock bench's own edges give 23.8 dB of carrier-to-spur ratio at ss_cold, with the tap
       pairs erring by up to 58 ps in a pattern that repeats twice per period.
     - high
     - Traced first to the followers' third harmonic: at ss_cold the bias gives the sinks about
       108 uA against the filter's 110 uA peak input current, so the followers cut off. The sinks
       now carry 24 bias units and the replica lifts the outputs. The lines at 4 and 12 times
       the crystal frequency then came from the taps' unequal amplitudes (the quadrature taps are
       1.41 times the 45 degree taps on the extracted core) and a limiter delay that follows its
       gate amplitude by about 10 ps/mV. Each limiter now divides its tap down to the gate
       amplitude of the 45 degree taps with a coupling and a shunt capacitor, its bias resistor
       scaled to hold the high-pass corner, with values for each tap class fitted at tt, ff_cold
       and ss_hot. A filter that halves the input current was tried and set aside (failure notes).
     - clock bench figure csr_db, own row systematic_spur (36 dB at every corner), and
       systematic_spur_high. systematic_spur reads 48.4, 39.0 and 39.8 dB at tt, ss_cold and
       ss_hot, and 34.9 dB at ff_cold, against 17.8 to 22.1 dB before the dividers. At 1.1 times
       over it reads 27.8 and 30.3 dB at ss_cold and ss_hot. The dividers' capacitive balance of
       the classes' unequal bias conductance holds at one resistor and capacitor corner, so both
       rows stay on the pending list.
   * - RV-3
     - At over (1.46 to 1.54 V) the followers' sinks run out at the slow corners, and the duty
       reaches 86.7%.
     - high
     - over is set by the window rule from the measured steady amplitude per code, at 1.13 to
       1.19 V. The sinks carry more current. clock_high starts at 1.1 times the over level that
       the detector ramp reads at its corner, with en high.
     - search bench (own row amplitude_window, margin 1.08 to 1.15 against 1.05), clock_high
       at ss_cold and ss_hot (edges_high and duty_high met, 51.4 to 52.6%; systematic_spur_high
       missed), and the make target clock-high-fast at tt and ff_cold (edges and duty met, 51.2 to
       53.1%, csr 21.1 and 22.3 dB, run before the limiters' input dividers).
   * - RV-4
     - At ff, 1.62 V, 105 C with low R and C, trip and over assert at 0.70 V and never release.
     - high
     - The bandgap sat in its dead state, held there by the balanced trickle currents. The start-up
       now compares a copy of the reference current with a small sink and steers current into the
       bandgap while the copy is weaker.
     - detector bench, own row detector_release_crossing (ff_cold at 105 C and 1.62 V): release
       0.887 V.
   * - RV-5
     - The bandgap's loop stability and start-up are not shown.
     - medium
     - The Miller capacitor is 1.8 pF with about 23 kOhm in series (27.6 to 16.1 degrees before).
     - bandgap_loop bench (own row bandgap_phase_margin, 72 to 75 degrees) and bandgap_start bench
       (own rows bandgap_start_ramp and bandgap_start_dead, at most 1.61 and 1.00 us against 10).
   * - RV-6
     - The xo bench leaves off the blocks and wires on the pins.
     - medium
     - The xo and xo_kick benches carry the detector, driver, reference limiter and wire loads.
     - xo bench, locked row negative_resistance: 87 to 168 ohm.
   * - RV-7
     - The duty shares do not bound the systematic lines.
     - high
     - Lines are budgeted by the pattern of their edge errors.
     - systematic_spur and systematic_spur_high.
   * - RV-8
     - A new limiter stage that sleeps would undo the wake fix.
     - high
     - Every self-biased stage runs in sleep, the comparator amplifiers included, and en gates
       only a NAND and the output inverter.
     - wake row at every corner (2.0 to 4.2 ns), limiter bench (own row limiter_wake, 1.9 to
       3.5 ns against 30). The planted fault limiter_sleep_bias, which opens the first stage's
       loop in sleep, is caught by limiter_wake.
   * - RV-9
     - A window rule written with the nominal trip level allows a limit cycle.
     - medium
     - over above the measured trip times the largest neighbouring-code amplitude ratio, with 5%
       margin (code ratios 1.08 to 1.17).
     - amplitude_window (now from the search bench's steady amplitudes) and the search bench's
       cases of a held code moved to 1.2 times trip and of an amplitude ramped up through over,
       each of which must end with the code still and inside the window. over has hysteresis of
       its own, so a step down by over lasts until the amplitude falls below over's release, and
       the search bench prints over's release against release times the code ratio as well
       (1.09 to 1.17).
   * - RV-10
     - The CPU cap misses the 30-minute aim.
     - medium
     - clock_high runs in CI at the two slow corners only, en high from the start. The polyphase
       bench is AC only, and the spur bench wakes for 1.6 periods only. The settling runs of the
       clock and spur benches take a 300 ps step limit, and the search bench's Rneg table took
       over the amplitude bench's window margin.
     - .ci/run prints its wall and CPU time. With the search, agree, noise and flow benches added,
       CI took 19 to 32 minutes and 120 to 191 CPU minutes on 8 cores in four runs, and 70 minutes
       and 138 CPU minutes held to two cores, inside the 120-minute limit. The clock bench takes 7
       to 18.5 CPU minutes a corner against 8, so the aim is met only on the fastest runs. An
       earlier, slower build machine took 32 to 35 minutes and 216 to 223 CPU minutes on 8 cores.
   * - RV-11
     - en gates the output buffer regardless of the combined clock's phase, so an enable can
       leave a runt.
     - medium
     - A latch passes en to the output gate only while the combined clock is low. en also blocks
       the gate at once, so a disable can shorten the last pulse.
     - clock bench, own row runts (0 at every corner).
   * - RV-12
     - A met row can read as unmeasured when it is far under its limit.
     - low
     - The clock, clock_high and spur benches list gate_drift_mv in as_printed.
     - CI's own run.
