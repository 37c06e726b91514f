Crossings
=========

Each block's shortest bench was run once outside CI where the specification's ranges cross:
ff at 1.62 V and 105 C with low R and C (ff_hot_low), ss at 1.62 V and -40 C with low R and C
(ss_cold_rc_low), and ff at 1.98 V and 105 C with high R and C (ff_hot_rc_high). The corners
are in ``benches/crossings.toml``, which includes the sign-off configuration, and ``make
crossings`` runs the benches there. Every figure below is from the schematic netlists. The
polyphase, limiter, limiter_loop and limcomb figures are from the mate-pair limiter with its
input dividers fitted again, and the limcomb and enable figures from the combiner whose flop
orders en.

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

Run: ``signoff sim benches/crossings.toml polyphase limiter limiter_loop --corner
ff_hot_low,ss_cold_rc_low,ff_hot_rc_high --samples 0``, with the polyphase core extracted from its
layout.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Worst phase error at the limiter gates, degrees (polyphase)
     - 0.27 at most
     - 0.336
     - 0.362
     - 0.157
   * - Image rejection, dB (polyphase)
     - 52 at least
     - 63.1
     - 62.1
     - 55.3
   * - Smallest tap at the release level, mV (polyphase)
     - 60 at least (limiter floor)
     - 32.7
     - 35.0
     - 33.2
   * - Limiter rise and fall delay, ps (limiter)
     -
     - 1848, 1987
     - 2199, 2172
     - 2535, 2702
   * - Limiter output against its mate's opposite edge, ps (limiter)
     - 125 at most
     - 138.5
     - 26.8
     - 167.0
   * - Limiter wake, ns (limiter)
     - 30 at most
     - 3.18
     - 3.52
     - 3.99
   * - Limiter current running, uA (limiter)
     -
     - 75.2
     - 29.4
     - 122.5
   * - Bias loop residual 15 periods after a kick, % (limiter_loop)
     - 50 at most
     - 0.7
     - 4.0
     - 5.0

The filter and the limiter keep working at every crossing, but two rows of the four corners are
missed here and are listed, not mended. The gate phases part by 0.34 and 0.36 degree at the two
low-RC crossings, because the input dividers balance the tap classes' unequal bias conductance
with capacitance, and the fit that holds them within 0.18 degree at tt, ff_cold and ss_hot does
not reach these temperatures. The mates' opposite edges part by 139 and 167 ps at the fast, hot
crossings, where the decision amplifiers' balance level sits furthest from the NAND's trip. The
taps miss the limiter floor at the crossings as they do at the four corners, for the cause given
in the failure notes (extracted filter short of the limiter floor).

Limiters and combiner
---------------------

Run: ``signoff sim benches/crossings.toml limcomb enable --corner
ff_hot_low,ss_cold_rc_low,ff_hot_rc_high``. The limcomb and enable benches drive sixteen limiters
and the combiner from ideal phases through 25 kOhm, the odd phases 1.083 times larger. The enable
bench raises and lowers en eight times, an eighth of an output period later each time.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Rising edges in each period (limcomb)
     - 8
     - 8
     - 8
   * - Duty, % (limcomb)
     - 49.66 to 49.69
     - 50.90 to 50.95
     - 49.45 to 49.47
   * - Wake, ns (limcomb)
     - 6.14
     - 6.72
     - 4.34
   * - Edges before enable (limcomb)
     - 0
     - 0
     - 0
   * - Spacing error of the limiter outputs, ps (limcomb)
     - 17.9
     - 21.9
     - 24.1
   * - Supply current of limiters and combiner, uA (limcomb)
     - 1332
     - 572
     - 2139
   * - Duty of every period from the first after enable, % (enable, limit 45 to 55)
     - 49.64 to 49.69
     - 50.84 to 50.97
     - 49.32 to 49.75
   * - Last pulse after disable, % of the period (enable, limit 45 to 55)
     - 49.66 to 49.72
     - 50.79 to 50.89
     - 49.47 to 49.55
   * - First rising edge after en rises, ns (enable)
     - 4.76 to 6.95
     - 5.34 to 7.53
     - 3.88 to 6.07

The spacing error comes from the limiter's delay following its input amplitude. The limcomb
bench gives every limiter the 45 degree taps' divider, while its odd phases are 1.083 times
larger.
