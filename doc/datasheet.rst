Eurythm datasheet
=================

Eurythm is an 8x clock multiplier IP for SKY130. It turns a 50 MHz crystal into a 400 MHz clock
without a PLL and without trim, for an always-on management link whose clock must be back within
100 ns of enable. A differential cross-coupled oscillator keeps the crystal running, also in
sleep. A source-follower driver feeds a four-stage RC polyphase filter, and a resistive ladder
splits its quadrature outputs into sixteen phases 22.5 degrees apart. Sixteen ac-coupled,
self-biased limiters square the phases, and a transmission-gate XOR tree folds their edges into
400 MHz. Phase accuracy rests on the matching of resistors and capacitors, so nothing is tuned.
The limiters work in mate pairs (phases k and k+8). Each pair's two first stages are ac-coupled
into a standard-threshold preamplifier, and two decision amplifiers, one each way round, make
the pair's complementary edges. The taps come in four amplitudes, and a limiter's delay follows
the amplitude at its gate, so each limiter's input is a capacitive divider that brings its gate
to the amplitude of the smallest taps. A small state machine, gm_search, sets the oscillator's Gm code at power-up and
keeps the crystal amplitude inside a window afterwards.

.. code-block:: text

    xtal_p ─┬─ xo_core ──┬─► driver ─► polyphase ──p0..p15──► 16 x limiter ──► combiner ─► clk_out
    xtal_n ─┘     ▲      │                                                                  400 MHz
                  │      ├─► detector ─► trip, over ──────┐
                  │      └─► reference limiter ─► ref_clk ┴─► gm_search ─► done, weak
                  └─────────────────── gm[3:0] ──────────────────┘

The analog blocks are hand-written SPICE subcircuits in ``cells/``, with ``cells/eurythm.spice``
as the top cell. The polyphase core is drawn (``layout/polyphase.py``) and its extracted netlist
is what the whole-circuit benches simulate. gm_search is ``rtl/gm_search.sv``. The real-number
model, ``model/eurythm_model.sv``, holds the crystal's build-up under the Gm code with the
detector's levels, and the clock path's edge combination.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -40 to 105 C
   * - xtal_p, xtal_n
     - analog
     - Crystal pins, with 8 pF from each pin to vss (4 pF load across the crystal)
   * - gm3..gm0
     - input
     - Oscillator Gm code, from gm_search
   * - en
     - input
     - 1 runs the limiters' last stages and the combiner. clk_out starts and stops with a whole
       pulse if en stays high until after clk_out's first rising edge (Sleep and wake).
   * - trip
     - output
     - Crystal amplitude above the detector threshold (asserts at 0.91 to 0.97 V and releases at
       0.81 to 0.87 V peak differential over the corners)
   * - over
     - output
     - Crystal amplitude above the top of the amplitude window (asserts at 1.13 to 1.19 V and
       releases at about 1.09 V at tt)
   * - ref_clk
     - output
     - Crystal-frequency clock for gm_search
   * - clk_out
     - output
     - 400 MHz into 50 fF. Low from the end of its last whole pulse after en falls to its first
       rising edge after en rises.

gm_search runs on ref_clk and has these ports.

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - ref_clk
   * - rst_n
     - input
     - Power-on reset, asserted asynchronously. Its release must be synchronous to clk, and the
       flow times it as an input 4 ns after the clock edge.
   * - trip, over
     - input
     - Detector levels, each taken through two synchronising registers
   * - gm[3:0]
     - output
     - Oscillator Gm code, 15 at reset
   * - done
     - output
     - The search has ended and tracking runs
   * - weak
     - output
     - trip did not assert within 2^20 cycles of reset, so the code stays at 15

Operation
---------

Power-up and search
~~~~~~~~~~~~~~~~~~~

At reset gm_search holds code 15 and the crystal builds up from noise, with ref_clk from the
reference limiter on the pins. Once trip is synchronised, the code steps down by one and a wait
of 2^16 cycles (1.31 ms, about fifteen amplitude time constants of the limiting core) starts.
Each search step re-arms a flag that any cycle with trip low clears. When the wait ends with the
flag set, the code steps down again. When it ends with the flag cleared, the code steps back up
to the last code kept and done rises. The search therefore keeps the lowest code whose
amplitude stays above the release level.

The detector's hysteresis shapes the last step. The rejected code takes the amplitude below
release, so trip is low when the search returns. If the kept code settles inside the band
between release and trip, trip stays low and tracking steps the code up once more, to a code
whose amplitude asserts trip. The code then ends one above the lowest code kept, which costs a
little current and leaves more amplitude.

If trip has not asserted 2^20 cycles (21 ms) after reset, weak and done rise and the code stays
at 15.

Tracking
~~~~~~~~

After done, a release of trip that lasts a whole wait steps the code up by one, and an over that
lasts a whole wait steps it down by one. Tracking steps do not re-arm the flag. After a step down
the amplitude decays towards the lower code's steady amplitude with trip held. The window from
release to over is wider than the steady-amplitude ratio of neighbouring codes in use, with
margin, so a step down by over never takes the amplitude below release and there is no limit
cycle. over has hysteresis of its own and holds until the amplitude falls below over's release
level (about 1.09 V at tt), so a step down by over is followed by another while the amplitude
stays above that level.

Sleep and wake
~~~~~~~~~~~~~~

With en low the crystal, xo_core, bias, detector, driver, polyphase filter and every self-biased
limiter stage keep running. Only the limiters' gated NAND and output inverter and the combiner
stop, and clk_out is held low. Every coupling node therefore holds its bias for any length of
sleep, and the output is correct a few nanoseconds after en rises.

The combiner orders the change. When en rises, its run output (en or the flop's output) starts
the limiters' gated stages at once, and en reaches the output gate through a delay line of about
2.4 ns at tt and a flop that takes it on a falling edge of the combined clock. The gate therefore
opens while the combined clock is low and the XOR tree is already running. When en falls, the
flop closes the gate on a falling edge in the same way, and run keeps the limiters going until
then. clk_out's first rising edge comes 3.5 to 8.1 ns after en rises, and its last falling edge
2.6 to 7.3 ns after en falls, over the four corners (enable bench, schematic, en held high and
then low for 15 ns each time). If en stays low for 10 to 35 ns, the flop is also cleared
directly, so that a flop left set at power-up cannot hold clk_out high while the XOR tree stands
still.

The first and the last pulse are whole if en stays high until after clk_out's first rising edge.
A shorter en pulse can cut one pulse short: if en falls after the flop's first latch has taken it
but before the flop's output has risen, run stops the limiters at once, and the gate opens later
as the XOR tree restarts, at any phase. No bench drives en with pulses that short.

Benches
-------

Each bench is an ngspice deck in ``benches/`` or a command in ``scripts/`` that runs several
simulations, and ``signoff run signoff/eurythm.toml`` runs them all at every corner unless the
table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - Bench
     - What it runs
   * - clock
     - The whole circuit, started from a 1 us settling run asleep, with en rising at 40 ns.
       Edges, duty and current over 8 crystal periods from 140 ns after enable, and the
       carrier-to-spur ratio of those edges.
   * - clock_high
     - As clock, with the crystal at 1.1 times the over level and en high from the start, at
       ss_cold and ss_hot.
   * - spur
     - 20 seeds at tt. A short run of the clock path with the pins driven at the release level.
       Each phase's edges and each combiner path's delay go into the model's edge combination.
   * - agree
     - 2 seeds at tt. The whole circuit, settled as clock, against the model fed by the spur
       bench's short run at the same seed. The figure is the difference of their worst lines.
   * - search
     - Detector levels and large-signal Rneg of the oscillator group per code at 0.4, 0.8, 1.0 and
       1.25 V peak differential, with one more run at each code's steady amplitude near the
       window. gm_search then runs with the model's crystal in Icarus over nine cases: the
       normal search, the bias doubled, restored, halved and restored again after done, the held
       code's amplitude moved between over and 1.2 times trip, an amplitude ramped up through
       over, a kept code settling inside the hysteresis band, and a code 15 that never trips.
       Each case checks the code, that it stays still, and that the amplitude ends inside the
       window. A release level under 0.80 V also counts as a failure.
   * - reset
     - gm_search in Icarus. Output bits that are unknown in reset and after release (no analog
       corner).
   * - flow
     - gm_search through the stock OpenROAD flow on sky130hd, at the kit's ss 100 C 1.60 V and
       ff -40 C 1.95 V libraries with a 20 ns clock and a 5% derate. Routing, DRC and antenna
       violations, and the worst setup and hold slack (no analog corner).
   * - noise
     - .noise of the oscillator group, driver, filter, limiters and combiner at operating points
       that stand for the crossings, referred to time by their slopes, and Leeson's equation for
       the crystal. An estimate, not a periodic noise analysis.
   * - xo, xo_kick, xo_dac
     - The oscillator core with the pins' loads: negative resistance at code 15, the residual of
       a kick with the motional arm removed, and the Gm DAC's tail current per code.
   * - detector, bandgap_loop, bandgap_start
     - The detector's levels on a slow amplitude ramp, only at the crossing of fast devices
       with 105 C, 1.62 V and low R and C (the search bench takes the same levels at every
       corner), the bandgap's loop gain and its start-up.
   * - polyphase
     - The extracted filter under sixteen limiters (AC).
   * - limiter
     - Three mate pairs at 60, 65 and 90 mV through 25 kOhm, 500 ns asleep, then enabled: the
       delay of the 60 mV pair's edges (20 seeds at tt for the random error), the delay spread
       between 65 and 90 mV, the mates' complementary edges, wake and current.
   * - limiter_loop
     - One mate pair at 60 mV, 20 fC kicked into one decision amplifier's bias loop while it
       runs, and the delay error over the 15 periods after it.
   * - enable
     - Sixteen limiters and the combiner fed from ideal phases through 25 kOhm, 300 ns asleep,
       then en raised for 6 output periods and lowered for 6.125, eight times, so that each
       enable and disable falls an eighth of an output period later against the phases. The
       duty of every output period from the first rising edge after each enable, the last
       pulse's high time after each disable, and the delays of the first and last edges.

Planted faults (``tests/faults/``) are applied to a copy of the project by the sign-off run:
one Gm DAC unit drawn at twice its width (caught by the DAC step row on xo_dac), a limiter
whose first stage opens its self-bias loop in sleep (limiter wake), a mate pair whose second
decision amplifier reads its inputs the same way round as the first (the mates' row on the
limiter bench), weak left out of
gm_search's reset (reset), and two trim stubs of the drawn core exchanged (the core's own phase
row in ``signoff/polyphase.toml``).

Results
-------

All figures come from ``signoff run signoff/eurythm.toml`` at the four locked corners: tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 105 C, high R and C) and ff_cold
(1.98 V, -40 C, low R and C). Sampled rows run fixed mismatch seeds at tt. The view says what
was simulated. "Extracted core" means the whole circuit or clock path with the polyphase core
extracted from its layout and every other block from its schematic. The clock bench starts the
crystal at the detector's release level (0.80 V peak differential) with the lowest code that
sustains it, and clock_high at 1.1 times the over level read at its corner, with en high.

Specification
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 11 24 8

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Bench and view
     - Status
   * - Rising output edges per crystal period
     - exactly 8
     - 8
     - 8
     - 8
     - 8
     - clock, extracted core
     - met
   * - Duty of every output period, %
     - 45 to 55
     - 50.5 to 50.8
     - 51.4 to 51.9
     - 50.8 to 51.3
     - 50.1 to 50.4
     - clock, extracted core
     - met
   * - Correct output after enable, ns
     - 100 at most
     - 5.38
     - 7.74
     - 8.11
     - 5.39
     - clock, extracted core
     - met
   * - Supply current enabled, mA
     - 2 at most
     - 1.796
     -
     -
     -
     - clock, extracted core
     - met
   * - Negative resistance at code 15 with the pins' loads, ohm
     - 42 at least
     - 121
     - 110
     - 87
     - 168
     - xo, schematic
     - met
   * - Kick residual at code 15, %
     - 10 at most
     - 0.16
     - 0.36
     - 1.37
     - 0.005
     - xo_kick, schematic
     - met
   * - Carrier-to-spur ratio, worst of 20 seeds, dB
     - 24 at least
     - 30.2 (median 34.8)
     -
     -
     -
     - spur, model fed by the extracted core
     - met
   * - Model against transistors at two seeds, dB
     - 3 at most
     - 2.03, 2.39
     -
     -
     -
     - agree, model and extracted core
     - met
   * - Phase noise at 100 kHz, dBc/Hz (stretch, estimate)
     - -120 at most
     - -116.4
     - -117.4
     - -114.5
     - -117.9
     - noise, .noise of the extracted core
     - missed
   * - Gm search failures
     - 0
     - 0
     - 0
     - 0
     - 0
     - search, model and RTL with schematic Rneg
     - met
   * - Final code and amplitude of the search, V
     -
     - 8, 0.986
     - 9, 0.936
     - 11, 1.005
     - 6, 0.959
     - search, model
     -
   * - Outputs unknown after reset
     - 0
     - 0
     -
     -
     -
     - reset, RTL
     - met
   * - Flow violations
     - 0
     - 0
     -
     -
     -
     - flow, sky130hd
     - met
   * - Worst setup and hold slack, ns
     - 0 at least
     - 0.109
     -
     -
     -
     - flow, slow and fast
     - met

Design rows
~~~~~~~~~~~

These rows hold the cases of the design review (``doc/design_review.rst``) and the budgets that
the specification's rows rest on.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 11 24 8

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Bench and view
     - Status
   * - Runt pulses, which cross mid-rail without reaching 90% of the supply, enable included
     - 0
     - 0
     - 0
     - 0
     - 0
     - clock, extracted core
     - met
   * - clk_out edges before enable
     - 0
     - 0
     - 0
     - 0
     - 0
     - clock, extracted core
     - met
   * - Duty of every output period from the first after enable, eight phases of en, %
     - 45 to 55
     - 49.68 to 49.92
     - 50.55 to 51.07
     - 49.69 to 50.01
     - 49.51 to 49.73
     - enable, schematic
     - met
   * - Last pulse after disable, eight phases of en, % of the output period
     - 45 to 55
     - 49.71 to 49.76
     - 50.75 to 51.07
     - 49.75 to 49.86
     - 49.57 to 49.64
     - enable, schematic
     - met
   * - Pin common-mode drift over the run, mV
     - 1 at most
     - 0.09
     - 0.85
     - 0.16
     - 0.07
     - clock, extracted core
     - met
   * - Crystal amplitude drift over the run, %
     - 1 at most
     - 0.05
     - 0.03
     - 0.06
     - 0.03
     - clock, extracted core
     - met
   * - Smallest limiter input at release, mV
     - 60 at least
     - 33.4
     - 33.9
     - 32.6
     - 34.5
     - clock, extracted core
     - missed
   * - Carrier-to-spur ratio of the output edges, nominal devices, dB
     - 36 at least
     - 46.4
     - 40.1
     - 40.3
     - 43.7
     - clock, extracted core
     - met
   * - Edges and duty at 1.1 times over, %
     - 8, 45 to 55
     -
     - 8, 51.5 to 52.0
     - 8, 50.6 to 51.3
     -
     - clock_high, extracted core
     - met
   * - Carrier-to-spur ratio at 1.1 times over, dB
     - 36 at least
     -
     - 33.7
     - 35.2
     -
     - clock_high, extracted core
     - missed
   * - Limiter gate drift in the last settling period, uV
     - 25 at most
     - 0.1
     - 1.0
     - 0.1
     - 0.1
     - clock, extracted core
     - met
   * - Limiter gate drift before the spur bench's period, uV
     - 25 at most
     - 6.8 to 8.3
     -
     -
     -
     - spur, 20 seeds
     - met
   * - Detector release, V peak differential
     - 0.80 at least
     - 0.860
     - 0.807
     - 0.866
     - 0.852
     - search (detector ramp), schematic
     - met
   * - Detector trip and over, V peak differential
     -
     - 0.94, 1.17
     - 0.91, 1.13
     - 0.97, 1.19
     - 0.92, 1.16
     - search (detector ramp), schematic
     -
   * - Release at ff, 1.62 V, 105 C, low R and C, V
     - 0.80 at least
     -
     -
     -
     - 0.887
     - detector, schematic
     - met
   * - Window margin over the code steps
     - 1.05 at least
     - 1.130
     - 1.111
     - 1.147
     - 1.077
     - search, schematic Rneg and model
     - met
   * - Gm DAC step error, LSB
     - 0.5 at most
     - 0.034
     - 0.034
     - 0.041
     - 0.031
     - xo_dac, schematic
     - met
   * - Bandgap phase margin, degrees
     - 45 at least
     - 73.7
     - 72.9
     - 74.8
     - 72.4
     - bandgap_loop, schematic
     - met
   * - Bandgap start-up from a ramp and from a dead state, us
     - 10 at most
     - 1.34, 0.20
     - 1.57, 0.80
     - 1.61, 1.00
     - 1.28, 0.24
     - bandgap_start, schematic
     - met
   * - Image rejection, dB
     - 52 at least
     - 64.3
     - 58.5
     - 55.9
     - 62.8
     - polyphase, extracted core
     - met
   * - Worst phase error at the limiter gates, degrees
     - 0.27 at most
     - 0.097
     - 0.123
     - 0.175
     - 0.137
     - polyphase, extracted core
     - met
   * - Filter random phase error, ps
     - 12 at most
     - 6.0 to 11.8
     -
     -
     -
     - polyphase, 20 seeds
     - met
   * - Limiter random edge error, rise and fall, ps
     - 22 at most
     - 18.6, 21.4
     -
     -
     -
     - limiter, 20 seeds, schematic
     - met
   * - Limiter wake, ns
     - 30 at most
     - 3.7
     - 4.7
     - 4.7
     - 2.8
     - limiter, schematic
     - met
   * - Limiter output against its mate's opposite edge, ps
     - 125 at most
     - 71.2
     - 62.7
     - 82.9
     - 55.8
     - limiter, schematic
     - met
   * - Limiter bias loop, delay error 15 periods after a kick, % of its peak
     - 50 at most
     - 8.2
     - 33.7
     - 2.0
     - 13.1
     - limiter_loop, schematic
     - met
   * - Supply current of each block at tt, uA: xo_core, bias with detector and reference
       limiter, driver, limiters, combiner
     -
     - 25, 65, 482, 1094, 131
     -
     -
     -
     - clock, extracted core
     -
   * - Supply current asleep, mA
     -
     - 1.622
     - 0.805
     - 1.108
     - 2.476
     - clock (settling run), extracted core
     -

The drawn core passes DRC, LVS and extraction in ``signoff run signoff/polyphase.toml`` (352 by
199 um), with its own phase row met at every corner.

Curves
------

.. figure:: plots/wake.png

   Crystal pins, three taps and clk_out around enable at tt, from the clock bench of
   ``signoff run signoff/eurythm.toml`` (whole circuit, polyphase core extracted).

.. figure:: plots/spur_lines.png

   Output lines at the worst of the spur bench's 20 mismatch seeds (model, fed by the schematic
   clock path with the extracted core). The dashed line is the -24 dBc limit.

.. figure:: plots/codes.png

   Steady amplitude per Gm code at the four corners (model, from the search bench's Rneg table),
   and large-signal Rneg per code at tt at the four amplitudes of the table (transistors,
   schematic, search bench).

.. figure:: ../layout/polyphase.png

   The drawn polyphase core, 352 by 199 um.

The plots are made by ``scripts/datasheet_plots.py`` (``make plots``) from the folders that
``signoff run signoff/eurythm.toml`` leaves in ``build/signoff/eurythm``. Those in ``doc/plots``,
and the figures in the tables above, come from the clean-clone run of ``.ci/run`` of this
revision.

Open items
----------

Every missed row stands in ``signoff/pending`` with its reason, so the sign-off run ends in
SIGNOFF OPEN. In plain words:

- The smallest limiter input is 32.6 to 34.5 mV at the release level against 60 mV. The drawn
  core's bus wiring loads each stage and quadrature node with 90 to 165 fF.
- At 1.1 times over the output edges carry lines at 6 and 10 times the crystal frequency, at
  33.7 and 35.2 dB at ss_cold and ss_hot against 36 dB. They come from the third harmonic that
  the core's clipping at 1.62 V and the followers put on the tap pairs.
- The stretch phase-noise estimate is -114.5 to -117.9 dBc/Hz against -120 dBc/Hz. It gates
  nothing. The limiters and the filter's resistors set it, and both gain from larger taps.

Limitations
-----------

- The noise figure is an estimate from .noise at operating points that stand for the crossings.
  ngspice has no periodic noise analysis, and it leaves out the limiters' output inverters and
  the combiner's output buffer.
- The crystal's build-up, the search and tracking run in the model, because a search step lasts
  1.31 ms. The whole-circuit benches start the crystal at its steady amplitude with the code held.
- weak needs ref_clk. A crystal that never oscillates leaves gm_search at code 15 with done low.
- The limiters' random edge error is held to 22 ps at tt, where the sampled rows run. The same 20
  seeds read 32.3 and 52.2 ps at ss_cold and 15.5 and 17.2 ps at ff_cold (limiter bench, outside
  CI), so the spur ratio over mismatch is lower at the slow, cold end than the tt figure above.
- At the crossings outside CI (``doc/crossings.rst``) the limiter gates' phase error reaches 0.34
  and 0.36 degree with low R and C at 105 C and -40 C, and the mates' opposite edges part by up to
  167 ps with fast devices at 105 C, over the four corners' limits of 0.27 degree and 125 ps.
- The limiters draw 1.09 mA at tt against their 0.8 mA share of the supply. The circuit draws
  1.62 mA asleep against 1.80 mA running, because every self-biased stage runs in sleep.
- Each limiter pair's decision amplifiers bias their inputs from the mean of their own outputs.
  Without a signal they are linear inside that loop, so at power-up it starts far from where it
  runs and settles within about a microsecond. The crystal takes about 1 ms to build up, so this
  is hidden in use, and every bench starts the loop at vdd/2.
