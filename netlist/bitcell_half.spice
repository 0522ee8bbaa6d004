.subckt bitcell_half in out bl wl vdda vss
* storage inverter
Mpu out in vdda vdda sg13_lv_pmos w=0.15u l=0.35u  ; long pull-up for write ratio 0.37 and low off-current
Mpd out in vss vss sg13_lv_nmos w=0.30u l=0.13u    ; cell ratio 2 against the access device
* access
Max bl wl out vss sg13_lv_nmos w=0.15u l=0.13u     ; minimum width, sets read current and leakage
.ends bitcell_half
