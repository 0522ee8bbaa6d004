Write margin of the bitcell, BL swept down against a stored 1
.include ../netlist/bitcell.spice

* SUPPLY AND WRITE ACCESS
vdda vdda 0 {vdd}
vwl wl_drive 0 {vdd}
rwl wl_drive wl 100
vbl bl_drive 0 {vdd}
rbl bl_drive bl 100
vblb blb_drive 0 {vdd}
rblb blb_drive blb 100

* CELL STORING 1 ON THE BL SIDE
xcell bl blb wl vdda 0 bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.save v(bl) v(xcell.q) v(xcell.qb)
.dc vbl {vdd} 0 -1m

* The margin is the highest BL that still flips the cell, the alternative
* definition in Digital Integrated Circuits, Lecture 6: SRAM, section
* "Alternative Write SNM Definition".
.control
run
meas dc bl_flip_v find v(bl) when v(xcell.q)=v(xcell.qb)
let margin_mv = 1000*bl_flip_v
echo "margin_mv = $&margin_mv"
.endc
.end
