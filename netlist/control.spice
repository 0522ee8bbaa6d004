.subckt control clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 iso_ao ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 pre_n wlen wen sae vddp vss

* CLOCK GATE
* The kit's latch gate samples ISO only while CLK is low, so ISO can change in the high phase
* at wake without a runt internal edge.
Xiso_n run iso_ao vddp vss sg13g2_inv_2             ; gate latches, CE and WE resets, three enables
Xgate gclk clk run vddp vss sg13g2_lgcp_1
Xclk_reg gclk_reg gclk vddp vss sg13g2_buf_2       ; address, CE and WE registers
Xclk_time gclk_time gclk vddp vss sg13g2_buf_1

* DATA CLOCK GATE
* The data registers are clocked on writes only, which saves about half of their clock power
* in a read and write mix. CE and WE come from the pins, settled long before the edge.
Xwrite_en write_gate run ce we vddp vss sg13g2_and3_1
Xgate_data gclk_write clk write_gate vddp vss sg13g2_lgcp_1
Xclk_data gclk_data gclk_write vddp vss sg13g2_buf_4  ; 16 data register clocks

* INPUT REGISTERS
Xa0 ra0 rab0 gclk_reg a0 vddp vddp vss sg13g2_dfrbp_1
Xa1 ra1 rab1 gclk_reg a1 vddp vddp vss sg13g2_dfrbp_1
Xa2 ra2 rab2 gclk_reg a2 vddp vddp vss sg13g2_dfrbp_1
Xa3 ra3 rab3 gclk_reg a3 vddp vddp vss sg13g2_dfrbp_1
* CE and WE are cleared by run, so whatever state VDDP's ramp leaves in the registers and
* the clock gates at wake, no access can start while ISO is high.
Xce ce_q gclk_reg ce run vddp vss sg13g2_dfrbpq_1
Xwe we_q gclk_reg we run vddp vss sg13g2_dfrbpq_1
Xd0 dq0 gclk_data d0 vddp vddp vss sg13g2_dfrbpq_1
Xd1 dq1 gclk_data d1 vddp vddp vss sg13g2_dfrbpq_1
Xd2 dq2 gclk_data d2 vddp vddp vss sg13g2_dfrbpq_1
Xd3 dq3 gclk_data d3 vddp vddp vss sg13g2_dfrbpq_1
Xd4 dq4 gclk_data d4 vddp vddp vss sg13g2_dfrbpq_1
Xd5 dq5 gclk_data d5 vddp vddp vss sg13g2_dfrbpq_1
Xd6 dq6 gclk_data d6 vddp vddp vss sg13g2_dfrbpq_1
Xd7 dq7 gclk_data d7 vddp vddp vss sg13g2_dfrbpq_1
Xd8 dq8 gclk_data d8 vddp vddp vss sg13g2_dfrbpq_1
Xd9 dq9 gclk_data d9 vddp vddp vss sg13g2_dfrbpq_1
Xd10 dq10 gclk_data d10 vddp vddp vss sg13g2_dfrbpq_1
Xd11 dq11 gclk_data d11 vddp vddp vss sg13g2_dfrbpq_1
Xd12 dq12 gclk_data d12 vddp vddp vss sg13g2_dfrbpq_1
Xd13 dq13 gclk_data d13 vddp vddp vss sg13g2_dfrbpq_1
Xd14 dq14 gclk_data d14 vddp vddp vss sg13g2_dfrbpq_1
Xd15 dq15 gclk_data d15 vddp vddp vss sg13g2_dfrbpq_1

* WORD-LINE AND WRITE ENABLES
* The enables wait for the registers' clock to Q (about 0.4 ns at tt), so the address has
* settled before any predecoder can open. A read drops its word line from the middle of the
* SAE delay, so it falls as the sense amplifiers cut the bitlines away and the bitline swing
* stays near the sensed split.
Xsettle_long settle gclk_time vddp vss sg13g2_dlygate4sd3_1  ; covers clock to Q of the registers
Xsettle gclk_late settle vddp vss sg13g2_dlygate4sd1_1      ; margin for mismatch and corners
Xwl_hold wl_hold sae_cut read_q vddp vss sg13g2_nand2_1
Xwlen wlen gclk_late ce_q wl_hold run vddp vss sg13g2_and4_2   ; eight predecoder NAND3 inputs, 12 um of gate
Xwen_and wen_raw gclk_late ce_q we_q run vddp vss sg13g2_and4_1
Xwen wen wen_raw vddp vss sg13g2_buf_4              ; 16 write-driver gates and wire

* SENSE ENABLE
* The delay starts from the read decision as well as the late clock. On the first read after
* an idle cycle CE's register opens the word line late, and a chain started by the clock
* alone fired SAE before the word line rose. The buffer between the delay cells is the tap
* for the word-line cut, whose path through the decoder is 0.7 ns at ss.
Xread_en read_q we_q ce_q vddp vss sg13g2_nor2b_1
Xsae_start sae_t0 gclk_late read_q vddp vss sg13g2_and2_1
Xsae_d1 sae_t1 sae_t0 vddp vss sg13g2_dlygate4sd1_1
Xsae_cut sae_cut sae_t1 vddp vss sg13g2_buf_1
Xsae_d2 sae_t2 sae_cut vddp vss sg13g2_dlygate4sd1_1
Xsae_and sae_raw sae_t2 read_q run vddp vss sg13g2_and3_1
Xsae sae sae_raw vddp vss sg13g2_buf_4              ; one inverter in each of 16 sense amplifiers

* PRECHARGE
* Precharge stays off until the word line and write enables have fallen, to avoid a fight
* with the write drivers at the falling edge.
Xpre_nor pre_on gclk wlen wen vddp vss sg13g2_nor3_1
Xpre pre_n pre_on vddp vss sg13g2_inv_4                       ; 16 precharges, 24 um of PMOS gate and 15 fF of wire

.ends control
