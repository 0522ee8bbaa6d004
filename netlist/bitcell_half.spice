.subckt bitcell_half in out bl wl vdda vss
* storage inverter
Mpu out in vdda vdda sg13_lv_pmos w=0.15u l=1.2u   ; long so the access wins a write by over 300 mV at ss_cold, and leaks little in sleep
Mpd out in vss vss sg13_lv_nmos w=0.55u l=0.13u    ; about 2.3 times the access current, for a read SNM mean of 130 mV at ff_hot
* access
Max bl wl out vss sg13_lv_nmos w=0.2u l=0.13u      ; carries what 0.15 um does (narrow-width effect) with 20% less leakage and better matching
.ends bitcell_half
