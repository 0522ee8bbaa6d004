sequencer transient on sg13g2 cells

* SUPPLY
vsupply vdd_seq 0 {vdd}

* STIMULUS
* Every input comes through 1 kohm with 100 ps edges. sleep_req and rst_n
* move 1 ns after a clock edge, as from a register on the same clock.
vclk clk_source 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 34.95n 0 35.05n {vdd} 624.95n {vdd} 625.05n 0 654.95n 0 655.05n {vdd})
rrst rst_source rst_n 1k
vreq req_source 0 pwl(0 0 150.95n 0 151.05n {vdd} 270.95n {vdd} 271.05n 0
+ 350.95n 0 351.05n {vdd} 370.95n {vdd} 371.05n 0
+ 430.95n 0 431.05n {vdd} 470.95n {vdd} 471.05n 0
+ 530.95n 0 531.05n {vdd} 630.95n {vdd} 631.05n 0)
rreq req_source sleep_req 1k

* SEQUENCER
xseq clk rst_n sleep_req sleep iso ready vdd_seq 0 buka_sequencer

* LOADS
* One inv_4 input and 10 fF of wire on each output, about 20 fF in all.
xload_sleep sleep_load sleep vdd_seq 0 sg13g2_inv_4
xload_iso iso_load iso vdd_seq 0 sg13g2_inv_4
xload_ready ready_load ready vdd_seq 0 sg13g2_inv_4
cwire_sleep sleep 0 10f
cwire_iso iso 0 10f
cwire_ready ready 0 10f

* TIME STEP
* The step is set by the truncation error at a tight trtol, with up to 1 ns between edges.
* Against a 20 ps step the delays agree within 5 ps, where a fixed 200 ps step at the default
* trtol left them 25 to 50 ps late, at two thirds of the CPU time.
.options trtol=1

.control
save v(clk) v(rst_n) v(sleep_req) v(sleep) v(iso) v(ready) v(vdd_seq)
tran 1n 750n 0 1n

* DELAYS
meas tran supply_v avg v(vdd_seq) from=1n to=9n
let half = supply_v / 2
meas tran ready_fall_s trig v(clk) val=$&half rise=9 targ v(ready) val=$&half fall=1
meas tran iso_rise_s trig v(clk) val=$&half rise=10 targ v(iso) val=$&half rise=1
meas tran sleep_rise_s trig v(clk) val=$&half rise=11 targ v(sleep) val=$&half rise=1
meas tran sleep_fall_s trig v(clk) val=$&half rise=15 targ v(sleep) val=$&half fall=1
meas tran iso_fall_s trig v(clk) val=$&half rise=17 targ v(iso) val=$&half fall=2
meas tran ready_rise_s trig v(clk) val=$&half rise=17 targ v(ready) val=$&half rise=2
meas tran release_ready_s trig v(sleep_req) val=$&half fall=1 targ v(ready) val=$&half rise=2
meas tran cancel_1_ready_s trig v(clk) val=$&half rise=20 targ v(ready) val=$&half rise=3
meas tran cancel_2_iso_s trig v(clk) val=$&half rise=25 targ v(iso) val=$&half fall=3
meas tran cancel_2_ready_s trig v(clk) val=$&half rise=25 targ v(ready) val=$&half rise=4
meas tran reset_sleep_s trig v(rst_n) val=$&half fall=1 targ v(sleep) val=$&half fall=2
meas tran reset_ready_s trig v(rst_n) val=$&half rise=2 targ v(ready) val=$&half rise=5

let scale = 1e9
let ready_fall_ns = ready_fall_s * scale
let iso_rise_ns = iso_rise_s * scale
let sleep_rise_ns = sleep_rise_s * scale
let sleep_fall_ns = sleep_fall_s * scale
let iso_fall_ns = iso_fall_s * scale
let ready_rise_ns = ready_rise_s * scale
let release_ready_ns = release_ready_s * scale
let cancel_1_ready_ns = cancel_1_ready_s * scale
let cancel_2_iso_ns = cancel_2_iso_s * scale
let cancel_2_ready_ns = cancel_2_ready_s * scale
let reset_sleep_ns = reset_sleep_s * scale
let reset_ready_ns = reset_ready_s * scale
echo "clk_to_ready_fall_ns = $&ready_fall_ns"
echo "clk_to_iso_rise_ns = $&iso_rise_ns"
echo "clk_to_sleep_rise_ns = $&sleep_rise_ns"
echo "clk_to_sleep_fall_ns = $&sleep_fall_ns"
echo "clk_to_iso_fall_ns = $&iso_fall_ns"
echo "clk_to_ready_rise_ns = $&ready_rise_ns"
echo "release_to_ready_ns = $&release_ready_ns"
echo "cancel_e1_clk_to_ready_ns = $&cancel_1_ready_ns"
echo "cancel_e2_clk_to_iso_fall_ns = $&cancel_2_iso_ns"
echo "cancel_e2_clk_to_ready_ns = $&cancel_2_ready_ns"
echo "reset_to_sleep_fall_ns = $&reset_sleep_ns"
echo "reset_release_to_ready_ns = $&reset_ready_ns"

* SEQUENCE
* Levels 2 ns before every edge from the second to the 38th, as the RTL
* gives them for this stimulus in Icarus. linearize starts a new plot, so
* the threshold is carried over in a variable.
set threshold = $&half
linearize v(sleep) v(iso) v(ready)
compose sleep_expected values 0 0 0 0 0 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0
compose iso_expected values 1 1 1 1 1 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0 0 0 1 0 0 0 0 1 1 1 1 1 1 1 1 0
compose ready_expected values 0 0 0 0 0 1 1 1 0 0 0 0 0 0 0 0 1 1 0 1 1 1 0 0 1 1 1 0 0 0 0 0 0 0 0 0 1
let errors = 0
let k = 0
while k < 37
  let index = 28 + 20 * k
  let errors = errors + ((v(sleep)[index] gt $threshold) ne sleep_expected[k])
  let errors = errors + ((v(iso)[index] gt $threshold) ne iso_expected[k])
  let errors = errors + ((v(ready)[index] gt $threshold) ne ready_expected[k])
  let k = k + 1
end
echo "sequence_errors = $&errors"
.endc
.end
