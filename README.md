# Eurythm

Eurythm is an 8x clock multiplier IP for SKY130. It turns a 50 MHz crystal into a 400 MHz clock
without a PLL and without trim, for an always-on management link that must have its clock back
within 100 ns of enable. The crystal oscillator runs continuously. A source-follower driver feeds a
four-stage RC polyphase filter, whose quadrature outputs a resistive ladder splits into sixteen
phases 22.5 degrees apart. Sixteen ac-coupled, self-biased limiters square the phases, and a
transmission-gate XOR tree folds their edges into 400 MHz. Phase accuracy rests on the matching of
resistors and capacitors, so nothing is tuned.

```
 xtal_p ─┬─ xo_core ──┬─► driver ─► polyphase ──p0..p15──► 16 x limiter ──l0..l15──► combiner ─► clk_out
 xtal_n ─┘  gm[3:0]   │             (4-stage RC                (en gates the            (en)       400 MHz, 50 fF
                      │              + 7:5:5:7 ladder)          second stage)
                      ├─► detector ─► trip, over
                      └─► limiter 17 ─► ref_clk
            bias ─► xo_core, detector, driver
```

Every block is a hand-written SPICE subcircuit in `cells/`, built from the PDK's devices
(sky130_fd_pr MOS, res_high_po, cap_mim_m3_1 and the vertical PNP). The top cell is
`cells/eurythm.spice`.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| xtal_p, xtal_n | analog | crystal pins |
| gm3..gm0 | input | oscillator Gm code |
| en | input | 1 runs the limiters' second stages and the combiner |
| trip | output | crystal amplitude above the detector threshold (asserts at 0.85 V, releases at 0.80 V peak differential) |
| over | output | crystal amplitude above the upper level (about 1.5 V peak differential) |
| ref_clk | output | 50 MHz clock for the Gm search logic |
| clk_out | output | 400 MHz into 50 fF, low while en is low |

## Results

All figures below come from `signoff run signoff/eurythm.toml` on the schematic netlists (no
layout is drawn yet), at the four locked corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high
R and C), ss_hot (1.62 V, 105 C, high R and C) and ff_cold (1.98 V, -40 C, low R and C). The
benches are named in brackets. The crystal starts at the detector's release level (0.80 V peak
differential) with the lowest Gm code that sustains it, except in clock_high, which starts at the
upper detector level (1.5 V) with code 15.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| Rising edges per crystal period (clock) | exactly 8 | 8 | 8 | 8 | 8 | met |
| Duty of every output period, % (clock) | 45 to 55 | 50.6 to 51.8 | 51.4 to 53.7 | 51.5 to 53.1 | 50.2 to 50.6 | met |
| Correct output after enable, ns (clock) | 100 at most | 3.3 | 5.1 | 5.3 | 1.5 | met |
| Supply current enabled, mA (clock) | 2 at most | 1.16 | | | | met |
| Negative resistance at code 15, ohm (xo) | 42 at least | 127 | 116 | 92 | 176 | met |
| Kick residual at code 15, % (xo_kick) | 10 at most | 0.014 | 0.007 | 0.49 | 0.00001 | met |
| Edges before enable (clock) | 0 | 0 | 0 | 0 | 0 | met |
| Pin common-mode drift, mV (clock) | 1 at most | 0.10 | 0.85 | 0.18 | 0.08 | met |
| Crystal amplitude drift, % (clock) | 1 at most | 0.05 | 0.04 | 0.03 | 0.03 | met |
| Limiter gate drift per crystal period, mV (clock) | 0.025 at most | 0.0002 | 0.0009 | 0.0004 | 0.0003 | met |
| Smallest limiter input, mV (clock) | 60 at least | 64.3 | 65.8 | 65.5 | 63.1 | met |
| Rising edges per period at 1.5 V (clock_high) | exactly 8 | 8 | 8 | 8 | 8 | met |
| Duty at 1.5 V, % (clock_high) | 45 to 55 | 45.9 to 57.6 | 46.1 to 78.3 | 49.4 to 86.7 | 48.4 to 50.9 | missed |
| Detector release, V peak differential (detector) | 0.80 at least | 0.859 | 0.806 | 0.865 | 0.851 | met |
| Image rejection, dB (polyphase) | 52 at least | 74.7 | 66.1 | 64.7 | 66.0 | met |
| Worst phase error at the limiter gates, degrees (polyphase) | 0.27 at most | 0.44 | 0.38 | 0.43 | 0.42 | missed |

The spur, model agreement, search, reset and flow rows have no bench yet, and the edges row is not
yet run with the filter extracted. `signoff/pending` lists each of these and every missed row
with its cause. The detector's trip level reads 0.917 to 0.966 V and its upper level 1.46 to
1.54 V on the same bench. The clock bench takes 10 to 14 CPU minutes a corner when eight runs share the machine (its log
prints the time), against a budget of 8.

## Use

```
make sim     # the whole-circuit clock bench at tt, with its figures
make test    # unit tests of the measurement code, then signoff run on every configuration in signoff/
```

`make test` is what CI runs (`.ci/run`, which also installs the Python packages and prints the
pending list and its own run time).

## Tools

The project needs ngspice, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and
`signoff`, the sign-off command installed on the build machine. `signoff run` judges every row of
`signoff/eurythm.toml`, which includes the locked limits in `signoff/eurythm.limits.toml`. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list `signoff/pending`, which names each row that is missed or not built
yet, with its reason.
