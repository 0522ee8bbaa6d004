.subckt sense_amp bl blb sae iso q vddp vss

* LOCAL SENSE CLOCK
* SAE is rebuilt here with sharp edges in two phases. The isolation turns off on the second
* inversion and the tail conducts two inversions later, so the latch never fires while it
* still hangs on the bitlines. Each stage is sized for the edge that starts a read. The tail
* gate is a NOR with the first inversion, so the tail is off again before the isolation
* turns back on at the end of the read.
Msae_in_p sae_b sae vddp vddp sg13_lv_pmos w=0.3u l=0.13u        ; the only load on the shared SAE line
Msae_in_n sae_b sae vss vss sg13_lv_nmos w=0.8u l=0.13u   ; fast falling sae_b, the edge that starts the read phases
Miso_drive_p iso_off sae_b vddp vddp sg13_lv_pmos w=1.5u l=0.13u  ; both isolation gates and the latch pull-downs
Miso_drive_n iso_off sae_b vss vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum; iso_off falls at the end of the read, not on the timed edge
Mfire_b_p fire_b iso_off vddp vddp sg13_lv_pmos w=0.3u l=0.13u  ; minimum; fire_b rises at the end of the read
Mfire_b_n fire_b iso_off vss vss sg13_lv_nmos w=0.8u l=0.13u   ; also opens the output latch pull-ups
Mfire_p1 fire_s sae_b vddp vddp sg13_lv_pmos w=1.2u l=0.13u      ; the series pair lifts the tail within 0.1 ns at ss
Mfire_p2 fire fire_b fire_s vddp sg13_lv_pmos w=1.2u l=0.13u  ; matches Mfire_p1 in the series pair
Mfire_n1 fire fire_b vss vss sg13_lv_nmos w=0.2u l=0.13u  ; minimum; second pull-down beside Mfire_n2, which turns the tail off first
Mfire_n2 fire sae_b vss vss sg13_lv_nmos w=0.4u l=0.13u          ; turns the tail off one stage after SAE falls

* BITLINE ISOLATION
Miso_bl sn iso_off bl vddp sg13_lv_pmos w=1u l=0.13u      ; follows the bitline within 0.1 ns
Miso_blb snb iso_off blb vddp sg13_lv_pmos w=1u l=0.13u   ; matches Miso_bl

* SENSE LATCH
* The sense nodes stay on the bitlines until the isolation turns off, which makes each
* bitline about 27 fF at ss.
Mpu_sn sn snb vddp vddp sg13_lv_pmos w=1u l=0.26u     ; catches the winning node before its inverter trips
Mpu_snb snb sn vddp vddp sg13_lv_pmos w=1u l=0.26u    ; matches Mpu_sn
Mpd_sn sn snb tail vss sg13_lv_nmos w=2u l=0.26u      ; 0.52 um2 holds the offset sigma near 9 mV
Mpd_snb snb sn tail vss sg13_lv_nmos w=2u l=0.26u     ; matches Mpd_sn
Mtail tail fire vss vss sg13_lv_nmos w=1.2u l=0.13u      ; under 0.1 ns at ss, wider only deepens the dip of the winner

* SENSE NODE INVERTERS
Mset_p set snb vddp vddp sg13_lv_pmos w=1u l=0.13u    ; drives the pull-down and the second inverter
Mset_n set snb vss vss sg13_lv_nmos w=0.6u l=0.13u    ; keeps the trip point below the dip of the winner
Mreset_p reset sn vddp vddp sg13_lv_pmos w=1u l=0.13u ; matches Mset_p, so both sense nodes see the same load
Mreset_n reset sn vss vss sg13_lv_nmos w=0.6u l=0.13u ; matches Mset_n
* The pull-ups take a second inversion because a pull-up gated straight from a sense node loads
* it by the stored state and shifts the offset by about 1.4 mV with the last read.
Mset_b_p set_b set vddp vddp sg13_lv_pmos w=0.5u l=0.13u     ; rises only after the read
Mset_b_n set_b set vss vss sg13_lv_nmos w=1u l=0.13u         ; falls fast to open the pull-up
Mreset_b_p reset_b reset vddp vddp sg13_lv_pmos w=0.5u l=0.13u ; matches Mset_b_p
Mreset_b_n reset_b reset vss vss sg13_lv_nmos w=1u l=0.13u   ; matches Mset_b_n

* OUTPUT LATCH
* Both sides are pulled down and pulled up through a device on the local sense clock, so both
* edges of Q are driven hard while precharge and writes leave the last read in place. The
* enables may open before the tail fires because the data devices stay off until the latch
* splits.
Mdown_hold_b hold_b set down_hold_b vss sg13_lv_nmos w=1.5u l=0.13u  ; pulls the Q stage gate down in 80 ps at ss
Men_down_hold_b down_hold_b iso_off vss vss sg13_lv_nmos w=1.5u l=0.13u ; same width, so the stack acts as one 0.75 um device
Mup_hold_b hold_b reset_b up_hold_b vddp sg13_lv_pmos w=2u l=0.13u  ; matches the pull-down, data device next to the node
Men_up_hold_b up_hold_b fire_b vddp vddp sg13_lv_pmos w=2u l=0.13u  ; same width as its data device
Mdown_hold hold reset down_hold vss sg13_lv_nmos w=1.5u l=0.13u     ; matches Mdown_hold_b
Men_down_hold down_hold iso_off vss vss sg13_lv_nmos w=1.5u l=0.13u     ; matches Men_down_hold_b
Mup_hold hold set_b up_hold vddp sg13_lv_pmos w=2u l=0.13u          ; matches Mup_hold_b
Men_up_hold up_hold fire_b vddp vddp sg13_lv_pmos w=2u l=0.13u       ; matches Men_up_hold_b
Mkeep_hold_p hold hold_b vddp vddp sg13_lv_pmos w=0.15u l=0.26u     ; weak, only holds the state between reads
Mkeep_hold_n hold hold_b vss vss sg13_lv_nmos w=0.15u l=0.26u       ; weak, only holds the state between reads
Mkeep_hold_b_p hold_b hold vddp vddp sg13_lv_pmos w=0.15u l=0.26u   ; matches Mkeep_hold_p
Mkeep_hold_b_n hold_b hold vss vss sg13_lv_nmos w=0.15u l=0.26u     ; matches Mkeep_hold_n
* Clearing the latch in sleep makes Q come out of wake low instead of at a random value.
Mclear hold iso vss vss sg13_lv_nmos w=0.15u l=0.13u        ; minimum, its gate leaks from the always-on ISO

* Q STAGE
* Q is NOR(hold_b, ISO), so ISO turns the pull-up off rather than fighting it. The ISO pull-down
* is the keeper that holds Q low while VDDP is off.
Mq_iso_p q_s iso vddp vddp sg13_lv_pmos w=4u l=0.13u   ; the pair in series drives 20 fF and an inverter in 0.3 ns at ss
Mq_p q hold_b q_s vddp sg13_lv_pmos w=4u l=0.13u       ; next to Q because it switches last
Mq_n q hold_b vss vss sg13_lv_nmos w=2u l=0.13u        ; falls as fast as the pull-up rises
Mkeeper q iso vss vss sg13_lv_nmos w=0.15u l=0.13u     ; minimum, its gate leakage is on the always-on budget

.ends sense_amp
