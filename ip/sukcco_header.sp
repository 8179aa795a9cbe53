.subckt sukcco_header vdda vbp vbc vring

* source
xm1 ncas vbp vdda vdda sg13_lv_pmos w=120u l=2u ng=15   ; gm/id 11 at 0.52 uA/um (gmid_pmos, l 2u), long for flicker and rout

* cascode
xm2 vring vbc ncas vdda sg13_lv_pmos w=40u l=0.5u ng=5  ; gm/id 12 at 1.55 uA/um (gmid_pmos, l 0.5u), vsd of xm1 about 0.18 V at slow

.ends sukcco_header
