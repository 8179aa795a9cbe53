.subckt sukcco_analog vdda vss iref en pre sns_bp sns_mb clk1 clk2 clk3 clk4 clk5

xbias vdda vss iref vbp vbc sukcco_bias
xpdn vdda vss en pre iref vbp vbc vring ph3 sukcco_pdn
xheader vdda vbp vbc vring sukcco_header
xdecap vring vss sukcco_decap
xring vring vss sns_bp sns_mb ph3 ph4 ph5 sukcco_ring

* restorers, one per phase
xrestore1 vdda vring vss sns_bp clk1 sukcco_restore
xrestore2 vdda vring vss sns_mb clk2 sukcco_restore
xrestore3 vdda vring vss ph3 clk3 sukcco_restore
xrestore4 vdda vring vss ph4 clk4 sukcco_restore
xrestore5 vdda vring vss ph5 clk5 sukcco_restore

* pad and bond, estimate
cpad1 sns_bp vss 100f
cpad2 sns_mb vss 100f

.ends sukcco_analog
