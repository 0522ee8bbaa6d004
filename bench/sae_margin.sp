sense-enable margin and the split of one read column at the tail's turn-on

.include ../netlist/bitcell.spice
.include ../netlist/column.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddp_source vddp_in 0 {vdd}
rvddp vddp_in vddp 10
vdda_source vdda_in 0 {vdd}
rvdda vdda_in vdda 10
viso iso_src 0 0
riso iso_src iso_ao 1k
ciso iso_ao 0 100f

* HOST
* One read of word 0 on the edge at 0.3 ns. The other inputs sit still from the start.
vclk clk_src 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 9.9n 20n)
rclk clk_src clk 1k
cclk clk 0 10f
vce ce_src 0 {vdd}
rce ce_src ce 1k
cce ce 0 10f
vwe we_src 0 0
rwe we_src we 1k
cwe we 0 10f
va a_src 0 0
ra0 a_src a0 1k
ca0 a0 0 10f
ra1 a_src a1 1k
ca1 a1 0 10f
ra2 a_src a2 1k
ca2 a2 0 10f
ra3 a_src a3 1k
ca3 a3 0 10f
vd d_src 0 0
rd d_src d 1k
cd d 0 40f

* CONTROL AND DECODER
xcontrol clk ce we a0 a1 a2 a3 d d d d d d d d d d d d d d d d iso_ao ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 pre_n wlen wen sae vddp 0 control
xdecoder ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 wlen iso_ao wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 vddp 0 row_decoder

* READ COLUMN
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen sae iso_ao dq0 q
+ vddp vdda 0 column
cq q 0 20f
xq_load q_load q vdd 0 sg13g2_inv_1

* OTHER 15 COLUMNS
* Each has its own precharge, sense amplifier and word-0 cell, so PRE_N, SAE and WL0 see all 16.
* They share one bitline pair that carries 15 bitlines of wire, and their cells all hold the same
* value, so the pair moves as one column would. Their write drivers are left out because WEN and
* the data stay still in a read, which moves neither figure by more than 0.2 mV or 0.1 ps.
xpre1 bl_other blb_other pre_n vddp precharge
xpre2 bl_other blb_other pre_n vddp precharge
xpre3 bl_other blb_other pre_n vddp precharge
xpre4 bl_other blb_other pre_n vddp precharge
xpre5 bl_other blb_other pre_n vddp precharge
xpre6 bl_other blb_other pre_n vddp precharge
xpre7 bl_other blb_other pre_n vddp precharge
xpre8 bl_other blb_other pre_n vddp precharge
xpre9 bl_other blb_other pre_n vddp precharge
xpre10 bl_other blb_other pre_n vddp precharge
xpre11 bl_other blb_other pre_n vddp precharge
xpre12 bl_other blb_other pre_n vddp precharge
xpre13 bl_other blb_other pre_n vddp precharge
xpre14 bl_other blb_other pre_n vddp precharge
xpre15 bl_other blb_other pre_n vddp precharge
xsense1 bl_other blb_other sae iso_ao q1 vddp 0 sense_amp
xsense2 bl_other blb_other sae iso_ao q2 vddp 0 sense_amp
xsense3 bl_other blb_other sae iso_ao q3 vddp 0 sense_amp
xsense4 bl_other blb_other sae iso_ao q4 vddp 0 sense_amp
xsense5 bl_other blb_other sae iso_ao q5 vddp 0 sense_amp
xsense6 bl_other blb_other sae iso_ao q6 vddp 0 sense_amp
xsense7 bl_other blb_other sae iso_ao q7 vddp 0 sense_amp
xsense8 bl_other blb_other sae iso_ao q8 vddp 0 sense_amp
xsense9 bl_other blb_other sae iso_ao q9 vddp 0 sense_amp
xsense10 bl_other blb_other sae iso_ao q10 vddp 0 sense_amp
xsense11 bl_other blb_other sae iso_ao q11 vddp 0 sense_amp
xsense12 bl_other blb_other sae iso_ao q12 vddp 0 sense_amp
xsense13 bl_other blb_other sae iso_ao q13 vddp 0 sense_amp
xsense14 bl_other blb_other sae iso_ao q14 vddp 0 sense_amp
xsense15 bl_other blb_other sae iso_ao q15 vddp 0 sense_amp
xcell1 bl_other blb_other wl0 vdda 0 bitcell
xcell2 bl_other blb_other wl0 vdda 0 bitcell
xcell3 bl_other blb_other wl0 vdda 0 bitcell
xcell4 bl_other blb_other wl0 vdda 0 bitcell
xcell5 bl_other blb_other wl0 vdda 0 bitcell
xcell6 bl_other blb_other wl0 vdda 0 bitcell
xcell7 bl_other blb_other wl0 vdda 0 bitcell
xcell8 bl_other blb_other wl0 vdda 0 bitcell
xcell9 bl_other blb_other wl0 vdda 0 bitcell
xcell10 bl_other blb_other wl0 vdda 0 bitcell
xcell11 bl_other blb_other wl0 vdda 0 bitcell
xcell12 bl_other blb_other wl0 vdda 0 bitcell
xcell13 bl_other blb_other wl0 vdda 0 bitcell
xcell14 bl_other blb_other wl0 vdda 0 bitcell
xcell15 bl_other blb_other wl0 vdda 0 bitcell
cq_other q1 0 300f

* WIRING OF THE OTHER 15 COLUMNS
* The read column is the extracted one and carries its own wiring. The other 15 columns hang on
* one shared pair with 15 times the wiring of one extracted column: bitline 12.3 fF, word line
* 0.57 fF, PRE_N 0.93 fF, WEN 1.22 fF and SAE 2.73 fF.
cbl_other bl_other 0 185f
cblb_other blb_other 0 185f
cwl0 wl0 0 8.6f
cwl1 wl1 0 8.6f
cwl2 wl2 0 8.6f
cwl3 wl3 0 8.6f
cwl4 wl4 0 8.6f
cwl5 wl5 0 8.6f
cwl6 wl6 0 8.6f
cwl7 wl7 0 8.6f
cwl8 wl8 0 8.6f
cwl9 wl9 0 8.6f
cwl10 wl10 0 8.6f
cwl11 wl11 0 8.6f
cwl12 wl12 0 8.6f
cwl13 wl13 0 8.6f
cwl14 wl14 0 8.6f
cwl15 wl15 0 8.6f
cpre pre_n 0 14f
cwen wen 0 18.3f
csae sae 0 41f

* STORED DATA
* Word 0 holds 0, so BL falls. The other words of the read column hold 1 and leak into BLB,
* against the split.
.ic v(xcol.xcell0_q)=0 v(xcell1.q)=0 v(xcell2.q)=0 v(xcell3.q)=0 v(xcell4.q)=0 v(xcell5.q)=0
+ v(xcell6.q)=0 v(xcell7.q)=0 v(xcell8.q)=0 v(xcell9.q)=0 v(xcell10.q)=0 v(xcell11.q)=0
+ v(xcell12.q)=0 v(xcell13.q)=0 v(xcell14.q)=0 v(xcell15.q)=0
.ic v(xcol.xcell1_qb)=0 v(xcol.xcell2_qb)=0 v(xcol.xcell3_qb)=0 v(xcol.xcell4_qb)=0
+ v(xcol.xcell5_qb)=0 v(xcol.xcell6_qb)=0 v(xcol.xcell7_qb)=0 v(xcol.xcell8_qb)=0
+ v(xcol.xcell9_qb)=0 v(xcol.xcell10_qb)=0 v(xcol.xcell11_qb)=0 v(xcol.xcell12_qb)=0
+ v(xcol.xcell13_qb)=0 v(xcol.xcell14_qb)=0 v(xcol.xcell15_qb)=0

* REGISTERS BEFORE THE EDGE
* The last cycle read word 15, so every address register changes on this edge while CE's
* register stays high. That is the latest the word line can open against the sense enable.
.ic v(xcontrol.xce.net5)={vdd} v(xcontrol.xce.net2)=0 v(xcontrol.xce.net1)=0 v(xcontrol.xce.db)=0 v(xcontrol.xce.net6)=0 v(xcontrol.xce.net4)={vdd}
.ic v(xcontrol.xwe.net5)=0 v(xcontrol.xwe.net2)={vdd} v(xcontrol.xwe.net1)={vdd} v(xcontrol.xwe.db)={vdd} v(xcontrol.xwe.net6)={vdd} v(xcontrol.xwe.net4)=0
.ic v(xcontrol.xa0.net5)={vdd} v(xcontrol.xa0.net2)=0 v(xcontrol.xa0.net1)=0 v(xcontrol.xa0.db)={vdd} v(xcontrol.xa0.net6)={vdd} v(xcontrol.xa0.net4)=0
.ic v(xcontrol.xa1.net5)={vdd} v(xcontrol.xa1.net2)=0 v(xcontrol.xa1.net1)=0 v(xcontrol.xa1.db)={vdd} v(xcontrol.xa1.net6)={vdd} v(xcontrol.xa1.net4)=0
.ic v(xcontrol.xa2.net5)={vdd} v(xcontrol.xa2.net2)=0 v(xcontrol.xa2.net1)=0 v(xcontrol.xa2.db)={vdd} v(xcontrol.xa2.net6)={vdd} v(xcontrol.xa2.net4)=0
.ic v(xcontrol.xa3.net5)={vdd} v(xcontrol.xa3.net2)=0 v(xcontrol.xa3.net1)=0 v(xcontrol.xa3.db)={vdd} v(xcontrol.xa3.net6)={vdd} v(xcontrol.xa3.net4)=0

* STARTING POINT
* Every data register holds 0 and the read column's output latch 1, so the read of 0 must move
* Q. Every node of each register's loops is given, and the clock gates are open, because a
* guess for the storage node alone left some mismatch draws without an operating point at
* ss_cold.
.ic v(xcontrol.xd0.net5)=0 v(xcontrol.xd0.net2)={vdd} v(xcontrol.xd0.net1)={vdd} v(xcontrol.xd0.db)={vdd} v(xcontrol.xd0.net6)={vdd} v(xcontrol.xd0.net4)=0
.ic v(xcontrol.xd1.net5)=0 v(xcontrol.xd1.net2)={vdd} v(xcontrol.xd1.net1)={vdd} v(xcontrol.xd1.db)={vdd} v(xcontrol.xd1.net6)={vdd} v(xcontrol.xd1.net4)=0
.ic v(xcontrol.xd2.net5)=0 v(xcontrol.xd2.net2)={vdd} v(xcontrol.xd2.net1)={vdd} v(xcontrol.xd2.db)={vdd} v(xcontrol.xd2.net6)={vdd} v(xcontrol.xd2.net4)=0
.ic v(xcontrol.xd3.net5)=0 v(xcontrol.xd3.net2)={vdd} v(xcontrol.xd3.net1)={vdd} v(xcontrol.xd3.db)={vdd} v(xcontrol.xd3.net6)={vdd} v(xcontrol.xd3.net4)=0
.ic v(xcontrol.xd4.net5)=0 v(xcontrol.xd4.net2)={vdd} v(xcontrol.xd4.net1)={vdd} v(xcontrol.xd4.db)={vdd} v(xcontrol.xd4.net6)={vdd} v(xcontrol.xd4.net4)=0
.ic v(xcontrol.xd5.net5)=0 v(xcontrol.xd5.net2)={vdd} v(xcontrol.xd5.net1)={vdd} v(xcontrol.xd5.db)={vdd} v(xcontrol.xd5.net6)={vdd} v(xcontrol.xd5.net4)=0
.ic v(xcontrol.xd6.net5)=0 v(xcontrol.xd6.net2)={vdd} v(xcontrol.xd6.net1)={vdd} v(xcontrol.xd6.db)={vdd} v(xcontrol.xd6.net6)={vdd} v(xcontrol.xd6.net4)=0
.ic v(xcontrol.xd7.net5)=0 v(xcontrol.xd7.net2)={vdd} v(xcontrol.xd7.net1)={vdd} v(xcontrol.xd7.db)={vdd} v(xcontrol.xd7.net6)={vdd} v(xcontrol.xd7.net4)=0
.ic v(xcontrol.xd8.net5)=0 v(xcontrol.xd8.net2)={vdd} v(xcontrol.xd8.net1)={vdd} v(xcontrol.xd8.db)={vdd} v(xcontrol.xd8.net6)={vdd} v(xcontrol.xd8.net4)=0
.ic v(xcontrol.xd9.net5)=0 v(xcontrol.xd9.net2)={vdd} v(xcontrol.xd9.net1)={vdd} v(xcontrol.xd9.db)={vdd} v(xcontrol.xd9.net6)={vdd} v(xcontrol.xd9.net4)=0
.ic v(xcontrol.xd10.net5)=0 v(xcontrol.xd10.net2)={vdd} v(xcontrol.xd10.net1)={vdd} v(xcontrol.xd10.db)={vdd} v(xcontrol.xd10.net6)={vdd} v(xcontrol.xd10.net4)=0
.ic v(xcontrol.xd11.net5)=0 v(xcontrol.xd11.net2)={vdd} v(xcontrol.xd11.net1)={vdd} v(xcontrol.xd11.db)={vdd} v(xcontrol.xd11.net6)={vdd} v(xcontrol.xd11.net4)=0
.ic v(xcontrol.xd12.net5)=0 v(xcontrol.xd12.net2)={vdd} v(xcontrol.xd12.net1)={vdd} v(xcontrol.xd12.db)={vdd} v(xcontrol.xd12.net6)={vdd} v(xcontrol.xd12.net4)=0
.ic v(xcontrol.xd13.net5)=0 v(xcontrol.xd13.net2)={vdd} v(xcontrol.xd13.net1)={vdd} v(xcontrol.xd13.db)={vdd} v(xcontrol.xd13.net6)={vdd} v(xcontrol.xd13.net4)=0
.ic v(xcontrol.xd14.net5)=0 v(xcontrol.xd14.net2)={vdd} v(xcontrol.xd14.net1)={vdd} v(xcontrol.xd14.db)={vdd} v(xcontrol.xd14.net6)={vdd} v(xcontrol.xd14.net4)=0
.ic v(xcontrol.xd15.net5)=0 v(xcontrol.xd15.net2)={vdd} v(xcontrol.xd15.net1)={vdd} v(xcontrol.xd15.db)={vdd} v(xcontrol.xd15.net6)={vdd} v(xcontrol.xd15.net4)=0
.ic v(xcontrol.xgate.int_gate)={vdd} v(xcontrol.xgate.net1)=0
.ic v(xcontrol.xgate_data.int_gate)=0 v(xcontrol.xgate_data.net1)={vdd}
.ic v(xcol.xsense_hold_b)=0 v(xsense1.hold)=0 v(xsense2.hold)=0 v(xsense3.hold)=0
+ v(xsense4.hold)=0 v(xsense5.hold)=0 v(xsense6.hold)=0 v(xsense7.hold)=0 v(xsense8.hold)=0
+ v(xsense9.hold)=0 v(xsense10.hold)=0 v(xsense11.hold)=0 v(xsense12.hold)=0 v(xsense13.hold)=0
+ v(xsense14.hold)=0 v(xsense15.hold)=0

* OPERATING POINT AND TIME STEP
* Every node that no .ic holds gets a nodeset at its idle level, typed out from a run at tt by
* scripts/make_nodesets.py. The PSP devices have no voltage limiting, and without the nodesets
* the first Newton solve never converged and gmin stepping took most of the run. A Newton step
* that fails inside a latch decision is retried from the failed iterate and ends the run with
* "timestep too small", so the step is held to 10 ps. The trapezoidal rule at 10 ps is within
* 3 ps and 4 mV of a 2 ps step, where gear at 50 ps read 30 ps and 29 mV high at ss_cold.
.include sae_margin.nodeset
.options klu
.save v(clk) v(vddp) v(wl0) v(wl15) v(sae) v(xcol.xsense_fire) v(bl) v(blb) v(q) v(xcol.xsense_sn) v(xcol.xsense_snb)
.control
tran 10p 3.6n 0 10p
meas tran supply find v(vddp) at=0.2n
let half = supply/2

* WORD LINE TO TAIL
* The tail counts as conducting once its gate passes 0.3 V, early at every corner, so both
* the margin and the split are taken on the safe side. The split is read on the sense nodes,
* which the isolation has already cut from the bitlines, so it is what the latch decides on.
meas tran t_clk when v(clk)=half rise=1
meas tran t_wl when v(wl0)=half rise=1
meas tran t_tail when v(xcol.xsense_fire)=0.3 rise=1
let margin_ns = (t_tail - t_wl)*1e9
let clk_to_wl_ns = (t_wl - t_clk)*1e9
meas tran sn_tail find v(xcol.xsense_sn) at=t_tail
meas tran snb_tail find v(xcol.xsense_snb) at=t_tail
meas tran bl_tail find v(bl) at=t_tail
meas tran blb_tail find v(blb) at=t_tail
let split_mv = (snb_tail - sn_tail)*1000
let bitline_split_mv = (blb_tail - bl_tail)*1000

* READ RESULT AND THE WORD LINE OF THE LAST ADDRESS
* Q is read 3.25 ns after the edge, beyond the extracted column's slowest access (3.07 ns at
* ss_cold).
meas tran q_end find v(q) at=3.55n
let wrong_bits = q_end gt half
meas tran wrong_wl_v max v(wl15) from=0.3n to=3.6n
echo "margin_ns = $&margin_ns"
echo "clk_to_wl_ns = $&clk_to_wl_ns"
echo "split_mv = $&split_mv"
echo "bitline_split_mv = $&bitline_split_mv"
echo "wrong_bits = $&wrong_bits"
echo "wrong_wl_v = $&wrong_wl_v"
.endc

.end
