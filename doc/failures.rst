Design failures
===============

Each entry is a fault that a simulation showed while the design was built, with its cause and
the fix that went into the circuit, logic or bench. Every figure here is from
``signoff sim signoff/eurythm.toml BENCH --corner CORNER`` on the bench that the entry names, at
tt unless a corner is given. Those runs simulate the schematic netlists, with the polyphase core
extracted from its layout once it was drawn, and the search logic in Icarus. The limiter
mismatch figure comes from a testbench outside the repository, and the entry says so.

Oscillator
----------

PMOS gates tied to their own drains
   The first xo_core biased each PMOS gate from its own drain through Rhp. At 50 MHz that path
   loaded the pins so heavily that the xo bench read about 5 ohm of negative resistance at code 15.
   The PMOS gates now bias from the pins' common mode (two 1 MOhm resistors) through Rhp, with
   Rhp times Chp near 10 ns, and the xo bench reads 127 ohm at tt.

Detector levels tracking the supply
   A threshold made from a bias current through a matching resistor follows vdd - VGS, which puts
   release near 0.55 V at ss_cold. The threshold current now comes from a current-mode bandgap,
   and the detector bench reads release between 0.806 and 0.865 V over the four corners.

Rectifier body effect
   With the rectifier and replica bodies on vss, body effect moved both levels by about 60 mV
   between corners. Their bodies are now tied to their sources (an isolated p-well in layout).

Detector bandgap held in its dead state
   At ff, 1.62 V and 105 C with low R and C, trip and over asserted at the ramp's 0.70 V and
   never released (``signoff sim signoff/eurythm.toml detector --corner ff_cold --at temp=105
   --at vdd=1.62``). The operating point had 79 nA in the reference mirror with both PNPs off,
   and the equal trickle currents kept both branches balanced, so the amplifier's offset of a few
   millivolts held the loop there. The start-up now compares a copy of the reference current with
   a small sink from nbias and steers a pbias-limited current into the bandgap while the copy is
   weaker. Release reads 0.887 V there now.

Bandgap loop short of phase margin
   With the 0.45 pF Miller capacitor the loop had 27.6, 23.5, 38.2 and 16.1 degrees of phase
   margin at tt, ss_cold, ss_hot and ff_cold (bandgap_loop bench), because the resistor taps and
   the branch node put poles at 3 to 10 MHz. With the new start-up the reference current at tt
   swung between 0 and 4.8 uA and had not settled after 30 us. The capacitor is now 1.8 pF with
   about 23 kOhm in series, for 72 to 75 degrees and a start-up within 1.6 us.

Amplitude fit across the whole window
   The first amplitude bench fitted Rneg to a power law of the amplitude from release to over,
   and failed at tt because Rneg is negative at 1.5 V (-15.6 ohm at code 6), where the pins'
   losses dominate. Each code's steady amplitude is now found by secant steps on Rneg = a/A + b
   near the crossing, about two runs a code.

Detector ramp without its operating point at ff_cold
   With KLU, gmin and source stepping failed on the levels deck at ff_cold and ngspice fell back
   to a transient operating point, which the log check refuses. The levels deck runs without KLU.

Driver and polyphase filter
---------------------------

Resistor capacitance in the filter
   A w=1.41 res_high_po unit carries about 6.4 fF per 5 kOhm. It loaded stage four, the ladder and
   the series resistors, for 18.5 dB of loss and 3 degrees of phase error. The unit is now w=0.69
   (about 2.5 fF), and the stage impedances rise more gently (2, 2, 3 and 4 units). Loss is 12.9 dB.

Series resistors equalising the wrong quantity
   Series resistors that equalised each tap's own output impedance, with equal values for the
   22.5 and 67.5 degree taps, left 4.7 degrees of error. The load currents of neighbouring taps
   rotate in phase and couple through the ladder, pulling those two taps opposite ways. Each tap
   type's series resistor is now chosen by its loaded phase in simulation (14, 5, 0 and 4 units).

Fractional resistor values
   Series values built from parallel units doubled or quadrupled the resistors' own capacitance
   per ohm and moved phases by more than a degree. Only whole series units are used now.

Ladder taps moved by the real limiter load
   The first filter split the quadrature outputs with a 7:5:5:7 ladder ring and series resistors
   tuned for exactly 10 fF on each output. In the whole circuit the limiter input (about 11 fF in
   parallel with 285 kOhm) and 5 fF of wire moved the taps by up to 7 degrees, because their own
   impedances were 30 to 70 kOhm and unequal by tap type. Each output is now a divider from two
   quadrature nodes, with the same source impedance (about 25 kOhm) on every output, so an equal
   load on all sixteen scales them alike. The whole-circuit taps are within 0.26 degree at tt.

Followers cut off by a low filter impedance
   Halving the whole filter's impedance made it draw about 220 uA peak against the followers'
   180 uA sinks. The followers cut off (third harmonic at -29 dBc) and the phase error rose to
   2.9 degrees. The first stage keeps its earlier impedance, for about 125 uA peak.

Push-pull followers
   Driving each follower's sink from the opposite pin raised the driver gain to 1.15, but doubled
   the supply current to 731 uA by square-law rectification, with the third harmonic at -26 dBc
   and 6.7 degrees of phase error. The change was reverted, and the gain stays at 0.85.

Narrow resistor units missed the mismatch share
   With 0.35 x 1.7 um units everywhere, 20 seeds at tt read 4.1 to 22.5 ps of random phase error
   against 12 ps (``signoff sim signoff/eurythm.toml polyphase --samples 20``). The kit adds a
   head mismatch of 7.6%/sqrt((W+0.525) x contacts) that does not shrink with length, so that
   unit carries about 4% rather than 2.7%. Stage units are now 1.4 x 10.5 um and divider legs
   0.6 x 2.91 um, which stay narrow because a leg's capacitance per ohm lags its tap. The same
   run reads 2.7 to 9.3 ps on the extracted filter.

Quadrature taps lagged by their own legs
   Built from 12 and 29 units of 0.7 x 3.4 um, the quadrature taps lagged the 45 degree taps by
   0.25 degree at tt from their distributed resistor capacitance. They now take 17 and 17 units.

Layout with split legs, floating shields and unequal wiring
   The first layout split each leg into halves across the array, joined by long lines, and the
   extracted core bench read 5.1 to 6.2 degrees. Floating shields, unequal line lengths and
   quadrature links side by side then gave 1.0 and 0.5 degree with 35 to 45 dB of image
   rejection. Each output is now a local four-row block, the shields are tied to vss, every line
   crosses all the buses, and the 22.5 and 67.5 degree outputs, which lagged by 0.12 to 0.15
   degree on the extracted view, carry metal1 trim stubs.

Extracted filter short of the limiter floor (open)
   On the extracted filter the taps read 35.7 to 37.0 mV at the release level against 59.9 to
   63.0 mV on the schematic (``signoff sim signoff/eurythm.toml polyphase``, every corner). About
   90 fF on each stage node and 165 fF on each quadrature node come from the long shielded
   buses. A second filter was tried: three equal stages of 7 units with 6, 4 and 3 capacitors,
   every output at 0.707 of its quadrature nodes through legs to a common node, and a more
   compact floorplan. It halved the filter's input current (71 against 126 uA at tt) and held
   the taps within 2 to 5.5% of each other, but its extracted taps were still 33.7 to 36.0 mV,
   and couplings from the stage nodes to the surrounding wiring brought its image rejection to
   50.1 to 53.3 dB, its phase error to 0.26 to 0.32 degree and 4 of 20 mismatch seeds over 12 ps.
   It was set aside for the first layout. Meeting the floor needs a floorplan with much shorter
   quadrature and stage wiring.

Third harmonic of the followers at the slow corners
   The clock bench read a carrier-to-spur ratio of 23.8 dB at ss_cold (lines at 6 and 10 times
   the crystal frequency), and the tap pairs' own differential crossings erred by up to 58 ps in a
   pattern that repeats twice per period. The taps' image at the fundamental was 64 dB down, so
   the filter was not the cause. Their third harmonic was: 1.3 mV against 74 mV, in the rotation
   that moves pair k's crossing by sin(2 x k x 22.5 degrees). It came from the followers. At
   ss_cold the bias cell gives about 6 uA, so each sink carried about 108 uA against the filter's
   110 uA peak input current, and the follower cut off on the falling half (third harmonic
   -36.6 dBc at the driver, -70 dBc at the pins). Read from the settling run of
   ``signoff sim signoff/eurythm.toml clock --corner ss_cold`` (schematic). A scratch deck of
   the driver and filter, outside the repository, reproduced it at ss_cold (57 ps peak to peak with 18 sink units,
   16 ps with 30). The sinks now carry 24 units and the replica lifts the outputs so that the sinks
   stay saturated at 1.1 times over.

Limiter and combiner
--------------------

First inverter starved at ss_cold
   A self-biased inverter of standard-threshold devices drew 37 nA at ss_cold, because the two
   thresholds nearly add up to 1.62 V. The first stage now uses low-threshold devices, for 4 uA at
   ss_cold, 15 uA at tt and 26 uA at ff_cold.

Mate inverter too strong
   Built from 0.42/1 devices, the weak inverter between mates cut the first-stage gain at x to 0.5.
   It now uses minimum devices with long source devices in series, so its transconductance stays
   below the first stage's output conductance at every corner.

Slow first-stage output and low duty
   A weak inverter with L=8 gates put about 100 fF on the mate's x, which then slewed at only
   0.17 V/ns, and a narrow enable header pulled the second stage's trip below the bias of x. The
   duty of l_k was 38%. With the degenerated small-gate weak inverter and a wide header and footer
   (5 and 2 um), the second stage follows the first and the duty is 49.8%.

First stage too slow for unequal tap amplitudes
   With the divider filter the whole circuit still gave a duty of 54 to 65% although the taps
   were within 0.26 degree. A run at tt that saved the limiter nodes showed the cause. The first
   stage took 2.5 to 2.9 ns from its gate crossing to its output crossing, because its output
   carried the 400 kOhm end of the T-network, the second stage and the mate inverter, and it
   worked as an integrator. Taps of 0.707 and 0.766 of the quadrature amplitude then came out up
   to 250 ps off their ideal spacing, and rising output edges come from the even limiters while
   falling edges come from the odd ones. The T-network is now turned round, with its 50 kOhm arm
   at the output. The middle node is an ac ground, so the arm holds the first stage at a gain of
   about 8 with its pole far above 50 MHz, and the channels are 0.35 um. The first stage now
   takes about 0.2 ns at tt, and the duty at tt is 50.6 to 51.8%.

Second stage tripping away from the first
   A smaller second stage with another channel length and ratio no longer tripped where the first
   stage's output is biased, which added about 700 ps and unequal edges. The second stage stays an
   exact copy of the first.

Limiter random edge error
   The lower first-stage gain divides the second stage's trip offset by only about 8. The limiter
   bench read 114 ps sigma on the rising edge and 120 ps on the falling edge at 60 mV, over 20
   seeds at tt (``signoff sim signoff/eurythm.toml limiter --corner tt --samples 20``), against
   a budget of 22 ps. The attempts, each over the same 20 seeds:

   - A second ac-coupled, self-biased inverter ahead of the gated stage, the gated stage a copy
     of it: 38 and 40 ps, but 123 to 409 ps of rise and fall skew over the corners. The second
     stage clips at the rails, and a resistive self-bias then holds the mean of its output rather
     than its trip, so its duty follows how far its trip sits from vdd/2 (17 to 104 mV over the
     corners, about 4 ps per mV) and mates k and k+8 are no longer complements.
   - The mate coupling moved to the second-stage outputs with a small en-gated comparator
     between the mates: 43 and 42 ps, skew within 29 ps, but 62 uA a limiter.
   - A linear second stage into a comparator ac-coupled from both mates: 16 to 66 ps on eight
     seeds at 49 to 100 uA a limiter. The crossing moved only 6 to 10 ps rms, and the comparator's
     offset set the rest (about 20 ps at 100 uA, 40 ps at 49 uA).
   - The second cut: the first stage as before, then a complementary self-biased differential
     amplifier between the ac-coupled first-stage outputs of the mates, a swapped copy of it as a
     balancing load, and en gating only a NAND and the output inverter. 71 and 76 ps at 63.8 uA a
     limiter, and 48.5 and 50.4 ps once the input dividers kept more of the swing. Its rise and
     fall errors move in opposite directions across seeds, so the amplifier's own offset sets
     them: low-threshold pairs of 0.5 and 1.5 um², about 13 mV at its input.

   The cell now holds one mate pair. Both first-stage outputs are ac-coupled into a
   standard-threshold preamplifier with resistor loads, whose outputs are ac-coupled into two
   complementary amplifiers, one each way round. Their input bias follows the mean of their own
   outputs. The structures tried on the way to it are in the next entry. It reads 18.6 and
   21.4 ps over the 20 seeds, and 16.9 and 18.9 ps over 40 other seeds
   (``signoff sim signoff/eurythm.toml limiter --corner tt --samples 40 --seed 101``), at 64 uA
   a limiter.

   Ten seeds of a scratch bench had read 17 to 19 ps for the first of these attempts, and the
   bench's seeds 11 to 20 were worse, so only the 20 seeds count. The same holds for the cell now
   in place: its figure on the 20 seeds has moved by up to 1.5 ps with changes that do not touch
   the decision path, so the margin to 22 ps is thin.

Decision stage for the mate pair
   Each structure was run on the limiter bench over its 20 seeds at tt. Where an entry gives the
   share of a stage, it comes from a scratch deck outside the repository that runs pair a of the
   bench with the same seeds and reads the crossing after every stage.

   - Two amplifiers per mate pair with standard-threshold p inputs beside low-threshold n inputs:
     the stack balanced at 0.44 V instead of mid-rail, for 7.4 ns of delay and 390 and 1960 ps.
     Standard p inputs with the second cut's sizes gave 930 ps of skew at tt and starved at
     ss_cold.
   - A preamplifier ahead of the second cut's two amplifiers: a standard-threshold nfet pair of
     4/1 um with 114 kOhm loads read 44.7 and 40.8 ps, because its 3.4 ns load pole delayed it by
     1.5 ns. With 40 kOhm loads and a 20 kOhm tail (28 uA) it read 31.9 and 27.7 ps at 52 uA a
     limiter. The amplifiers' offset, about 8 mV at a slope of 0.34 V/ns at their inputs, then set
     about 22 ps.
   - Smaller amplifiers with a smaller coupling capacitor read 40 and 43 ps, twice the width
     27.6 and 30.2 ps, and more preamplifier current (25 and 12.5 kOhm) 31.4 and 33.2 ps. A
     preamplifier pair twice as wide loaded the first stage through its Miller capacitance and
     delayed the crossing by 0.56 ns with no gain.
   - The preamplifier's outputs dc-coupled into the amplifiers: 28.1 and 45.4 ps with the outputs'
     common mode at 1.2 V. With loads sized for about 1 V the scratch deck read 24.3 and 24.6 ps
     over 40 other seeds, with 435 ps of mate skew at ss_cold and 0.8 ns more delay.
   - The amplifiers' inputs biased from the mean of their own outputs through two RC sections:
     22.2 and 19.9 ps when read 600 ns after the operating point. With no signal the amplifiers
     are linear inside this loop, and at some seeds its operating point lies tenths of a volt
     from the running point and settles with a time constant of about 300 ns, so the figures
     moved with the bench's sleep time. Started at vdd/2, the delays settle within 0.3 ps by
     500 ns, and the figures read 20.9 and 22.7 ps. A second path from the same filters into
     the preamplifier's inputs made it worse (45 and 30 ps).
   - The mate coupling taken out (scratch deck, 40 other seeds): the error before the
     preamplifier fell from 11 to 4 ps, but the smaller swing left the preamplifier's offset
     20 ps, for 22 and 25 ps.
   - The loop with amplifiers of twice the width and a 100 fF coupling capacitor: 18.6 and
     21.4 ps, the cell now in place. Longer tail devices to save their current lost the gain
     (19.6 and 23.2 ps on the scratch deck).

Comparator structures for the limiter
   Each of these was run at tt on the limiter bench while the cell above was found.

   - A resistive-load preamplifier into a five-transistor comparator, tails switched by en, drew
     160 uA a limiter in sleep through the floating mirror node, and its balance level sat 0.2 V
     above the next stage's trip, for 420 to 1030 ps of skew.
   - A single complementary self-biased comparator gave 40 and 46 ps on eight seeds at 41 uA, but
     110 ps of systematic skew, because one input drives the swinging output through the
     gate-drain capacitance and the other the quiet bias node. The swapped copy as a balancing
     load fixed it.
   - With the comparators' tails switched by en, wake took 35 to 43 ns, because the channel charge
     kicked the ac-coupled inputs at enable. The comparators now run in sleep and en gates the NAND.
   - Always-on series switches left in the tails starved the stack at ss_cold (-35 ps of skew).
   - Averaging the two comparators by a latch added 2.2 to 3.4 ns of delay and gave 56 to 72 ps.
     A fully differential amplifier with resistive common-mode feedback left -580 ps of skew at
     77 uA, because its output centre sat far from the NAND's trip.

Limiter delay following the tap amplitude
   On the extracted filter the quadrature taps are 1.41 times the 45 degree taps, and the 22.5 and
   67.5 degree taps 1.06 and 1.11 times. The limiter's delay follows its gate amplitude by about
   10 ps/mV, so with nominal devices the spur bench at tt put the quadrature pairs 76 ps early and
   the 45 degree pairs 42 ps late, for 22.3 dB (``signoff sim signoff/eurythm.toml spur --corner tt
   --samples 0``, extracted filter). Each limiter now divides its tap down to the gate amplitude of
   the 45 degree taps with a coupling and a shunt capacitor, and its bias resistor is scaled to hold
   the high-pass corner. The three values of each tap class were fitted on the polyphase bench for
   equal gate amplitude, gate phase and tap phase at tt, ff_cold and ss_hot. The gates then agreed
   within 0.2 mV, and the clock bench read 48.7, 39.0 and 39.7 dB at tt, ss_cold and ss_hot, but
   34.8 dB at ff_cold. The classes draw unequal conductance through their bias resistors, which the
   fit can balance with capacitance only at one resistor and capacitor corner, so the classes' gate
   phases parted by up to 0.2 degree at ff_cold and ss_hot.

   The mate-pair limiter loads its first stages differently, and with the old values the gate
   phases parted by 0.45 degree at ff_cold (polyphase bench, every corner) and the clock bench read
   30.9 dB there, with the quadrature and 45 degree pairs' rising edges 45 ps apart. The values were
   fitted again by least squares on the polyphase bench's AC figures at tt, ff_cold and ss_hot,
   weighing gate phase, gate amplitude and tap phase. The gate phases now agree within 0.10 to
   0.18 degree at every corner, and the preamplifier's gain has lowered the delay's dependence on
   amplitude (86 to 128 ps between the 65 and 90 mV pairs, against 120 to 185 ps). The clock bench
   reads 46.1, 39.5, 41.1 and 43.6 dB at tt, ss_cold, ss_hot and ff_cold. Weighing the tap phase
   more brought the fit back near the old values, with gate phases up to 0.29 degree at ss_hot.
   Leaving it out left the taps 14.7 ps rms apart at tt, over the filter's 12 ps share on the
   polyphase mismatch row. With the weight chosen they are 8 ps apart at tt, and that row reads
   6.0 to 11.9 ps over its 20 seeds, close to its limit.

First pulse after an enable cut short
   With en low the limiters' gated NANDs hold both outputs of every mate pair low, so the XOR
   tree idled with g, gb and gd high. The enable latch's pull-down side needed only gb high, so
   the latch opened as soon as en rose, and the output NAND, which already saw gd high, started a
   pulse before the limiters' edges reached the tree. The clock bench raised en once, at a phase
   where that pulse happened to be whole. The enable bench raises en at eight phases an eighth of
   an output period apart, and its first periods read 20.8 to 56.9% at tt, 39.6 to 54.1% at
   ss_cold, 27.2 to 65.6% at ss_hot and 15.1 to 56.5% at ff_cold. en also blocked the output
   NAND directly, so the last pulse after a disable was 7.2 to 51.5% of the period.

   The combiner now orders en. Its run output starts the limiters' gated stages when en rises,
   and en reaches the output gate through a delay line and a master-slave flop clocked from g
   alone, so the gate opens only while g is low and the tree is running. When en falls, run holds
   the limiters until the flop has closed the gate. A line of four inverters with 2 um channels
   took 5.8 ns at tt and put the first edge up to 13.1 ns after en at ss_hot. With 1 um channels
   it took 1.6 ns, only 1.7 times the tree's start after run at ss_cold. Six inverters with 1 um
   channels take 2.4 ns at tt and at least 3.8 times the tree's start at every corner.

   With that flop the limcomb bench at ff_hot_rc_high (``benches/crossings.toml``) counted one
   clk_out edge before enable, because its operating point left the flop set with en low. With
   the tree standing still, as before the crystal has built up, the same state would hold
   clk_out high. A second line of four inverters with 2 um channels behind enl cleared both
   latches once it had fallen, but at ss_hot it still held the low level of the previous disable
   when en fell again 15.4 ns later, so it cleared the flop at once and cut the last pulse to
   11.1%. The clear now comes from a 50 fF node that a long pfet charges while en is low and an
   nfet empties as soon as en rises, so it acts only after en has stayed low for 10 to 35 ns. A
   first cut of that node took the name of the tree's level-one output c and shorted it, which
   the enable bench showed as duties of 7.8 to 90.2%.

   The enable bench now reads 49.5 to 51.1% for every period and 49.6 to 51.1% for the last
   pulse at the four corners, and the clock bench's wake at tt is 5.4 ns (0.39 ns before).

Benches
-------

Sine sources starting at t=0
   In the limcomb bench, sines that start at t=0 with their own phase stepped the coupling
   capacitors by up to 60 mV, and the bias took about 100 ns to recover. With en at 40 ns, wake read
   53 ns. Each source now starts at its own zero crossing and the limiters run 400 ns before en.

Degree units in ngspice control scripts
   With set units=degrees, ngspice's cos and sin take degrees, and a rotation written in radians
   gave 172 degrees of phase error in the polyphase bench. The bench rotates by k times 22.5.

Spur bench at a looser tolerance
   At reltol 1e-3 the spur bench's transistor run took 167 s a seed against 307 s, but the
   combiner path delays moved by about 70 ps. A run of 100 ns awake at 1e-5 as the reference put
   1e-4 within 2.2 ps rms (6.9 ps at most) of it and 3e-4 within 9.3 ps (29.7 ps at most), so the
   bench stays at 1e-4. Awake, each time point costs about 33 ms against 13 ms asleep, so the run
   is now asleep for 20 crystal periods and awake for only two.

Clock benches timed out on a loaded machine
   A clean-clone run of .ci/run with five more simulations sharing the 8 cores stopped every
   clock run at its 20-minute time-out, so the clock rows read as not measured. The clock runs
   take 13.5 to 17 CPU minutes each, which left no room. The clock benches now have 30 minutes
   and the configuration sets patience to 2, which a 2-core machine needs as well.

Limiter gate drift that read zero
   The clock bench kept the last 2.2 crystal periods of the settling run, which held only two
   reference crossings. The gate drift loop needs three, so it never ran and the figure printed
   0. The bench now keeps 3.5 periods and stops with an error when fewer than three crossings or
   any limiter gate is missing.

Clock bench over its CPU budget
   The clock bench takes 13.5 to 17 CPU minutes a corner against a budget of 8 in the sign-off
   run (10 to 14 with the first-cut limiter). Each Newton iteration
   of the whole circuit costs about 6 ms, mostly device evaluation, and after enable every 400 MHz
   edge needs small steps. A larger step limit and another integration method did not help, and
   KLU saved about 14%. The settling run (1 us) cannot be shortened because the pin common mode
   at ss_cold still moves 0.85 mV over the clock run. Asleep, only the comparators switch, at
   the crystal frequency, so the settling run now has a step limit of 300 ps against 200 ps.
   It took 190 CPU seconds at tt and ss_cold against 270 to 280, and the clock figures moved by
   0.03 dB (csr_db), 0.02% (duty) and 0.04 mV (pin drift, 0.88 mV at ss_cold). The miss is on the
   pending list.

Spur bench over its CPU budget
   The spur bench took 172 to 217 CPU seconds a seed against a budget of 120 (nominal devices
   and two seeds, ``--samples 0`` and ``--samples 2``, the old and new bench run side by side on
   the same load). More than half of
   it went to the 20 crystal periods asleep at the awake step limit of 100 ps, although asleep
   only the comparators switch, at the crystal frequency. The settling now runs on its own with
   a 300 ps step limit. The awake run starts from its last point, a zero crossing of the pins'
   sources, with every node set by .ic and en rising at once. Longer limits saved nothing,
   because about 30% of their steps were rejected at the comparator edges, and 200 ps took 71 s.
   The awake run now stops 1.125 periods after the wake period instead of 1.2, which is past the
   latest end of the measured window. A seed takes 113 to 123 s, about two thirds of the single
   run on the same load. The phase edges and path delays moved by 0.7 to 1.0 ps rms and 2.5 ps
   at most, csr_db by up to 0.14 dB, and the gate drift by 3% at most. The single run moves as
   much when its step limit is 99 ps instead of 100 ps (1.2 to 1.35 ps rms, 2.8 ps at most,
   0.16 dB).
   The awake run now wakes for half a period instead of one before its measured period, because
   the limiters settle within 4 ns. With nominal devices at tt that cut the awake run from 92
   to 69 CPU seconds, and the phase edges and path delays moved by 2.6 ps at most and about
   1 ps rms (csr_db 57.8 against 58.3 dB, with the input dividers).

Limiter edges cut by the spur window
   The spur bench took each limiter's edges from the period that starts half an output slot
   (626 ps) before an output edge. The path delay is close to that, so at every seed one limiter
   edge fell within 1 to 5 ps of the window's start or end. After a shift of 1 ps, l6 had no
   rising edge in the period at a mismatch seed and the bench stopped. The limiter edges are now
   taken from a window that starts 1/64 of a period earlier, and their times are kept modulo the
   period, as the model uses them.

Agree bench inside the start transient
   With the mate-pair limiter the agree bench read 5.1 and 6.7 dB against 3. Its window opened one
   crystal period after enable, and the whole circuit's edges there still differed from period to
   period by up to 50 ps. Over the first 100 ns after a whole-circuit run starts from the settling
   run's state, the taps' phase against the pins moves by up to 40 ps, with the old limiter as with
   the new one (clock bench at tt). The clock bench's window starts 140 ns after enable and never saw
   it, and the spur bench drives the pins from ideal sources. The old limiter's larger random error
   hid it. The window now opens five periods after enable, and the bench reads 1.2 and 2.8 dB.

Gated stage held near a rail in the noise bench
   The noise bench took the edge slopes of the limiter's gated NAND through its operating-point
   level. With the bias loop the decision amplifier's balance level no longer sits at the NAND's
   trip, so at tt and ff_cold the operating point held the NAND's output at 0.19 and 0.14 V, and no
   whole edge crossed that level with its band. The slopes are now taken at vdd/2, where the output
   inverter switches. The gated stage is 30 dB below the limiters' total.

Search logic and model
----------------------

Search reference without over's hysteresis
   The first search bench expected tracking to stop stepping down once a code's steady
   amplitude fell below over. The detector holds over asserted down to its own release level
   (1.087 against 1.173 V at tt), so gm_search rightly took one more step, and three cases read
   as failures at tt. The detector levels now include over's release, the reference follows it
   for steps of the bias, and the ramp case, whose last code depends on where each step falls on
   the ramp, checks that the code ends still, inside the window and moved down without a step
   back.

Stale detector state between cases
   The search testbench restarted the crystal at 1 uV but left trip asserted from the case
   before. gm_search stepped to code 14 at once, saw trip fall within the wait, and ended at code
   15. The model's power-up now clears trip and over with the amplitude. Note that the logic does
   the same with a trip that is high at reset, and tracking then brings the code down by over.

Two top modules in the model file
   Once the crystal was added to ``model/eurythm_model.sv``, Icarus elaborated both modules as
   roots, and the spur bench's edge combination stopped on the missing Rneg table. Each bench
   now names its top module.

Steady amplitude from three points
   With Rneg at 0.4, 0.8 and 1.25 V per code, the model's steady amplitudes lay up to 4% under
   those of the amplitude bench's secant search (code 8 at tt: 0.949 against 0.988 V). A fourth
   point at 1.0 V brought them within 1%, but the window margin at ff_cold still read 1.054
   against 1.077, because code 4 settles between the 0.4 and 0.8 V points. One more run at each
   code's estimated steady amplitude near the window now puts the margin within 0.1% of the
   secant search at tt and ff_cold, so the search bench gives the window margin and the
   amplitude bench was dropped.

Kept code inside the hysteresis band
   The search bench's first reference expected the search to end at the lowest code kept. When
   that code settles between release and trip, the rejected code below has already taken the
   amplitude under release, so trip is low on the return and never asserts again, and tracking
   steps the code up once more (code 7 at 0.885 V became code 8 at tt). The logic was left as it
   is, because the code ends above the floor with trip asserted, and the reference and the
   datasheet now expect the extra step.

Wake rule at mismatch seeds
   The agree bench first took settle_ns with the wake row's rule (every output period within 10%
   of Tref/8 and duty within 45 to 55%), which one seed never met, because mismatch leaves the
   output periods unequal. At the seeds every rising edge must now recur one crystal period
   later within the same 10% of Tref/8 (2.26 and 2.21 ns at the two seeds of the sign-off
   run).

Phase noise estimate over its stretch limit (open)
   The noise bench estimates -116.0 dBc/Hz at 100 kHz at tt and -114.0 to -117.5 dBc/Hz over the
   corners against the stretch limit of -120. The limiters' first stages and comparators
   (-118.0 dBc/Hz at tt) and the filter's resistors at the taps (-120.6 dBc/Hz) set it, and the
   crystal is about 34 dB under the total. Both parts fall with larger taps, and taps at 60 mV
   would gain about 4.4 dB. The row gates nothing, and it stays open with tap_amplitude.

Sign-off run over its CPU budget
   With the search, agree, noise and flow benches added, the clean-clone run of ``.ci/run`` took
   216 to 223 CPU minutes against about 175. The clock benches (about 87 minutes with clock_high),
   the spur bench (52) and the search bench (29) take most of it. The detector ramp ran in both the
   detector and the search bench at every corner, so the detector bench now runs only at its
   crossing and the search bench gives detector_release. The settling runs of the clock and spur
   benches took a 300 ps step limit (above). On the build machine of later clean-clone runs, with
   the same figures, ``.ci/run`` took 19, 27, 29 and 32 minutes and 120, 166, 181 and 191 CPU
   minutes on 8 cores (clock bench 7 to 11 and up to 18.5 CPU minutes a corner, spur bench 50 to
   105 and up to 138 s a seed), and 70 minutes and 138 CPU minutes held to two cores by
   ``taskset -c 0,1`` on a fast run, which scales to about 100 minutes at the slowest run's speed
   (an estimate, not run). The CPU time follows the machine and varied by more than half between
   runs on the same one, so the aim is met only on a fast run. No specification row fails under it,
   so it is not on the pending list, and .ci/run prints the CPU time of every run.

