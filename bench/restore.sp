sukcco restore: level restorer on plain and capsule phases, both edges, static current, power-down

.include ../ip/sukcco_restore.sp

.param vdd=1.2

* rails at the two ends of the corner's ring rail, told apart by the supply
.param rail_lo={vdd > 1.26 ? 0.42 : (vdd > 1.14 ? 0.55 : 0.66)}
.param rail_hi={vdd > 1.26 ? 0.66 : (vdd > 1.14 ? 0.74 : 0.82)}

* phase waveforms
.param thigh=31.25n tlow=66.7n
.param fhigh={1/thigh} flow={1/tlow}
.param edge=3n kick=0.6 kick_small=0.2
.param rise_short=9n rise_long=17n
.param start_5={rise_short-2.5n} start_10={rise_short-5n} start_20={rise_long-10n}
* the window spans 17 cycles at 32 MHz and 8 at 15 MHz
.param win_start=205n win_stop=738.6n
.csparam win_start={win_start}
.csparam win_stop={win_stop}
.csparam fhigh={fhigh}
.csparam flow={flow}

* delays are taken on one edge of each kind late in the window, from 2 ns before the edge starts
.param cycle_high=14 cycle_low=6
.param rise_p32={rise_short+cycle_high*thigh-2n} fall_p32={rise_p32+thigh/2}
.param rise_c5={start_5+cycle_high*thigh-2n} fall_c5={rise_c5+thigh/2}
.param rise_c10={start_10+cycle_high*thigh-2n} fall_c10={rise_c10+thigh/2}
.param rise_p15={rise_long+cycle_low*tlow-2n} fall_p15={rise_p15+tlow/2}
.param rise_c20={start_20+cycle_low*tlow-2n} fall_c20={rise_c20+tlow/2}

* power-down timing
.param tpd=200n tfall=200n

* supplies, one for each static and power-down case
vddp vdda_p 0 {vdd}
vddc10h vdda_c10h 0 {vdd}
vddsl vdda_sl 0 {vdd}
vddsh vdda_sh 0 {vdd}
vddslh vdda_slh 0 {vdd}
vddshh vdda_shh 0 {vdd}
vddpd vdda_pd 0 {vdd}
vrlo vring_lo 0 {rail_lo}
vrhi vring_hi 0 {rail_hi}
vrpd vring_pd 0 pwl(0 {rail_lo} {tpd} {rail_lo} {tpd+tfall} 0)

* plain phases, few-ns edges
* the phases are written as functions of time, because repeated pwl sources stalled the time step
.func cycle(t, start, period) {(t-start)/period - floor((t-start)/period)}
.func plain(t, period, rail) {rail*max(0, min(1, min(t/edge, (period/2+edge-t)/edge)))}
bp32l in_p32l 0 v=plain(cycle(time, rise_short, thigh)*thigh, thigh, rail_lo)
bp32h in_p32h 0 v=plain(cycle(time, rise_short, thigh)*thigh, thigh, rail_hi)
bp15l in_p15l 0 v=plain(cycle(time, rise_long, tlow)*tlow, tlow, rail_lo)
bp15h in_p15h 0 v=plain(cycle(time, rise_long, tlow)*tlow, tlow, rail_hi)

* capsule phases: kicked beyond the rails by the other phase, then slewed back by their own stage
.func capsule(t, period, ramp, rail, step) {t < 1n ? -step*t/1n : t < 1n+ramp ? -step+(rail+step)*(t-1n)/ramp :
+ t < period/2 ? rail : t < period/2+1n ? rail+step*(t-period/2)/1n :
+ t < period/2+1n+ramp ? rail+step-(rail+step)*(t-period/2-1n)/ramp : 0}
bc5l in_c5l 0 v=capsule(cycle(time, start_5, thigh)*thigh, thigh, 5n, rail_lo, kick)
bc5h in_c5h 0 v=capsule(cycle(time, start_5, thigh)*thigh, thigh, 5n, rail_hi, kick)
bc10l in_c10l 0 v=capsule(cycle(time, start_10, thigh)*thigh, thigh, 10n, rail_lo, kick)
bc10h in_c10h 0 v=capsule(cycle(time, start_10, thigh)*thigh, thigh, 10n, rail_hi, kick)
bc20l in_c20l 0 v=capsule(cycle(time, start_20, tlow)*tlow, tlow, 20n, rail_lo, kick)
bc20h in_c20h 0 v=capsule(cycle(time, start_20, tlow)*tlow, tlow, 20n, rail_hi, kick)
bk20l in_k20l 0 v=capsule(cycle(time, start_20, tlow)*tlow, tlow, 20n, rail_lo, kick_small)
bk20h in_k20h 0 v=capsule(cycle(time, start_20, tlow)*tlow, tlow, 20n, rail_hi, kick_small)

* one slow triangle for the trip point, 100 ns each way
vtl in_tl 0 pwl(0 0 300n 0 400n {rail_lo} 500n {rail_lo} 600n 0)
vth in_th 0 pwl(0 0 300n 0 400n {rail_hi} 500n {rail_hi} 600n 0)

* inputs held after one pulse, so the latches are set by a transient and not by the operating point
vsl in_sl 0 pwl(0 0 30n 0 33n {rail_lo} 80n {rail_lo} 83n 0)
vsh in_sh 0 pwl(0 0 30n 0 33n {rail_lo} 80n {rail_lo} 83n 0 130n 0 133n {rail_lo})
vslh in_slh 0 pwl(0 0 30n 0 33n {rail_hi} 80n {rail_hi} 83n 0)
vshh in_shh 0 pwl(0 0 30n 0 33n {rail_hi} 80n {rail_hi} 83n 0 130n 0 133n {rail_hi})

* power-down entered with the phase low and with it high, the high phase falling with the rail
vdl in_dl 0 pwl(0 0 30n 0 33n {rail_lo} 80n {rail_lo} 83n 0)
vdh in_dh 0 pwl(0 0 30n 0 33n {rail_lo} {tpd} {rail_lo} {tpd+tfall} 0)

* load on the ring phase, charge over one rising and one falling edge
vcin in_cin 0 pwl(0 0 100n 0 103n {rail_lo} 150n {rail_lo} 153n 0)

* restorers, 10 fF logic input each
xp32l vdda_p vring_lo 0 in_p32l out_p32l sukcco_restore
xp32h vdda_p vring_hi 0 in_p32h out_p32h sukcco_restore
xp15l vdda_p vring_lo 0 in_p15l out_p15l sukcco_restore
xp15h vdda_p vring_hi 0 in_p15h out_p15h sukcco_restore
xc5l vdda_p vring_lo 0 in_c5l out_c5l sukcco_restore
xc5h vdda_p vring_hi 0 in_c5h out_c5h sukcco_restore
xc10l vdda_p vring_lo 0 in_c10l out_c10l sukcco_restore
xc10h vdda_c10h vring_hi 0 in_c10h out_c10h sukcco_restore
xc20l vdda_p vring_lo 0 in_c20l out_c20l sukcco_restore
xc20h vdda_p vring_hi 0 in_c20h out_c20h sukcco_restore
xk20l vdda_p vring_lo 0 in_k20l out_k20l sukcco_restore
xk20h vdda_p vring_hi 0 in_k20h out_k20h sukcco_restore
xtl vdda_p vring_lo 0 in_tl out_tl sukcco_restore
xth vdda_p vring_hi 0 in_th out_th sukcco_restore
xsl vdda_sl vring_lo 0 in_sl out_sl sukcco_restore
xsh vdda_sh vring_lo 0 in_sh out_sh sukcco_restore
xslh vdda_slh vring_hi 0 in_slh out_slh sukcco_restore
xshh vdda_shh vring_hi 0 in_shh out_shh sukcco_restore
xdl vdda_pd vring_pd 0 in_dl out_dl sukcco_restore
xdh vdda_pd vring_pd 0 in_dh out_dh sukcco_restore
xcin vdda_p vring_lo 0 in_cin out_cin sukcco_restore
cp32l out_p32l 0 10f
cp32h out_p32h 0 10f
cp15l out_p15l 0 10f
cp15h out_p15h 0 10f
cc5l out_c5l 0 10f
cc5h out_c5h 0 10f
cc10l out_c10l 0 10f
cc10h out_c10h 0 10f
cc20l out_c20l 0 10f
cc20h out_c20h 0 10f
ck20l out_k20l 0 10f
ck20h out_k20h 0 10f
ctl out_tl 0 10f
cth out_th 0 10f
csl out_sl 0 10f
csh out_sh 0 10f
cslh out_slh 0 10f
cshh out_shh 0 10f
cdl out_dl 0 10f
cdh out_dh 0 10f
ccin out_cin 0 10f

.tran 50p 745n

* static supply current, vring up
.meas tran isl avg i(vddsl) from=400n to=740n
.meas tran ish avg i(vddsh) from=400n to=740n
.meas tran islh avg i(vddslh) from=400n to=740n
.meas tran ishh avg i(vddshh) from=400n to=740n
.meas tran istatic_low_na param='-min(isl, islh)*1e9'
.meas tran istatic_high_na param='-min(ish, ishh)*1e9'
.meas tran istatic_na param='max(istatic_low_na, istatic_high_na)'

* running supply current, 32 MHz capsule phase at the high rail
.meas tran irun avg i(vddc10h) from={win_start} to={win_stop}
.meas tran irun_ua param='-irun*1e6'

* delays from the input's mid-rail to the output's
.meas tran rp32l trig v(in_p32l) val={rail_lo/2} td={rise_p32} rise=1 targ v(out_p32l) val={vdd/2} td={rise_p32} rise=1
.meas tran fp32l trig v(in_p32l) val={rail_lo/2} td={fall_p32} fall=1 targ v(out_p32l) val={vdd/2} td={fall_p32} fall=1
.meas tran rp32h trig v(in_p32h) val={rail_hi/2} td={rise_p32} rise=1 targ v(out_p32h) val={vdd/2} td={rise_p32} rise=1
.meas tran fp32h trig v(in_p32h) val={rail_hi/2} td={fall_p32} fall=1 targ v(out_p32h) val={vdd/2} td={fall_p32} fall=1
.meas tran rp15l trig v(in_p15l) val={rail_lo/2} td={rise_p15} rise=1 targ v(out_p15l) val={vdd/2} td={rise_p15} rise=1
.meas tran fp15l trig v(in_p15l) val={rail_lo/2} td={fall_p15} fall=1 targ v(out_p15l) val={vdd/2} td={fall_p15} fall=1
.meas tran rp15h trig v(in_p15h) val={rail_hi/2} td={rise_p15} rise=1 targ v(out_p15h) val={vdd/2} td={rise_p15} rise=1
.meas tran fp15h trig v(in_p15h) val={rail_hi/2} td={fall_p15} fall=1 targ v(out_p15h) val={vdd/2} td={fall_p15} fall=1
.meas tran rc5l trig v(in_c5l) val={rail_lo/2} td={rise_c5} rise=1 targ v(out_c5l) val={vdd/2} td={rise_c5} rise=1
.meas tran fc5l trig v(in_c5l) val={rail_lo/2} td={fall_c5} fall=1 targ v(out_c5l) val={vdd/2} td={fall_c5} fall=1
.meas tran rc5h trig v(in_c5h) val={rail_hi/2} td={rise_c5} rise=1 targ v(out_c5h) val={vdd/2} td={rise_c5} rise=1
.meas tran fc5h trig v(in_c5h) val={rail_hi/2} td={fall_c5} fall=1 targ v(out_c5h) val={vdd/2} td={fall_c5} fall=1
.meas tran rc10l trig v(in_c10l) val={rail_lo/2} td={rise_c10} rise=1 targ v(out_c10l) val={vdd/2} td={rise_c10} rise=1
.meas tran fc10l trig v(in_c10l) val={rail_lo/2} td={fall_c10} fall=1 targ v(out_c10l) val={vdd/2} td={fall_c10} fall=1
.meas tran rc10h trig v(in_c10h) val={rail_hi/2} td={rise_c10} rise=1 targ v(out_c10h) val={vdd/2} td={rise_c10} rise=1
.meas tran fc10h trig v(in_c10h) val={rail_hi/2} td={fall_c10} fall=1 targ v(out_c10h) val={vdd/2} td={fall_c10} fall=1
.meas tran rc20l trig v(in_c20l) val={rail_lo/2} td={rise_c20} rise=1 targ v(out_c20l) val={vdd/2} td={rise_c20} rise=1
.meas tran fc20l trig v(in_c20l) val={rail_lo/2} td={fall_c20} fall=1 targ v(out_c20l) val={vdd/2} td={fall_c20} fall=1
.meas tran rc20h trig v(in_c20h) val={rail_hi/2} td={rise_c20} rise=1 targ v(out_c20h) val={vdd/2} td={rise_c20} rise=1
.meas tran fc20h trig v(in_c20h) val={rail_hi/2} td={fall_c20} fall=1 targ v(out_c20h) val={vdd/2} td={fall_c20} fall=1
.meas tran rk20l trig v(in_k20l) val={rail_lo/2} td={rise_c20} rise=1 targ v(out_k20l) val={vdd/2} td={rise_c20} rise=1
.meas tran fk20l trig v(in_k20l) val={rail_lo/2} td={fall_c20} fall=1 targ v(out_k20l) val={vdd/2} td={fall_c20} fall=1
.meas tran rk20h trig v(in_k20h) val={rail_hi/2} td={rise_c20} rise=1 targ v(out_k20h) val={vdd/2} td={rise_c20} rise=1
.meas tran fk20h trig v(in_k20h) val={rail_hi/2} td={fall_c20} fall=1 targ v(out_k20h) val={vdd/2} td={fall_c20} fall=1
.meas tran delay_ns param='max(max(max(max(rp32l, fp32l), max(rp32h, fp32h)), max(max(rp15l, fp15l), max(rp15h, fp15h))),
+ max(max(max(max(rc5l, fc5l), max(rc5h, fc5h)), max(max(rc10l, fc10l), max(rc10h, fc10h))),
+ max(max(max(rc20l, fc20l), max(rc20h, fc20h)), max(max(rk20l, fk20l), max(rk20h, fk20h)))))*1e9'

* rising less falling delay of each phase, largest magnitude
.meas tran skew_plain_ns param='max(max(abs(rp32l-fp32l), abs(rp32h-fp32h)), max(abs(rp15l-fp15l), abs(rp15h-fp15h)))*1e9'
.meas tran skew_capsule_ns param='max(max(max(abs(rc5l-fc5l), abs(rc5h-fc5h)), max(abs(rc10l-fc10l), abs(rc10h-fc10h))),
+ max(max(abs(rc20l-fc20l), abs(rc20h-fc20h)), max(abs(rk20l-fk20l), abs(rk20h-fk20h))))*1e9'
.meas tran skew_ns param='max(skew_plain_ns, skew_capsule_ns)'

* capsule less plain delay of the same edge, rail and rate, largest magnitude
.meas tran capsule_rise_ns param='max(max(max(abs(rc5l-rp32l), abs(rc5h-rp32h)), max(abs(rc10l-rp32l), abs(rc10h-rp32h))),
+ max(max(abs(rc20l-rp15l), abs(rc20h-rp15h)), max(abs(rk20l-rp15l), abs(rk20h-rp15h))))*1e9'
.meas tran capsule_fall_ns param='max(max(max(abs(fc5l-fp32l), abs(fc5h-fp32h)), max(abs(fc10l-fp32l), abs(fc10h-fp32h))),
+ max(max(abs(fc20l-fp15l), abs(fc20h-fp15h)), max(abs(fk20l-fp15l), abs(fk20h-fp15h))))*1e9'
.meas tran capsule_diff_ns param='max(capsule_rise_ns, capsule_fall_ns)'

* trip point from the slow triangle, as the input offset that splits its two delays
.meas tran rtl trig v(in_tl) val={rail_lo/2} rise=1 targ v(out_tl) val={vdd/2} rise=1
.meas tran ftl trig v(in_tl) val={rail_lo/2} fall=1 targ v(out_tl) val={vdd/2} fall=1
.meas tran rth trig v(in_th) val={rail_hi/2} rise=1 targ v(out_th) val={vdd/2} rise=1
.meas tran fth trig v(in_th) val={rail_hi/2} fall=1 targ v(out_th) val={vdd/2} fall=1
.meas tran trip_lo_mv param='(rtl-ftl)/2*rail_lo/100n*1e3'
.meas tran trip_hi_mv param='(rth-fth)/2*rail_hi/100n*1e3'
.meas tran trip_mv param='max(abs(trip_lo_mv), abs(trip_hi_mv))'

* input charge over one edge of each kind, as a capacitance at the low rail
.meas tran qrise integ i(vcin) from=99n to=130n
.meas tran qfall integ i(vcin) from=149n to=180n
.meas tran cin_ff param='max(abs(qrise), abs(qfall))/rail_lo*1e15'

* power-down, rail at vss: supply current, and each output at a rail
.meas tran ipd avg i(vddpd) from=500n to=745n
.meas tran ipd_na param='-ipd*1e9/2'
.meas tran pd_out_low_v find v(out_dl) at=745n
.meas tran pd_out_high_v find v(out_dh) at=745n
.meas tran pd_float_v param='max(min(abs(pd_out_low_v), abs(vdd-pd_out_low_v)), min(abs(pd_out_high_v), abs(vdd-pd_out_high_v)))'

.control
set num_threads=1
run

* edges in the window at 20, 50 and 80% of the supply, each way
* a missing or extra edge changes every count, a runt changes one level's counts
let count = length(time)
let steps = count - 1
let inside = (time gt win_start) and (time lt win_stop)
let gate = inside[1,count-1]
let expect_high = floor((win_stop - win_start)*fhigh + 0.5)
let expect_low = floor((win_stop - win_start)*flow + 0.5)
let vsupply = mean(v(vdda_p))
let edge_error = 0
let edges_rise = 0
let edges_fall = 0
let expect = expect_high
foreach name p32l p32h c5l c5h c10l c10h
  let out = v(out_$name)
  foreach level 0.2 0.5 0.8
    let above = out gt $level*vsupply
    let up = floor(mean(gate*above[1,count-1]*not(above[0,count-2]))*steps + 0.5)
    let down = floor(mean(gate*above[0,count-2]*not(above[1,count-1]))*steps + 0.5)
    let edge_error = edge_error + abs(up - expect) + abs(down - expect)
    if $level eq 0.5
      let edges_rise = edges_rise + up
      let edges_fall = edges_fall + down
    end
  end
end
let expect = expect_low
foreach name p15l p15h c20l c20h k20l k20h
  let out = v(out_$name)
  foreach level 0.2 0.5 0.8
    let above = out gt $level*vsupply
    let up = floor(mean(gate*above[1,count-1]*not(above[0,count-2]))*steps + 0.5)
    let down = floor(mean(gate*above[0,count-2]*not(above[1,count-1]))*steps + 0.5)
    let edge_error = edge_error + abs(up - expect) + abs(down - expect)
    if $level eq 0.5
      let edges_rise = edges_rise + up
      let edges_fall = edges_fall + down
    end
  end
end
let edges_expect = 6*expect_high + 6*expect_low
print edges_expect edges_rise edges_fall edge_error

* stop here, or batch mode runs the .tran card a second time
quit
.endc

.end
