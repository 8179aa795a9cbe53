.subckt sukcco_restore vdda vring vss in out

* input buffer on vring
xp1 inb in vring vring sg13_lv_pmos w=0.6u l=0.25u $ trip near vring/2, peak current per area at low vgs
xn1 inb in vss vss sg13_lv_nmos w=0.3u l=0.3u $ l above minimum for drive at low vgs (reverse short channel)
xp2 inbuf inb vring vring sg13_lv_pmos w=0.8u l=0.25u $ load of xpsa and xma gates
xn2 inbuf inb vss vss sg13_lv_nmos w=0.3u l=0.3u $ same as xn1

* level shifter
* the series pmos gates swing only to vring, so they are weakened, not turned off, while their side is pulled down.
xpsa ua inbuf vdda vdda sg13_lv_pmos w=0.15u l=2u $ long, limits contention current at vring 0.5 V
xpa a b ua vdda sg13_lv_pmos w=0.15u l=0.25u $ latch, l for off leakage
xma a inbuf foot vss sg13_lv_nmos w=0.3u l=0.25u $ wins over xpsa at ss, -20 C, vring 0.5 V
xpsb ub inb vdda vdda sg13_lv_pmos w=0.15u l=2u $ matches xpsa
xpb b a ub vdda sg13_lv_pmos w=0.15u l=0.25u $ matches xpa
xmb b inb foot vss sg13_lv_nmos w=0.3u l=0.25u $ matches xma
xnf foot vring vss vss sg13_lv_nmos w=0.3u l=0.25u $ stacks xma in power-down, cuts its leakage about 3x

* power-down state
* with vring at vss the latch has no drive, so a pull-up gated by vring sets a high and out low.
xpk a vring ua vdda sg13_lv_pmos w=0.15u l=2u $ weak, fed through xpsa so it adds no contention

* output
xpo out a vdda vdda sg13_lv_pmos w=0.3u l=0.2u $ 10 fF load in 0.2 ns, l for off leakage
xno out a vss vss sg13_lv_nmos w=0.15u l=0.2u $ minimum width, l for off leakage

.ends sukcco_restore
