Read SNM of the bitcell from the rotated butterfly

* SUPPLY AND READ ACCESS
vdda vdda 0 {vdd}
vwl wl_drive 0 {vdd}
rwl wl_drive wl 100
vbl bl_drive 0 {vdd}
rbl bl_drive bl 100
vblb blb_drive 0 {vdd}
rblb blb_drive blb 100

* ROTATED FIXTURE
* The loop is cut between the two halves. Each input is held at its own output
* plus or minus sqrt(2)*u, so sweeping u traces both VTCs in axes turned
* 45 degrees (Digital Integrated Circuits, Lecture 6: SRAM, sections
* "Simulating SNM" and "Final SNM Calculation").
vu u 0 0
eright q_right qb_right u 0 {sqrt(2)}
xright q_right qb_right blb wl vdda 0 bitcell_half
eleft qb_left q_left u 0 {-sqrt(2)}
xleft qb_left q_left bl wl vdda 0 bitcell_half

.save v(u) v(qb_right) v(q_left)
.dc vu {-vdd/sqrt(2)} {vdd/sqrt(2)} 1m

.control
run
let v1 = v(u) + sqrt(2)*v(qb_right)
let v2 = -v(u) + sqrt(2)*v(q_left)
set wr_singlescale
set wr_vecnames
wrdata butterfly.txt v1 v2
.endc
.end
