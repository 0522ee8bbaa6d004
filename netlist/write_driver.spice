.subckt write_driver bl blb wen d vddp vss

* DATA COMPLEMENT
Mdp d_b d vddp vddp sg13_lv_pmos w=0.6u l=0.13u           ; twice the NMOS for a balanced d_b edge
Mdn d_b d vss vss sg13_lv_nmos w=0.3u l=0.13u             ; minimum; d settles before WEN rises

* BITLINE PULL-DOWNS
* Each stack is about 1.5 kohm on at ss, so a 25 fF bitline falls below 0.1 V within 0.3 ns
* and the driver's own resistance costs under 20 mV of write margin.
Mbl_en bl wen bl_s vss sg13_lv_nmos w=1.2u l=0.13u        ; the stack's enable half, 1.5 kohm at ss with Mbl_d
Mbl_d bl_s d_b vss vss sg13_lv_nmos w=1.2u l=0.13u        ; equal to the enable, so the stack is symmetric
Mblb_en blb wen blb_s vss sg13_lv_nmos w=1.2u l=0.13u     ; matches Mbl_en
Mblb_d blb_s d vss vss sg13_lv_nmos w=1.2u l=0.13u        ; matches Mbl_d

.ends write_driver
