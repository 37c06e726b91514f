Design failures
===============

Each entry is a fault that a simulation showed while the first cut was built, with its cause and
the fix that went into the circuit or bench. Every figure here is from the schematic netlists,
run with ``signoff sim signoff/eurythm.toml BENCH --corner CORNER`` on the bench that the entry
names (clock, xo, detector, polyphase or limcomb), at tt unless a corner is given. The limiter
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

Limiter random edge error (open)
   The lower first-stage gain divides the second stage's trip offset by only about 8. Ten
   mismatch seeds of a scratch testbench at tt gave 110 ps sigma of limiter delay at 60 mV (34 ps
   at 250 mV), against a budget of 22 ps. The earlier cell gave 60 ps on eight seeds and missed
   too. A second ac-coupled, self-biased gain stage ahead of the gated stage is the likely fix.
   The spur bench that will judge it is not built yet.

Benches
-------

Sine sources starting at t=0
   In the limcomb bench, sines that start at t=0 with their own phase stepped the coupling
   capacitors by up to 60 mV, and the bias took about 100 ns to recover. With en at 40 ns, wake read
   53 ns. Each source now starts at its own zero crossing and the limiters run 400 ns before en.

Degree units in ngspice control scripts
   With set units=degrees, ngspice's cos and sin take degrees, and a rotation written in radians
   gave 172 degrees of phase error in the polyphase bench. The bench rotates by k times 22.5.

Limiter gate drift that read zero
   The clock bench kept the last 2.2 crystal periods of the settling run, which held only two
   reference crossings. The gate drift loop needs three, so it never ran and the figure printed
   0. The bench now keeps 3.5 periods and stops with an error when fewer than three crossings or
   any limiter gate is missing.

Clock bench over its CPU budget
   The clock bench takes 10 to 14 CPU minutes a corner against a budget of 8. Each Newton iteration
   of the whole circuit costs about 6 ms, mostly device evaluation, and after enable every 400 MHz
   edge needs small steps. A larger step limit and another integration method did not help, and
   KLU saved about 14%. The settling run (1 us, about 3 minutes) cannot be shortened because the
   pin common mode at ss_cold still moves 0.84 mV over the clock run. The miss is on the pending
   list.
