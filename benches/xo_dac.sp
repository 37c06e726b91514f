xo_dac: Gm DAC tail current per code against its end-point line
vdd vdd 0 {vdd}
xb vdd 0 nbias pbias bias
xdut xtal_p xtal_n gm3 gm2 gm1 gm0 nbias vdd 0 xo_core
cp xtal_p 0 8p
cn xtal_n 0 8p

* CODE PINS
* A swept code voltage sets the four pins, so one sweep holds all sixteen codes in one plot.
vcode code 0 0
bgm3 gm3_drive 0 v = {vdd} * floor(v(code) / 8 + 0.01)
bgm2 gm2_drive 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
bgm1 gm1_drive 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
bgm0 gm0_drive 0 v = {vdd} * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01))
rgm3 gm3_drive gm3 1k
rgm2 gm2_drive gm2 1k
rgm1 gm1_drive gm1 1k
rgm0 gm0_drive gm0 1k

.control
dc vcode 0 15 1
let supply = -i(vdd)

* The code-0 current holds the bias cell and the core's own biasing, so steps are differences.
let lsb = (supply[15] - supply[0]) / 15
let worst = 0
let index = 1
while index < 16
  let error = abs((supply[index] - supply[index - 1]) / lsb - 1)
  if error > worst
    let worst = error
  end
  let index = index + 1
end
let lsb_ua = 1e6 * lsb
echo "lsb_ua = $&lsb_ua"
echo "dnl_lsb = $&worst"
.endc
.end
