.subckt sukcco_restore vdda vring vss in out

* input buffer on vring
* only the rising output edge is counted, so the devices that make it are strong and the others minimum.
xp1 inb in vring vring sg13_lv_pmos w=0.2u l=0.35u $ weak, trip below vring/2 so slow capsule ramps are not late
xn1 inb in vss vss sg13_lv_nmos w=0.9u l=0.5u $ counted edge, l for peak current at low vgs (reverse short channel)
xp2 inbuf inb vring vring sg13_lv_pmos w=0.6u l=0.13u $ counted edge, current barely falls with l, so minimum l for load
xn2 inbuf inb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, weakest l at low vgs, so inbuf rises early

* level shifter
* the series pmos gates swing only to vring, so they are weakened, not turned off, while their side is pulled down.
xpsa ua inbuf vdda vdda sg13_lv_pmos w=0.15u l=1u $ limits contention with xma at ff, vring 0.42 V
xpa a b ua vdda sg13_lv_pmos w=0.15u l=0.25u $ latch, l for off leakage
xma a inbuf foot vss sg13_lv_nmos w=0.4u l=0.35u $ counted edge, wins over xpsa at vring 0.42 V
xpsb ub vss vdda vdda sg13_lv_pmos w=0.15u l=2u $ gate on vss keeps it off inb, long so xmb wins at vring 0.42 V
xpb b a ub vdda sg13_lv_pmos w=0.15u l=0.25u $ matches xpa
xmb b inb foot vss sg13_lv_nmos w=0.3u l=0.35u $ wins over xpsb at ff, vring 0.42 V
xnf foot vring vss vss sg13_lv_nmos w=0.6u l=0.35u $ shared foot, stacks xma and xmb in power-down to cut leakage

* hold
* with vring at vss nothing drives the latch, so it keeps the last phase level with only leakage.
* no pull-up can set it there, because every vdda node is the same as with the phase held high.
xna a b vss vss sg13_lv_nmos w=0.15u l=0.13u $ latch, holds a low in power-down, minimum l leaks least (reverse short channel)
xnb b a vss vss sg13_lv_nmos w=0.15u l=0.13u $ matches xna

* output
xpo out a vdda vdda sg13_lv_pmos w=0.3u l=0.13u $ counted edge, 10 fF load in 0.2 ns
xno out a vss vss sg13_lv_nmos w=0.15u l=0.2u $ minimum width, l for off leakage

.ends sukcco_restore
