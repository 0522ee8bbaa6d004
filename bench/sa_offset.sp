sense amplifier offset by bisection and resolve time

* The bitlines sit 60 mV below VDD with the split dv shared evenly between them, so
* dv = 120 mV is exactly the read of a weak cell with BL at VDD.
* SUPPLIES
vdd vdd 0 {vdd}
vddp_source vddp_in 0 {vdd}
rvddp vddp_in vddp 10

* BITLINES
* The split sources are set by alter, which keeps the parsed circuit and its mismatch draws
* where alterparam and reset would parse the whole deck again for every step.
vbl_source bl_mid 0 {vdd-0.06}
vbl_split bl_in bl_mid 0
rbl bl_in bl 100k
cbl bl 0 25f
vblb_source blb_mid 0 {vdd-0.06}
vblb_split blb_in blb_mid 0
rblb blb_in blb 100k
cblb blb 0 25f

* CONTROLS
vsae_source sae_in 0 pwl(0 0 0.2n 0 0.35n {vdd})
rsae sae_in sae 500
viso_source iso_in 0 0
riso iso_in iso 1k

* DEVICE UNDER TEST
xsa bl blb sae iso q vddp 0 sense_amp
cq q 0 20f
xload q_load q vdd 0 sg13g2_inv_1
* Every node starts from its level at the idle point, typed out by scripts/make_nodesets.py from
* a run at tt, so the operating point of each run converges without gmin stepping; without
* them about half of the mismatch draws went through it.
.include sa_offset.nodeset

.control
save v(sae) v(vddp) v(xsa.sn) v(xsa.snb)

* BISECTION
* Eleven halvings of the 100 mV bracket leave 0.05 mV. An offset beyond 50 mV ends at the edge
* of the bracket, where the regeneration check below finds no change of sign and fails. The
* decision is read from the sense nodes 1.7 ns after SAE, long enough to leave metastability
* even at the last step. A 10 ps step gives the same trip point as 2 ps, and a 20 ps step
* moves it by up to 0.2 mV.
set low = -0.05
set high = 0.05
repeat 11
  let middle = ($low + $high)/2
  let side = middle/2
  alter vbl_split dc = $&side
  alter vblb_split dc = -$&side
  tran 10p 2n
  let last = length(v(xsa.sn)) - 1
  let decision = v(xsa.sn)[last] - v(xsa.snb)[last]
  if decision > 0
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  destroy all
end
let offset = 1000*($low + $high)/2
echo "offset_mv = $&offset"

* REGENERATION ON BOTH SIDES OF THE TRIP POINT
* A latch that never regenerates still gives a sign at the read time. So 2 mV either side of
* the offset must leave the sense nodes at least half the supply apart and with opposite
* signs. A sample that fails prints a gap of 0.
let trip = ($low + $high)/2
let side = (trip + 0.002)/2
alter vbl_split dc = $&side
alter vblb_split dc = -$&side
tran 10p 2n
let last = length(v(xsa.sn)) - 1
let gap_above = v(xsa.sn)[last] - v(xsa.snb)[last]
let supply = v(vddp)[last]
set gap_high = "$&gap_above"
set level = "$&supply"
destroy all
let trip = ($low + $high)/2
let side = (trip - 0.002)/2
alter vbl_split dc = $&side
alter vblb_split dc = -$&side
tran 10p 2n
let last = length(v(xsa.sn)) - 1
let gap_below = v(xsa.sn)[last] - v(xsa.snb)[last]
let smaller = $gap_high
let smaller = (smaller lt -gap_below)*smaller + (smaller ge -gap_below)*(-gap_below)
let apart_pct = 100*smaller/$level
let apart_pct = apart_pct*(apart_pct gt 0)
echo "apart_pct = $&apart_pct"
destroy all

* RESOLVE TIME AT THE DESIGN SPLIT
alter vbl_split dc = 0.06
alter vblb_split dc = -0.06
tran 10p 2n
let half = v(xsa.sn)[0]/2
meas tran sae_rise when v(sae)=$&half rise=1 > /dev/null
meas tran latch_fall when v(xsa.snb)=$&half fall=1 > /dev/null
let resolve = (latch_fall - sae_rise)*1e9
echo "resolve_ns = $&resolve"
.endc

.end
