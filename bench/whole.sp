sukcco whole: analog front end with its logic, from enable to counted frames

.include ../ip/sukcco_analog.sp

.param vdd=1.2
.param tframe=363.636n
.param ten=0.3u trst=0.2u tstop=12.5u

* supplies and reference
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref vref iref 5u
cref iref 0 1p

* host signals, 1 kOhm and 1 ns edges
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren en_src en 1k
vclk clk_src 0 pulse(0 {vdd} {tframe/4} 1n 1n {tframe/2-1n} {tframe})
rclk clk_src clk_frame 1k
* both edges counted, raised with rst_n
vboth both_src 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rboth both_src both 1k
crst rst_n 0 5f
cen en 0 5f
cclk clk_frame 0 5f
cboth both 0 5f

xdut vdda 0 iref en pre sns_bp sns_mb clk1 clk2 clk3 clk4 clk5 sukcco_analog

* capsule at rest
rs sns_bp nbp 2k
cmem nbp nmem 0.8p
cp1 sns_bp 0 150f
rbond_mb sns_mb nmem 1
rbond_sub sns_mb nsub 1
cp2 nmem nsub 2p

* logic in icarus
cl1 clk1 0 10f
cl2 clk2 0 10f
cl3 clk3 0 10f
cl4 clk4 0 10f
cl5 clk5 0 10f
ain [clk_frame rst_n en both clk1 clk2 clk3 clk4 clk5]
+ [d_clk_frame d_rst_n d_en d_both d_clk1 d_clk2 d_clk3 d_clk4 d_clk5] to_logic
alogic [d_clk_frame d_rst_n d_en d_both d_clk1 d_clk2 d_clk3 d_clk4 d_clk5]
+ [d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_valid d_pre] sukcco_logic
aout [d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_valid d_pre]
+ [count7 count6 count5 count4 count3 count2 count1 count0 frame_valid pre_logic] to_analog
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model sukcco_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sukcco_frame_cosim.vvp"] delay=1n queue_size=4096

* pre-charge pulse from the logic, through a gate's output resistance
rpre pre_logic pre 1k

* ngspice lowers trtol to 1 in a deck with xspice devices, which doubles the time points, and xtrtol sets it back.
* the settling and count figures need the period to 0.1%, and reltol 1e-3 keeps it within 0.03% of a 1e-4 run.
.option xtrtol=7 reltol=1e-3

.tran 0.5n {tstop}

* supply current over the last 4 us, reference counted
.meas tran idd_avg avg i(vdda) from={tstop-4u} to={tstop}
.meas tran iref_avg avg i(vref) from={tstop-4u} to={tstop}
.meas tran idd_ua param='-(idd_avg+iref_avg)*1e6'
.meas tran pre_width trig v(pre) val={vdd/2} rise=1 targ v(pre) val={vdd/2} fall=1
.meas tran pre_width_ns param='pre_width*1e9'
.meas tran vring_v avg v(xdut.vring) from={tstop-4u} to={tstop}

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata whole.dat v(clk3) v(clk_frame) v(frame_valid) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
quit
.endc

.end
