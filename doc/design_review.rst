Design review
=============

The plan was reviewed twice before the blocks were designed. The first review (DR-1 to DR-12)
worked concrete cases through the architecture by hand, and the plan was changed to fix them. A
second reading of the plan and the specification (SR-1 to SR-3) found three more cases, and a
review of the first landing (RV-1 to RV-12) found twelve. The drawn core and its revised plan
were reviewed next (RV-13 to RV-24), and the mate-pair limiter that answers RV-13 and RV-14 was
reviewed on its own (LR-1 to LR-6). A review of the mate-pair limiter's landing and of a plan
for a sleep mode found nine more (RV-25 to RV-33). Each line below gives the failing case in
short, its severity, the fix, and the test or run that covers it now. Where nothing covers it
yet, the line says so. A row of the specification that is not met is on the pending list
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
       mismatch seeds (5.39 and 5.38 ns).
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
     - A second self-biased gain stage gave 38 ps with up to 409 ps of rise and fall skew,
       because a self-biased stage that clips holds the mean of its output rather than its trip.
       The second cut compared the ac-coupled first-stage outputs of the mates in a self-biased
       differential amplifier (48.5 and 50.4 ps). The mate-pair cell of RV-13 and RV-14 closes
       it. The attempts are in the failure notes.
     - limiter bench, own rows limiter_rise_sigma and limiter_fall_sigma (20 seeds at tt, 18.6
       and 21.4 ps against 114 and 120 for the first cut), and the spur row (see RV-13).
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
     - wake row at every corner (5.4 to 8.1 ns), limiter bench (own row limiter_wake, 2.8 to
       4.7 ns against 30). The planted fault limiter_sleep_bias, which opens the first stage's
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
       With the mate-pair limiter a clean-clone run took 20.1 minutes and 144 CPU minutes.
   * - RV-11
     - en gates the output buffer regardless of the combined clock's phase, so an enable can
       leave a runt.
     - medium
     - A flop clocked from g switches the gate only while g is low, once the limiters run, and
       keeps them running until the gate is closed.
     - enable bench (own rows enable_duty and disable_pulse), clock bench (own row runts).
   * - RV-11, short en
     - An en pulse that falls before clk_out's first rising edge can cut one pulse short.
     - low
     - The datasheet requires en high until that edge.
     - No bench: the enable bench holds en high for 15 ns.
   * - RV-12
     - A met row can read as unmeasured when it is far under its limit.
     - low
     - The clock, clock_high and spur benches list gate_drift_mv in as_printed.
     - CI's own run.

Review of the drawn core
------------------------

Read from the netlists and from the sign-off run of the drawn core (RV-13 to RV-19), then from a
review of the revised plan (RV-20 to RV-24). The limiter's cases (RV-13, RV-14, RV-17, RV-18,
RV-19 and RV-22) are answered by the mate-pair limiter. The driver, the third harmonic and the
floorplan (RV-15, RV-16, RV-20, RV-21, RV-23) are the next work and stay open. Figures are
``signoff sim signoff/eurythm.toml BENCH`` at the corner given, polyphase core extracted, every
other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-13
     - The decision amplifier's inputs are low-threshold pairs of 0.5 and 1.5 um², about 13 mV
       at its input, for 48.5 and 50.4 ps of random edge error and a spur ratio of 18.8 dB at the
       worst seed.
     - high
     - A standard-threshold preamplifier (nfet 4/1 um, 2.4 mV across the pair) between the
       ac-coupled first-stage outputs and the amplifiers, which now see about 0.34 V/ns instead
       of the first stage's 0.18 V/ns. The amplifiers are twice as wide, and their input bias
       follows the mean of their own outputs. Standard-threshold p inputs in the complementary
       amplifier starve at ss_cold, as the review expected.
     - limiter bench (limiter_rise_sigma and limiter_fall_sigma: 18.6 and 21.4 ps over the 20
       seeds at tt, 16.9 and 18.9 ps over 40 other seeds), spur bench (spur row: 30.2 dB at the worst of 20 seeds and 34.8 dB at the median, against
       18.8 dB before).
       At ss_cold the same 20 seeds read 32.3 and 52.2 ps, which no row holds (LR-3).
   * - RV-14
     - Four amplifiers per mate pair make two distinct signals.
     - medium
     - One cell per mate pair, one pair of amplifier inputs, two amplifiers each the other's
       balanced load, each output driving one NAND.
     - limiter bench (own row limiter_mates, 55.8 to 82.9 ps at the four corners against 125)
       and the planted fault limiter_mate_inputs, in which the second amplifier reads its inputs
       the same way round as the first (about 10.4 ns at tt on a scratch run of the patched cell).
   * - RV-15
     - The third harmonic at the top of the window sets clock_high's lines at 6 and 10 times the
       crystal frequency.
     - high
     - Open: it is the driver's and the pins' work, not the limiter's.
     - systematic_spur_high, on the pending list with its cause.
   * - RV-16
     - The drawn filter's wiring cuts the smallest taps to 34 mV.
     - high
     - Open: a new floorplan.
     - tap_amplitude, on the pending list.
   * - RV-17
     - The delay follows the gate amplitude, and the dividers balance the tap classes at one RC
       corner.
     - medium
     - The preamplifier's gain lowers the amplitude dependence (spread_ps between the 65 and 90 mV
       pairs is 86 to 128 ps, against 120 to 185 ps before). The new limiter loads its first
       stages differently, so the dividers were fitted again for equal gate amplitude and phase at
       tt, ff_cold and ss_hot (gate phases within 0.10 to 0.18 degree at every corner).
     - systematic_spur (clock bench): 46.4, 40.1, 40.3 and 43.7 dB at tt, ss_cold, ss_hot and
       ff_cold, against 34.9 dB at ff_cold before. The delay still follows amplitude, so the
       balance rests on the dividers.
   * - RV-18
     - 1.96 mA running at tt against the 2 mA row.
     - medium
     - In the whole circuit the sixteen limiters draw 1094 uA at tt against 1257 uA before, with
       two amplifiers per pair instead of four and a preamplifier added, and the running current
       falls from 1.959 to 1.796 mA. The clock bench prints the asleep current and each block's
       current at every corner: at tt xo_core 25, bias with detector and reference limiter 65,
       driver 482, limiters 1094 and combiner 130 uA, and 1.622 mA asleep.
     - supply_current (clock bench at tt, 1.796 mA) and the block currents in the README.
   * - RV-19
     - make sim stops on a fresh clone, because only CI's target built the layout.
     - medium
     - Every make target that runs a bench (sim, corners, clock-high-fast, crossings, signoff)
       depends on the layout.
     - make sim on a fresh clone with an empty HOME: the layout is built, and the clock bench
       runs at tt in 12.3 minutes and prints every figure. Its exit status is 1, because the
       tap_amplitude row is missed (pending, RV-16).
   * - RV-20
     - The third harmonic takes the whole twice-per-period share.
     - high
     - Open, with RV-15.
     - systematic_spur_high, on the pending list.
   * - RV-21
     - Sinks at 1.3 times the peak distort, and the pins clip at the top of the window.
     - high
     - Open, with RV-15.
     - systematic_spur_high, on the pending list.
   * - RV-22
     - The offset target was counted without the second pair of a complementary amplifier.
     - high
     - The preamplifier's offset and the amplifiers' offset are both counted. The stage figures of
       the failure notes split the 20 ps about equally between the first stages' distortion, the
       preamplifier and the amplifiers.
     - limiter_rise_sigma and limiter_fall_sigma.
   * - RV-23
     - The schematic's smallest taps sit at the extracted floor, with no room for wiring.
     - medium
     - Open, with RV-16.
     - tap_amplitude, on the pending list.
   * - RV-24
     - The current shares summed over 1.8 mA.
     - medium
     - Open for the limiters: 16 x 64 uA is 1.03 mA against their 800 uA share, and the running
       total stays under 1.8 mA only because the other blocks draw less than theirs (RV-18).
     - supply_current and the block currents that the clock bench prints.

Review of the mate-pair limiter
-------------------------------

The new cell departs from the plan's limiter row (a preamplifier and a bias loop), so it was
reviewed from the specification and the plan by a reviewer who had no part in it, before the
whole-circuit runs. The figures below are the reviewer's, on the cell as it then stood (the
amplifiers at the first cut's width), from ``signoff sim signoff/eurythm.toml limiter`` with the
corner and sleep time given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - The random-error rows passed only because the bias loop had not settled: 21.9 and 19.6 ps
       read 600 ns after the operating point, 21.0 and 22.7 ps after 2 us.
     - high
     - Every bench starts the loop's nodes at vdd/2, near where they run. From there the delays
       at the 20 seeds agree within 0.3 ps between 500 ns and 2 us of sleep. The amplifiers are
       twice as wide (18.6 and 21.4 ps settled).
     - limiter bench (tsleep 500 ns) and the loop start in the clock, spur and limcomb benches.
   * - LR-2
     - Without a signal the amplifiers are linear inside the loop, so its operating point lies
       tenths of a volt from its running point at some seeds, and the spur bench's 400 ns of sleep
       left edges up to 182 ps off at ss_cold.
     - high
     - The same start at vdd/2. The spur bench runs at tt only, and two of its seeds read
       32.95 and 36.20 dB after its 400 ns of sleep against 32.86 and 35.97 dB after 1.2 us.
     - spur bench, whose drift check holds the first-stage gates only. The loop nodes are not in
       that check.
   * - LR-3
     - The random error at the slow corners is 1.6 to 2 times the budget, and no row holds it.
     - medium
     - Not fixed. The 20 seeds read 32.3 and 52.2 ps at ss_cold and 15.5 and 17.2 ps at ff_cold
       with the cell now in place. Sampled rows run at tt only.
     - Listed in the datasheet's limitations.
   * - LR-4
     - The limiters draw 53.4 uA each at tt, over the 800 uA share.
     - medium
     - Not fixed: the wider amplifiers raise it to 64 uA. See RV-24.
     - The block currents of the clock bench.
   * - LR-5
     - The bias loop's stability is not shown. Without a signal a kick rings at 11 to 14 MHz,
       decaying by about half each half cycle.
     - low
     - With the crystal running the loop's gain is near one and a kick decays without ringing.
       The new limiter_loop bench kicks 20 fC into one loop while it runs.
     - own row limiter_loop (residual after 15 periods, at most 50%): 8.2, 33.7, 2.0 and 13.1%
       at tt, ss_cold, ss_hot and ff_cold.
   * - LR-6
     - The loop sees only the difference of the two duties, so it cannot take out the part of the
       two amplifiers' offsets that they share.
     - low
     - Accepted. The cell's comment says that the loop halves the offset from ahead and takes out
       about a quarter of the amplifiers' own.
     - limiter_rise_sigma and limiter_fall_sigma.

Review of the mate-pair limiter's landing, and of a sleep mode
--------------------------------------------------------------

Read from the netlists, from CI's own run of the mate-pair limiter's landing and from runs
outside CI (RV-25 to RV-28), then from the plan revised for a sleep mode and a drawn limiter
(RV-29 to RV-33). The failing cases give the reviewer's figures. Figures in the other columns are
CI's clean-clone run of this revision, polyphase core extracted, every other block from its
schematic. Neither the sleep mode nor the drawn limiter is built, so most of these cases are
open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-25
     - At ss_cold the spur bench stops at two of CI's 20 seeds: the limiter edges lead the output
       edges by 0.93 to 1.08 ns there against the 1/32 of a period (626 ps) that the bench's
       window assumes, so mismatch moves an edge across the window's edge. The other 18 seeds read
       25.7 to 34.6 dB.
     - high
     - Not fixed. The bench still takes the edges in that window, and the spur row runs at
       tt alone (30.2 dB at the worst of the 20 seeds, model fed by the extracted core).
     - Not covered yet: no spur run at ss_cold, and no test of the edge picking across the
       window's boundary.
   * - RV-26
     - The whole-circuit run started from the settling run's state moves the tap pairs' phase by
       up to 64 ps, decaying over about 300 ns, so the clock bench's window (180 to 340 ns) still
       sees 6 to 17 ps of drift, and the agree bench starts its window five crystal periods after
       enable to step past it.
     - high
     - Not fixed. The state transfer and the two windows are unchanged since the review, and the
       tap pairs' drift was not measured again.
     - Not covered yet: no row holds the transfer's own drift.
   * - RV-27
     - Sleep draws 90% of running current, because every self-biased stage runs with en low.
     - high
     - Not fixed: no sleep input is built. 1.622 mA asleep at tt, 0.805 to 2.476 mA over the
       corners (clock bench, settling run).
     - Not covered yet. The clock bench prints the asleep current; no row holds it.
   * - RV-28
     - Running current sits at its cap: 1.796 mA at tt against 1.8, with the limiters over their
       share.
     - medium
     - Not fixed: 1.796 mA at tt, limiters 1094 uA against their 800 uA share (RV-24). No sleep
       devices exist yet to draw anything while running.
     - supply_current and the block currents that the clock bench prints.
   * - RV-29
     - A separate whole-circuit bench woken from sleep, a spur row at ss_cold and extracted
       limiters would take CI past the two-core limit.
     - high
     - None of these benches is built. Three clean-clone runs of CI on this revision's netlists
       printed 152, 306 and 314 CPU minutes as the build machine's speed varied, against the aim
       of about 175.
     - CI's printed CPU time. No run held to two cores has been made.
   * - RV-30
     - A keeper cannot hold a follower whose drain stays connected in sleep.
     - high
     - Not built: the followers run in every state, as no sleep input exists.
     - Not covered yet.
   * - RV-31
     - en drives the gated stages and the output at once, so an edge of en can cut a pulse, and
       on exit from sleep limiters restarting with skew can narrow XOR pulses through zero.
     - medium
     - For en, the combiner orders the change (RV-11). No sleep input is built.
     - enable bench (enable_duty 49.5 to 51.1% and disable_pulse 49.6 to 51.1% at the four
       corners) and the runts row (0). The enable bench steps en by an eighth of an output period
       (313 ps), not by 60 ps, and has no sleep case.
   * - RV-32
     - Wake benches at nominal devices cannot see the keepers' offsets, each first stage's trip or
       each pair's loop state.
     - high
     - Not built: no sleep input. limiter_wake holds the wake from en low at nominal devices
       (2.8 to 4.7 ns over the corners). The limiter bench's 20 seeds at tt print 3.64 to
       3.70 ns, and no row holds them.
     - Not covered yet: no wake row at mismatch seeds, and no sleep case.
   * - RV-33
     - The limiter's falling edge reads 21.4 ps against 22, and a drawn cell's plates and wiring
       on ea and eb would take the margin.
     - medium
     - Not fixed: the limiter is not drawn, and its schematic carries no estimate of plate or
       wiring capacitance on ea, eb, da or db.
     - Not covered yet. limiter_rise_sigma and limiter_fall_sigma hold the schematic (18.6 and
       21.4 ps at 20 seeds at tt).
