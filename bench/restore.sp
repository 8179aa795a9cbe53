sukcco_restore unit bench
.include ../ip/sukcco_restore.sp
.lib cornerMOSlv.lib mos_tt
.option method=gear reltol=1e-4

.param vdd=1.2
.param vring=0.7
.param freq=15e6
.param period={1/freq}
.param half={period/2}
.param edge=3n
.param lead=6n
.param tpd=100n
.csparam freq={freq}
.csparam win_start={2.25*period}
.csparam win_stop={13.25*period}

* supplies, one set per restorer
vddp vdda_p 0 {vdd}
vddh vdda_h 0 {vdd}
vddd vdda_d 0 {vdd}
vrp vring_p 0 {vring}
vrh vring_h 0 {vring}
vrd vring_d 0 pwl(0 {vring} {tpd} {vring} {tpd+20n} 0)

* plain phase
vsp src_p 0 pwl(0 0 {half-edge} 0 {half} {vring} {period-edge} {vring} {period} 0) r=0
rsp src_p in_p 1k
xp vdda_p vring_p 0 in_p out_p sukcco_restore
cp out_p 0 10f

* capsule phase, clamped pre-shoots one stage ahead of each edge
vsh src_h 0 pwl(0 0
+ {half-edge-lead} 0 {half-edge-lead+2n} -0.6 {half-edge-lead+5n} -0.3 {half-edge} -0.3 {half} {vring}
+ {period-edge-lead} {vring} {period-edge-lead+2n} {vring+0.6} {period-edge-lead+5n} {vring+0.3}
+ {period-edge} {vring+0.3} {period} 0) r=0
rsh src_h in_h 1k
xh vdda_h vring_h 0 in_h out_h sukcco_restore
ch out_h 0 10f

* power-down entered with the phase high
vsd src_d 0 pwl(0 0 {half-edge} 0 {half} {vring} {tpd} {vring} {tpd+20n} 0)
rsd src_d in_d 1k
xd vdda_d vring_d 0 in_d out_d sukcco_restore
cd out_d 0 10f

.tran 20p {14*period}

* supply current per restorer
.meas tran ivdd_plain avg i(vddp) from={2*period} to={13*period}
.meas tran ivdd_ph2 avg i(vddh) from={2*period} to={13*period}
.meas tran ivring_plain avg i(vrp) from={2*period} to={13*period}
.meas tran ivring_ph2 avg i(vrh) from={2*period} to={13*period}
.meas tran irest_plain_ua param='-ivdd_plain*1e6'
.meas tran irest_ph2_ua param='-ivdd_ph2*1e6'
.meas tran irest_ua param='max(irest_plain_ua, irest_ph2_ua)'
.meas tran iring_ua param='max(-ivring_plain, -ivring_ph2)*1e6'

* delay and duty cycle
.meas tran tdelay_plain trig v(in_p) val={vring/2} td={10.25*period} rise=1
+ targ v(out_p) val={vdd/2} td={10.25*period} rise=1
.meas tran tdelay_ph2 trig v(in_h) val={vring/2} td={10.25*period} rise=1
+ targ v(out_h) val={vdd/2} td={10.25*period} rise=1
.meas tran delay_ns param='max(tdelay_plain, tdelay_ph2)*1e9'
.meas tran trise1 when v(out_p)={vdd/2} td={10.25*period} rise=1
.meas tran tfall1 when v(out_p)={vdd/2} td={10.25*period} fall=1
.meas tran trise2 when v(out_p)={vdd/2} td={10.25*period} rise=2
.meas tran duty_pct param='(tfall1-trise1)/(trise2-trise1)*100'

* input charge over one rising edge
.meas tran qin integ i(vsp) from={10*period+half-edge-1n} to={10*period+1.5*half}
.meas tran cin_ff param='abs(qin)/vring*1e15'

* power-down
.meas tran ivdd_pd avg i(vddd) from={9*period} to={14*period}
.meas tran irest_pd_na param='-ivdd_pd*1e9'
.meas tran out_pd_v find v(out_d) at={13.5*period}

.control
set num_threads=1
run

* rising edges in the window, at mid-swing and at 20% and 80%
let vsupply = mean(v(vdda_p))
let inside = (time gt win_start) and (time lt win_stop)
let count = length(time)
let edges_expect = floor((win_stop - win_start)*freq + 0.5)
let mid_plain = v(out_p) gt 0.5*vsupply
let low_plain = v(out_p) gt 0.2*vsupply
let high_plain = v(out_p) gt 0.8*vsupply
let mid_ph2 = v(out_h) gt 0.5*vsupply
let low_ph2 = v(out_h) gt 0.2*vsupply
let high_ph2 = v(out_h) gt 0.8*vsupply
let gate = inside[1,count-1]
let rise_mid_plain = gate * mid_plain[1,count-1] * not(mid_plain[0,count-2])
let rise_low_plain = gate * low_plain[1,count-1] * not(low_plain[0,count-2])
let rise_high_plain = gate * high_plain[1,count-1] * not(high_plain[0,count-2])
let rise_mid_ph2 = gate * mid_ph2[1,count-1] * not(mid_ph2[0,count-2])
let rise_low_ph2 = gate * low_ph2[1,count-1] * not(low_ph2[0,count-2])
let rise_high_ph2 = gate * high_ph2[1,count-1] * not(high_ph2[0,count-2])
let steps = count - 1
let edges_plain = floor(mean(rise_mid_plain)*steps + 0.5)
let edges_ph2 = floor(mean(rise_mid_ph2)*steps + 0.5)
let runts_plain = floor(mean(rise_low_plain - rise_high_plain)*steps + 0.5)
let runts_ph2 = floor(mean(rise_low_ph2 - rise_high_ph2)*steps + 0.5)
print edges_expect edges_plain edges_ph2 runts_plain runts_ph2

* stop here, or batch mode runs the .tran card a second time
quit
.endc

.end
