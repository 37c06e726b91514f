Crossings
=========

Each block's shortest bench was run once outside CI where the specification's ranges cross:
ff at 1.62 V and 105 C with low R and C (ff_hot_low), ss at 1.62 V and -40 C with low R and C
(ss_cold_rc_low), and ff at 1.98 V and 105 C with high R and C (ff_hot_rc_high). The corners
are in ``benches/crossings.toml``, which includes the sign-off configuration, and ``make
crossings`` runs the benches there. Every figure below is from the schematic netlists. The
polyphase, limiter and limcomb figures were taken before the limiters' input dividers of RV-2
went in and have not been run again since.

Oscillator, detector and bandgap
--------------------------------

Run: ``signoff sim benches/crossings.toml xo xo_kick detector bandgap_loop bandgap_start
--corner ff_hot_low,ss_cold_rc_low,ff_hot_rc_high --samples 0``.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Negative resistance at code 15, ohm (xo)
     - 42 at least
     - 100.3
     - 122.3
     - 113.2
   * - Kick residual, % (xo_kick)
     - 10 at most
     - 0.22
     - 0.71
     - 0.004
   * - Trip, release and over, V peak differential (detector)
     - release 0.80 at least
     - 0.962, 0.887, 1.193
     - 0.897, 0.817, 1.118
     - 0.989, 0.890, 1.226
   * - Bandgap phase margin, degrees (bandgap_loop)
     - 45 at least
     - 76.3
     - 72.4
     - 76.5
   * - Start-up from a 1 us ramp and from a dead state, us (bandgap_start)
     - 10 at most
     - 1.51, 0.78
     - 1.40, 0.58
     - 2.47, 1.00

Before the detector's start-up was mended, ff_hot_low left trip and over asserted at 0.70 V with
no release (the failure notes have the cause). That case is kept as the own row
detector_release_crossing on the ff_cold corner at 105 C and 1.62 V.

Driver, filter and limiter
--------------------------

Run: ``signoff sim benches/crossings.toml polyphase limiter --corner
ff_hot_low,ss_cold_rc_low,ff_hot_rc_high --samples 0``, with the polyphase core extracted from its
layout and the limiter cell of the comparator design.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Worst phase error at the limiter gates, degrees (polyphase)
     - 0.27 at most
     - 0.046
     - 0.055
     - 0.117
   * - Image rejection, dB (polyphase)
     - 52 at least
     - 63.1
     - 62.2
     - 55.3
   * - Smallest tap at the release level, mV (polyphase)
     - 60 at least (limiter floor)
     - 34.5
     - 36.9
     - 35.4
   * - Limiter rise and fall delay, ps (limiter)
     -
     - 1232, 1198
     - 1712, 1702
     - 1687, 1688
   * - Limiter rise and fall skew, ps (limiter)
     -
     - -34.1
     - -9.7
     - 1.0
   * - Limiter wake, ns (limiter)
     - 30 at most
     - 2.04
     - 2.51
     - 2.55
   * - Limiter current running, uA (limiter)
     -
     - 78.9
     - 19.8
     - 137.2

The filter and the limiter keep working at every crossing. The taps miss the limiter floor at
the crossings as they do at the four corners, for the cause given in the failure notes
(extracted filter short of the limiter floor).

Limiters and combiner
---------------------

Run: ``signoff sim benches/crossings.toml limcomb --corner
ff_hot_low,ss_cold_rc_low,ff_hot_rc_high``. The limcomb bench drives sixteen limiters and the
combiner from ideal phases through 25 kOhm, the odd phases 1.083 times larger.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Rising edges in each period
     - 8
     - 8
     - 8
   * - Duty, %
     - 50.05 to 50.06
     - 50.48 to 50.56
     - 49.79 to 49.80
   * - Wake, ns
     - 0.40
     - 3.57
     - 3.14
   * - Edges before enable
     - 0
     - 0
     - 0
   * - Spacing error of the limiter outputs, ps
     - 18.0
     - 36.5
     - 22.0
   * - Supply current of limiters and combiner, uA
     - 1413
     - 432
     - 2409

The spacing error comes from the limiter's delay following its input amplitude, the same cause as
the systematic_spur row's miss.
