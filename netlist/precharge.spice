.subckt precharge bl blb pre_n vddp
Mbl bl pre_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u    ; restores 25 fF from 0 V in about 0.5 ns at ss
Mblb blb pre_n vddp vddp sg13_lv_pmos w=0.6u l=0.13u      ; matches Mbl
Meq bl pre_n blb vddp sg13_lv_pmos w=0.3u l=0.13u     ; equalizer only trims the last tens of mV
.ends precharge
