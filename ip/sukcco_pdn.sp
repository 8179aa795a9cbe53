.subckt sukcco_pdn vdda vss en pre iref vbp vbc vring hold

* enable inverter
xpi enb en vdda vdda sg13_lv_pmos w=1u l=0.13u
xni enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* power-down: mirror off, iref shunted to vss, header gates up, rail down
xnref iref enb vss vss sg13_lv_nmos w=2u l=0.13u      ; iref keeps its path to vss
xpbp vbp en vdda vdda sg13_lv_pmos w=1u l=0.13u
xpbc vbc en vdda vdda sg13_lv_pmos w=1u l=0.13u
xnrail vring enb vss vss sg13_lv_nmos w=2u l=0.13u    ; drains the decap in under 1 us

* defined start: one phase held low while off or pre-charging
xnhold hold enb vss vss sg13_lv_nmos w=1u l=0.13u
xnholdp hold pre vss vss sg13_lv_nmos w=1u l=0.13u

* rail pre-charge, follower settles near vdda - vtn
xnpre vdda pre vring vss sg13_lv_nmos w=4u l=0.13u

.ends sukcco_pdn
