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

RESULTS_TABLE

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
