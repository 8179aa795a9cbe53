sukcco restore: level restorer on plain and capsule phases, static current, power-down

.include ../ip/sukcco_restore.sp

.param vdd=1.2

* rails at the two ends of the corner's ring rail, told apart by the supply
.param rail_lo={vdd > 1.26 ? 0.42 : (vdd > 1.14 ? 0.60 : 0.66)}
.param rail_hi={vdd > 1.26 ? 0.66 : (vdd > 1.14 ? 0.72 : 0.82)}

* phase waveforms
.param thigh=35.7n tlow=66.7n
.param fhigh={1/thigh} flow={1/tlow}
.param edge=3n kick=0.6
.param ramp_short=10n ramp_long=20n
.param rise_short=9n rise_long=17n
.param start_short={rise_short-ramp_short/2} start_long={rise_long-ramp_long/2}
.param win_start=205n win_stop=1205n
.csparam win_start={win_start}
.csparam win_stop={win_stop}
.csparam fhigh={fhigh}
.csparam flow={flow}

* power-down timing
.param tpd=300n tfall=300n

* supplies
vddp28l vdda_p28l 0 {vdd}
vddh28l vdda_h28l 0 {vdd}
vddp15l vdda_p15l 0 {vdd}
vddh15l vdda_h15l 0 {vdd}
vddp28h vdda_p28h 0 {vdd}
vddh28h vdda_h28h 0 {vdd}
vddp15h vdda_p15h 0 {vdd}
vddh15h vdda_h15h 0 {vdd}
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
bp28l in_p28l 0 v=plain(cycle(time, rise_short, thigh)*thigh, thigh, rail_lo)
bp15l in_p15l 0 v=plain(cycle(time, rise_long, tlow)*tlow, tlow, rail_lo)
bp28h in_p28h 0 v=plain(cycle(time, rise_short, thigh)*thigh, thigh, rail_hi)
bp15h in_p15h 0 v=plain(cycle(time, rise_long, tlow)*tlow, tlow, rail_hi)

* capsule phase: kicked beyond the rails by the other phase, then slewed back by its own stage
.func capsule(t, period, ramp, rail) {t < 1n ? -kick*t/1n : t < 1n+ramp ? -kick+(rail+kick)*(t-1n)/ramp :
+ t < period/2 ? rail : t < period/2+1n ? rail+kick*(t-period/2)/1n :
+ t < period/2+1n+ramp ? rail+kick-(rail+kick)*(t-period/2-1n)/ramp : 0}
bh28l in_h28l 0 v=capsule(cycle(time, start_short, thigh)*thigh, thigh, ramp_short, rail_lo)
bh15l in_h15l 0 v=capsule(cycle(time, start_long, tlow)*tlow, tlow, ramp_long, rail_lo)
bh28h in_h28h 0 v=capsule(cycle(time, start_short, thigh)*thigh, thigh, ramp_short, rail_hi)
bh15h in_h15h 0 v=capsule(cycle(time, start_long, tlow)*tlow, tlow, ramp_long, rail_hi)

* inputs held after one pulse, so the latch is set by a transient and not by the operating point
vsl in_sl 0 pwl(0 0 30n 0 33n {rail_lo} 80n {rail_lo} 83n 0)
vsh in_sh 0 pwl(0 0 30n 0 33n {rail_lo} 80n {rail_lo} 83n 0 130n 0 133n {rail_lo})
vslh in_slh 0 pwl(0 0 30n 0 33n {rail_hi} 80n {rail_hi} 83n 0)
vshh in_shh 0 pwl(0 0 30n 0 33n {rail_hi} 80n {rail_hi} 83n 0 130n 0 133n {rail_hi})

* power-down entered with the phase low and with it high, the high phase falling with the rail
vdl in_dl 0 pwl(0 0 30n 0 33n {rail_lo} 80n {rail_lo} 83n 0)
vdh in_dh 0 pwl(0 0 30n 0 33n {rail_lo} {tpd} {rail_lo} {tpd+tfall} 0)

* load on the ring phase, charge over one rising edge
vcin in_cin 0 pwl(0 0 100n 0 103n {rail_lo} 150n {rail_lo} 153n 0)

* restorers, 10 fF logic input each
xp28l vdda_p28l vring_lo 0 in_p28l out_p28l sukcco_restore
xh28l vdda_h28l vring_lo 0 in_h28l out_h28l sukcco_restore
xp15l vdda_p15l vring_lo 0 in_p15l out_p15l sukcco_restore
xh15l vdda_h15l vring_lo 0 in_h15l out_h15l sukcco_restore
xp28h vdda_p28h vring_hi 0 in_p28h out_p28h sukcco_restore
xh28h vdda_h28h vring_hi 0 in_h28h out_h28h sukcco_restore
xp15h vdda_p15h vring_hi 0 in_p15h out_p15h sukcco_restore
xh15h vdda_h15h vring_hi 0 in_h15h out_h15h sukcco_restore
xsl vdda_sl vring_lo 0 in_sl out_sl sukcco_restore
xsh vdda_sh vring_lo 0 in_sh out_sh sukcco_restore
xslh vdda_slh vring_hi 0 in_slh out_slh sukcco_restore
xshh vdda_shh vring_hi 0 in_shh out_shh sukcco_restore
xdl vdda_pd vring_pd 0 in_dl out_dl sukcco_restore
xdh vdda_pd vring_pd 0 in_dh out_dh sukcco_restore
xcin vdda_p28l vring_lo 0 in_cin out_cin sukcco_restore
cp28l out_p28l 0 10f
ch28l out_h28l 0 10f
cp15l out_p15l 0 10f
ch15l out_h15l 0 10f
cp28h out_p28h 0 10f
ch28h out_h28h 0 10f
cp15h out_p15h 0 10f
ch15h out_h15h 0 10f
csl out_sl 0 10f
csh out_sh 0 10f
cslh out_slh 0 10f
cshh out_shh 0 10f
cdl out_dl 0 10f
cdh out_dh 0 10f
ccin out_cin 0 10f

.tran 50p 1260n

* static supply current, vring up
.meas tran isl avg i(vddsl) from=600n to=1200n
.meas tran ish avg i(vddsh) from=600n to=1200n
.meas tran islh avg i(vddslh) from=600n to=1200n
.meas tran ishh avg i(vddshh) from=600n to=1200n
.meas tran istatic_low_na param='-min(isl, islh)*1e9'
.meas tran istatic_high_na param='-min(ish, ishh)*1e9'
.meas tran istatic_na param='max(istatic_low_na, istatic_high_na)'

* running supply current, 28 MHz capsule phase at the high rail
.meas tran irun avg i(vddh28h) from={win_start} to={win_stop}
.meas tran irun_ua param='-irun*1e6'

* delay from the input's mid-rail to the output's, one rising edge late in the window
.meas tran tdp28l trig v(in_p28l) val={rail_lo/2} td=900n rise=1 targ v(out_p28l) val={vdd/2} td=900n rise=1
.meas tran tdh28l trig v(in_h28l) val={rail_lo/2} td=900n rise=1 targ v(out_h28l) val={vdd/2} td=900n rise=1
.meas tran tdp15l trig v(in_p15l) val={rail_lo/2} td=900n rise=1 targ v(out_p15l) val={vdd/2} td=900n rise=1
.meas tran tdh15l trig v(in_h15l) val={rail_lo/2} td=900n rise=1 targ v(out_h15l) val={vdd/2} td=900n rise=1
.meas tran tdp28h trig v(in_p28h) val={rail_hi/2} td=900n rise=1 targ v(out_p28h) val={vdd/2} td=900n rise=1
.meas tran tdh28h trig v(in_h28h) val={rail_hi/2} td=900n rise=1 targ v(out_h28h) val={vdd/2} td=900n rise=1
.meas tran tdp15h trig v(in_p15h) val={rail_hi/2} td=900n rise=1 targ v(out_p15h) val={vdd/2} td=900n rise=1
.meas tran tdh15h trig v(in_h15h) val={rail_hi/2} td=900n rise=1 targ v(out_h15h) val={vdd/2} td=900n rise=1
.meas tran delay_ns param='max(max(max(tdp28l, tdh28l), max(tdp15l, tdh15l)), max(max(tdp28h, tdh28h), max(tdp15h, tdh15h)))*1e9'
.meas tran delay_diff_ns param='max(max(abs(tdh28l-tdp28l), abs(tdh15l-tdp15l)), max(abs(tdh28h-tdp28h), abs(tdh15h-tdp15h)))*1e9'

* input capacitance
.meas tran qin integ i(vcin) from=99n to=130n
.meas tran cin_ff param='abs(qin)/rail_lo*1e15'

* power-down, rail at vss
.meas tran ipd avg i(vddpd) from=900n to=1250n
.meas tran ipd_na param='-ipd*1e9/2'
.meas tran pd_out_low_v find v(out_dl) at=1250n
.meas tran pd_out_high_v find v(out_dh) at=1250n

.control
set num_threads=1
run

* rising edges in the window at mid-swing, and crossings of 20% and 80% for runts
let count = length(time)
let steps = count - 1
let inside = (time gt win_start) and (time lt win_stop)
let gate = inside[1,count-1]
let expect_high = floor((win_stop - win_start)*fhigh + 0.5)
let expect_low = floor((win_stop - win_start)*flow + 0.5)
let vsupply = mean(v(vdda_sl))
foreach name p28l p28h h28l h28h
  let out = v(out_$name)
  let mid = out gt 0.5*vsupply
  let low = out gt 0.2*vsupply
  let high = out gt 0.8*vsupply
  let edges_$name = floor(mean(gate*mid[1,count-1]*not(mid[0,count-2]))*steps + 0.5)
  let crossings_low = floor(mean(gate*low[1,count-1]*not(low[0,count-2]))*steps + 0.5)
  let crossings_high = floor(mean(gate*high[1,count-1]*not(high[0,count-2]))*steps + 0.5)
  let runts_$name = abs(crossings_low - edges_$name) + abs(crossings_high - edges_$name)
  let error_$name = abs(edges_$name - expect_high) + runts_$name
end
foreach name p15l p15h h15l h15h
  let out = v(out_$name)
  let mid = out gt 0.5*vsupply
  let low = out gt 0.2*vsupply
  let high = out gt 0.8*vsupply
  let edges_$name = floor(mean(gate*mid[1,count-1]*not(mid[0,count-2]))*steps + 0.5)
  let crossings_low = floor(mean(gate*low[1,count-1]*not(low[0,count-2]))*steps + 0.5)
  let crossings_high = floor(mean(gate*high[1,count-1]*not(high[0,count-2]))*steps + 0.5)
  let runts_$name = abs(crossings_low - edges_$name) + abs(crossings_high - edges_$name)
  let error_$name = abs(edges_$name - expect_low) + runts_$name
end
let edges_plain = edges_p28l + edges_p28h + edges_p15l + edges_p15h
let edges_ph2 = edges_h28l + edges_h28h + edges_h15l + edges_h15h
let runts_plain = runts_p28l + runts_p28h + runts_p15l + runts_p15h
let runts_ph2 = runts_h28l + runts_h28h + runts_h15l + runts_h15h
let edge_error = error_p28l + error_p28h + error_p15l + error_p15h + error_h28l + error_h28h + error_h15l + error_h15h
let edges_expect = 2*expect_high + 2*expect_low
print edges_expect edges_plain edges_ph2 runts_plain runts_ph2 edge_error

* stop here, or batch mode runs the .tran card a second time
quit
.endc

.end
