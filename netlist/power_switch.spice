.subckt power_switch vdd vss sleep iso vddp vdda iso_ao

* SLEEP BUFFER
Msl1p sleep_b sleep vdd vdd sg13_lv_pmos w=0.3u l=0.35u   ; long so its off-current in sleep stays near 0.1 nA
Msl1n sleep_b sleep vss vss sg13_lv_nmos w=0.3u l=0.13u
Msl2p gate sleep_b vdd vdd sg13_lv_pmos w=2u l=0.35u      ; turns the header off within a few ns, speed not needed
Msl2n gate sleep_b vss vss sg13_lv_nmos w=2u l=0.13u      ; pulls about 0.4 pF of header gate low in 0.3 ns at wake

* PERIPHERY HEADER
Mhead vddp gate vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16   ; long against off-current at ff 70 C, about 150 ohm on at ss

* ARRAY SWITCH AND RETENTION CLAMP
Marray vdda gate vdd vdd sg13_lv_pmos w=8u l=0.35u ng=4   ; restores VDDA within 2% in a few ns after wake
Mclamp vdda vdda vdd vdd sg13_lv_pmos w=0.15u l=3u        ; minimum width and long, so it drops 0.27 V cold to 0.48 V hot and trims the array leakage

* VDDP DECOUPLING
Xdecap1 vddp vss cap_cmim w=50u l=50u                     ; three plates give about 11 pF, so a precharge burst of
Xdecap2 vddp vss cap_cmim w=50u l=50u                     ; 16 bitlines sags VDDP by under 50 mV
Xdecap3 vddp vss cap_cmim w=50u l=50u

* ISO BUFFER
Mis1p iso_b iso vdd vdd sg13_lv_pmos w=0.3u l=0.35u       ; long against off-current while iso is high in sleep
Mis1n iso_b iso vss vss sg13_lv_nmos w=0.3u l=0.13u
Mis2p iso_ao iso_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u    ; drives 16 word-line pull-downs, 16 Q keepers and the clock gate
Mis2n iso_ao iso_b vss vss sg13_lv_nmos w=0.6u l=0.13u

.ends power_switch
