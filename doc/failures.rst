Design failures
===============

Each entry is a fault that a simulation showed while the first cut was built, with its cause and
the fix that went into the circuit or bench.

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

Benches
-------

Sine sources starting at t=0
   In the limcomb bench, sines that start at t=0 with their own phase stepped the coupling
   capacitors by up to 60 mV, and the bias took about 100 ns to recover. With en at 40 ns, wake read
   53 ns. Each source now starts at its own zero crossing and the limiters run 400 ns before en.

Degree units in ngspice control scripts
   With set units=degrees, ngspice's cos and sin take degrees, and a rotation written in radians
   gave 172 degrees of phase error in the polyphase bench. The bench rotates by k times 22.5.
