.subckt power_switch vdd vss sleep iso vddp vdda iso_ao

* SLEEP BUFFER
Msl1p sleep_b sleep vdd vdd sg13_lv_pmos w=0.3u l=0.35u   ; long so its off-current in sleep stays near 0.1 nA
Msl1n sleep_b sleep vss vss sg13_lv_nmos w=0.3u l=0.13u   ; minimum; drives only the second stage's gates
Msl2p gate sleep_b vdd vdd sg13_lv_pmos w=2u l=0.35u      ; turns the header off within a few ns, speed not needed
Msl2n gate sleep_b vss vss sg13_lv_nmos w=2u l=0.13u      ; pulls about 0.4 pF of header gate low in 0.3 ns at wake

* PERIPHERY HEADER
Mhead vddp gate vdd vdd sg13_lv_pmos w=120u l=0.5u ng=24  ; long against off-current at ff 70 C, about 100 ohm on at ss; 80u sagged 4 mV more at fs_hot

* ARRAY SWITCH AND RETENTION CLAMP
Marray vdda gate vdd vdd sg13_lv_pmos w=8u l=0.35u ng=4   ; restores VDDA within 2% in a few ns after wake
Mclamp vdda vdda vdd vdd sg13_lv_pmos w=0.15u l=3u        ; minimum width and long, so it drops 0.27 V cold to 0.48 V hot and trims the array leakage

* VDDP DECOUPLING
* The sag comes at the latch firing and the 16 Q edges of a read, not at precharge. Three
* plates let VDDP sag 72 mV at ss_cold and 83 to 88 mV at fs_hot; six with the wider header
* leave 42 to 45 mV at ss_cold and up to 60 mV at ff_hot, 70 C.
Xdecap1 vddp vss cap_cmim w=50u l=50u                     ; each plate about 3.7 pF, six about 22 pF against
Xdecap2 vddp vss cap_cmim w=50u l=50u                     ; the charge of the latch firing and the Q edges
Xdecap3 vddp vss cap_cmim w=50u l=50u                     ; three plates: 72 mV at ss_cold
Xdecap4 vddp vss cap_cmim w=50u l=50u                     ; four plates: 61 mV at ss_cold
Xdecap5 vddp vss cap_cmim w=50u l=50u                     ; six plates: 46 mV at ss_cold with the 80u header
Xdecap6 vddp vss cap_cmim w=50u l=50u                     ; a seventh took ff_hot to 51-54 mV, still over 50

* ISO BUFFER
Mis1p iso_b iso vdd vdd sg13_lv_pmos w=0.3u l=0.35u       ; long against off-current while iso is high in sleep
Mis1n iso_b iso vss vss sg13_lv_nmos w=0.3u l=0.13u       ; minimum; only the second stage drives a load
Mis2p iso_ao iso_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u    ; drives 16 word-line pull-downs, 16 Q keepers and the clock gate
Mis2n iso_ao iso_b vss vss sg13_lv_nmos w=0.6u l=0.13u    ; half the PMOS; iso_ao falls at wake, where a few ns do not matter

.ends power_switch
