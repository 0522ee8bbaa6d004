sense amplifier reads, write disturbance, isolation and sleep

* SUPPLIES
* VDDP is switched off between 56 and 66 ns and back on between 80 and 90 ns with ISO high.
vdd vdd 0 {vdd}
vddp_source vddp_in 0 pwl(0 {vdd} 56n {vdd} 66n 0 80n 0 90n {vdd})
rvddp vddp_in vddp 10

* BITLINES
* The weak side of each read falls by 120 mV through 10 kohm into 25 fF, and the 43 ns pulse
* on BL is a write with SAE low. Both bitlines follow VDDP through sleep.
vbl_source bl_in 0 pwl(0 {vdd} 15n {vdd} 15.5n {vdd-0.12} 27.5n {vdd-0.12} 28n {vdd}
+ 43n {vdd} 43.2n 0 48n 0 48.2n {vdd} 56n {vdd} 66n 0 80n 0 90n {vdd})
rbl bl_in bl 10k
cbl bl 0 25f
vblb_source blb_in 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd-0.12} 13.5n {vdd-0.12} 14n {vdd}
+ 29n {vdd} 29.5n {vdd-0.12} 41.5n {vdd-0.12} 42n {vdd} 56n {vdd} 66n 0 80n 0 90n {vdd})
rblb blb_in blb 10k
cblb blb 0 25f

* CONTROLS
vsae_source sae_in 0 pwl(0 0 3n 0 3.15n {vdd} 13n {vdd} 13.15n 0 17n 0 17.15n {vdd} 27n {vdd} 27.15n 0
+ 31n 0 31.15n {vdd} 41n {vdd} 41.15n 0)
rsae sae_in sae 500
viso_source iso_in 0 pwl(0 0 52n 0 52.2n {vdd} 100n {vdd} 100.2n 0)
riso iso_in iso 1k

* DEVICE UNDER TEST
xsa bl blb sae iso q vddp 0 sense_amp
cq q 0 20f
xload q_load q vdd 0 sg13g2_inv_1
.nodeset v(xsa.hold)=0 v(xsa.hold_b)={vdd}

.control
option method=gear reltol=1e-4
save v(sae) v(q) v(vddp) v(xsa.sn) v(xsa.snb) v(xsa.set) v(xsa.reset)
tran 5p 110n
let half = v(vddp)[0]/2

* READ OF EACH POLARITY
meas tran sae_one when v(sae)=$&half rise=1 > /dev/null
meas tran latch_one when v(xsa.snb)=$&half fall=1 > /dev/null
meas tran q_one when v(q)=$&half rise=1 > /dev/null
meas tran sae_zero when v(sae)=$&half rise=2 > /dev/null
meas tran latch_zero when v(xsa.sn)=$&half fall=1 td=16n > /dev/null
meas tran q_zero when v(q)=$&half fall=1 td=16n > /dev/null
let resolve_one = (latch_one - sae_one)*1e9
let resolve_zero = (latch_zero - sae_zero)*1e9
let latch_to_q_one = (q_one - latch_one)*1e9
let latch_to_q_zero = (q_zero - latch_zero)*1e9
echo "resolve_one_ns = $&resolve_one"
echo "resolve_zero_ns = $&resolve_zero"
echo "latch_to_q_one_ns = $&latch_to_q_one"
echo "latch_to_q_zero_ns = $&latch_to_q_zero"

* WINNING SIDE
* The winning sense node dips with the common mode before the pull-ups catch it, and its
* inverter must stay near 0 V or both sides of the output latch fire.
meas tran winner_low_one min v(xsa.sn) from=3n to=5n > /dev/null
meas tran winner_low_zero min v(xsa.snb) from=17n to=19n > /dev/null
meas tran glitch_one max v(xsa.reset) from=3n to=5n > /dev/null
meas tran glitch_zero max v(xsa.set) from=17n to=19n > /dev/null
echo "winner_low_one_v = $&winner_low_one"
echo "winner_low_zero_v = $&winner_low_zero"
echo "glitch_one_v = $&glitch_one"
echo "glitch_zero_v = $&glitch_zero"

* LEVELS OF Q
meas tran q_read_one find v(q) at=14n > /dev/null
meas tran q_read_zero find v(q) at=29n > /dev/null
meas tran q_before_write find v(q) at=42.9n > /dev/null
meas tran q_after_write min v(q) from=43n to=52n > /dev/null
meas tran q_isolated max v(q) from=54n to=56n > /dev/null
meas tran q_sleep max v(q) from=56n to=100n > /dev/null
meas tran q_wake max v(q) from=101n to=110n > /dev/null
echo "q_read_one_v = $&q_read_one"
echo "q_read_zero_v = $&q_read_zero"
echo "q_before_write_v = $&q_before_write"
echo "q_write_low_v = $&q_after_write"
echo "q_isolated_high_v = $&q_isolated"
echo "q_sleep_high_v = $&q_sleep"
echo "q_wake_high_v = $&q_wake"

.endc

.end
