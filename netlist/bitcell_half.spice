.subckt bitcell_half in out bl wl vdda vss
* storage inverter
Mpu out in vdda vdda sg13_lv_pmos w=0.15u l=0.35u  ; long pull-up for write ratio 0.37 and low off-current
Mpd out in vss vss sg13_lv_nmos w=0.45u l=0.13u    ; drawn ratio 3 because narrow NMOS carry more current per um, about 2 in current
* access
Max bl wl out vss sg13_lv_nmos w=0.15u l=0.13u     ; minimum width, sets read current and leakage
.ends bitcell_half
