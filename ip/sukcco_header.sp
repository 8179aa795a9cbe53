.subckt sukcco_header vdda vbp vbc vring

* source
xm1 ncas vbp vdda vdda sg13_lv_pmos w=120u l=2u ng=15   ; gm/id 16 at 0.18 uA/um (gmid_pmos, l 2u), long for flicker and rout

* cascode
xm2 vring vbc ncas vdda sg13_lv_pmos w=40u l=0.5u ng=5  ; gm/id 17 at 0.55 uA/um (gmid_pmos, l 0.5u), vsd of xm1 near 0.15 V

.ends sukcco_header
