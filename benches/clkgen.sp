* Clock generator phases and non-overlap

vdd vdd 0 {vdd}
vss vss 0 0

* 10 MHz clock through a 100 ohm source
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clksrc clk 100

xclk clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clkgen

* Switch gates driven in the modulator, estimated from the switch sizes
* p1: top-plate NMOS of four integrators, two comparator strobes, CMFB switches
cp1 p1 0 150f
* p1b: CMFB switches
cp1b p1b 0 60f
* p1d: NMOS halves of the sampling and DAC-reset tgates
cp1d p1d 0 80f
* p1db: PMOS halves of the same tgates
cp1db p1db 0 250f
* p2: top-plate NMOS of four integrators and CMFB switches
cp2 p2 0 110f
cp2b p2b 0 60f
* p2d: DAC steering gates
cp2d p2d 0 60f
cp2db p2db 0 30f

.control
save v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(vdd) i(vdd)
tran 0.01n 400n
let half = v(vdd)[0]/2

* Measure the third cycle, clk rising at 200 ns
meas tran t_p1_fall when v(p1)=$&half fall=1 from=200n
meas tran t_p1d_fall when v(p1d)=$&half fall=1 from=200n
meas tran t_p2_rise when v(p2)=$&half rise=1 from=200n
meas tran t_p2d_rise when v(p2d)=$&half rise=1 from=200n
meas tran t_p2_fall when v(p2)=$&half fall=1 from=250n
meas tran t_p2d_fall when v(p2d)=$&half fall=1 from=250n
meas tran t_p1_rise when v(p1)=$&half rise=1 from=250n
meas tran t_p1d_rise when v(p1d)=$&half rise=1 from=250n
meas tran i_supply avg i(vdd) from=200n to=400n

let gap12 = (t_p2_rise - t_p1_fall)*1e9
let gap21 = (t_p1_rise - t_p2_fall)*1e9
let delay1 = (t_p1d_fall - t_p1_fall)*1e9
let delay2 = (t_p2d_fall - t_p2_fall)*1e9
let nonoverlap = min(gap12, gap21)
let window = (t_p2_fall - t_p2d_rise)*1e9
let budget = max(gap12 + 2*delay1, gap21 + 2*delay2)
let bottom_gap = min(t_p2d_rise - t_p1d_fall, t_p1d_rise - t_p2d_fall)*1e9
let rise_skew = max(abs(t_p2d_rise - t_p2_rise), abs(t_p1d_rise - t_p1_rise))*1e9
let power = -i_supply*v(vdd)[0]*1e3
echo "nonoverlap_ns = $&nonoverlap"
echo "window_ns = $&window"
echo "nonoverlap_plus_delay_ns = $&budget"
echo "delay1_ns = $&delay1"
echo "delay2_ns = $&delay2"
echo "bottom_gap_ns = $&bottom_gap"
echo "rise_skew_ns = $&rise_skew"
echo "clock_power_mw = $&power"
.endc
.end
