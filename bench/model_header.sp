sukcco model: output current and noise of the header and its bias, rail held

.include model_rail.sp

xbias vdda 0 iref vbp vbc sukcco_bias
xpdn vdda 0 en 0 iref vbp vbc vring hold sukcco_pdn
xheader vdda vbp vbc vhead sukcco_header
vmeas vhead vring 0
vrail vring 0 {vrail}
vhold hold 0 0
hout out 0 vmeas 1

vdda vdda 0 {vdd}
ven en 0 {vdd}
vref vref 0 {vdd}
iref vref iref dc 5u ac 1
cref iref 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vrail 0.3 0.95 0.005
wrdata model_header_iref.dat i(vmeas)
alter iref dc=5.5u
dc vrail 0.3 0.95 0.005
wrdata model_header_iref_step.dat i(vmeas)
alter iref dc=5u

* klu gives wrong noise
option sparse
noise v(out) iref dec 10 1 100meg 1
setplot previous
set filetype=ascii
write model_header_noise.raw
quit
.endc

.end
