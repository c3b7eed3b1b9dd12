* Clock generator dead time

* Hold the truncation error tight, or the clock generator's chopper divider can toggle twice in a
* cycle at a 1 ns step (ff, 1.98 V, -40 C)
.options trtol=1

.param vdd=1.8
.param period=195.3125n
vdd vdd 0 {vdd}
vss vss 0 0

* Clock through 1 kOhm with 0.5 ns edges
vclk clks 0 pulse(0 {vdd} 2n 0.5n 0.5n {period/2-0.5n} {period})
rclk clks clk 1k

xclk clk p1 p1b p1d p1db p2 p2b p2d p2db ch chb vdd vss clkgen

* Switch gate loads of the channel on each phase
cp1 p1 0 150f
cp1b p1b 0 30f
cp1d p1d 0 150f
cp1db p1db 0 200f
cp2 p2 0 150f
cp2b p2b 0 20f
cp2d p2d 0 150f
cp2db p2db 0 200f
* Chopper gates of OTA1 and OTA2
cch ch 0 100f
cchb chb 0 100f

.control
tran 20p 1.2u
* Dead time from each delayed phase falling to the other phase rising
meas tran fall1 when v(p1d)={vdd/2} fall=3
meas tran rise2 when v(p2)={vdd/2} rise=3
meas tran fall2 when v(p2d)={vdd/2} fall=3
meas tran rise1 when v(p1)={vdd/2} rise=3
meas tran p1fall when v(p1)={vdd/2} fall=3
meas tran p2fall when v(p2)={vdd/2} fall=3
let dead12 = (rise2 - fall1) * 1e9
let dead21 = (rise1 - fall2) * 1e9
let lag1 = (fall1 - p1fall) * 1e9
let lag2 = (fall2 - p2fall) * 1e9
let deadtime = min(dead12, dead21)
let lag = min(lag1, lag2)
echo "deadtime_ns = $&deadtime"
echo "dead12_ns = $&dead12"
echo "dead21_ns = $&dead21"
echo "bottom_lag_ns = $&lag"

* Chopper flips once a period, inside the dead time from p2d falling to p1 rising
meas tran p2dfall when v(p2d)={vdd/2} fall=3
meas tran chcross when v(ch)={vdd/2} cross=1 td=$&p2dfall
meas tran chbcross when v(chb)={vdd/2} cross=1 td=$&p2dfall
meas tran p1next when v(p1)={vdd/2} rise=1 td=$&p2dfall
let chop_after = (min(chcross, chbcross) - p2dfall) * 1e9
let chop_before = (p1next - max(chcross, chbcross)) * 1e9
let chop_margin = min(chop_after, chop_before)
echo "chop_after_ns = $&chop_after"
echo "chop_before_ns = $&chop_before"
echo "chop_margin_ns = $&chop_margin"
.endc
.end
