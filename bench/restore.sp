sukcco restore: level restorer on plain and capsule phases, static current, power-down

.include ../ip/sukcco_restore.sp

.param vdd=1.2

* rails at the two ends of the corner's ring rail, told apart by the supply
.param rail_lo={vdd > 1.26 ? 0.42 : (vdd > 1.14 ? 0.60 : 0.66)}
.param rail_hi={vdd > 1.26 ? 0.66 : (vdd > 1.14 ? 0.72 : 0.82)}

* phase waveforms
.param thigh=31.25n tlow=66.7n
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
vddp32l vdda_p32l 0 {vdd}
vddh32l vdda_h32l 0 {vdd}
vddp15l vdda_p15l 0 {vdd}
vddh15l vdda_h15l 0 {vdd}
vddp32h vdda_p32h 0 {vdd}
vddh32h vdda_h32h 0 {vdd}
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
bp32l in_p32l 0 v=plain(cycle(time, rise_short, thigh)*thigh, thigh, rail_lo)
bp15l in_p15l 0 v=plain(cycle(time, rise_long, tlow)*tlow, tlow, rail_lo)
bp32h in_p32h 0 v=plain(cycle(time, rise_short, thigh)*thigh, thigh, rail_hi)
bp15h in_p15h 0 v=plain(cycle(time, rise_long, tlow)*tlow, tlow, rail_hi)

* capsule phase: kicked beyond the rails by the other phase, then slewed back by its own stage
.func capsule(t, period, ramp, rail) {t < 1n ? -kick*t/1n : t < 1n+ramp ? -kick+(rail+kick)*(t-1n)/ramp :
+ t < period/2 ? rail : t < period/2+1n ? rail+kick*(t-period/2)/1n :
+ t < period/2+1n+ramp ? rail+kick-(rail+kick)*(t-period/2-1n)/ramp : 0}
bh32l in_h32l 0 v=capsule(cycle(time, start_short, thigh)*thigh, thigh, ramp_short, rail_lo)
bh15l in_h15l 0 v=capsule(cycle(time, start_long, tlow)*tlow, tlow, ramp_long, rail_lo)
bh32h in_h32h 0 v=capsule(cycle(time, start_short, thigh)*thigh, thigh, ramp_short, rail_hi)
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
xp32l vdda_p32l vring_lo 0 in_p32l out_p32l sukcco_restore
xh32l vdda_h32l vring_lo 0 in_h32l out_h32l sukcco_restore
xp15l vdda_p15l vring_lo 0 in_p15l out_p15l sukcco_restore
xh15l vdda_h15l vring_lo 0 in_h15l out_h15l sukcco_restore
xp32h vdda_p32h vring_hi 0 in_p32h out_p32h sukcco_restore
xh32h vdda_h32h vring_hi 0 in_h32h out_h32h sukcco_restore
xp15h vdda_p15h vring_hi 0 in_p15h out_p15h sukcco_restore
xh15h vdda_h15h vring_hi 0 in_h15h out_h15h sukcco_restore
xsl vdda_sl vring_lo 0 in_sl out_sl sukcco_restore
xsh vdda_sh vring_lo 0 in_sh out_sh sukcco_restore
xslh vdda_slh vring_hi 0 in_slh out_slh sukcco_restore
xshh vdda_shh vring_hi 0 in_shh out_shh sukcco_restore
xdl vdda_pd vring_pd 0 in_dl out_dl sukcco_restore
xdh vdda_pd vring_pd 0 in_dh out_dh sukcco_restore
xcin vdda_p32l vring_lo 0 in_cin out_cin sukcco_restore
cp32l out_p32l 0 10f
ch32l out_h32l 0 10f
cp15l out_p15l 0 10f
ch15l out_h15l 0 10f
cp32h out_p32h 0 10f
ch32h out_h32h 0 10f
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

* running supply current, 32 MHz capsule phase at the high rail
.meas tran irun avg i(vddh32h) from={win_start} to={win_stop}
.meas tran irun_ua param='-irun*1e6'

* delay from the input's mid-rail to the output's, one rising edge late in the window
.meas tran tdp32l trig v(in_p32l) val={rail_lo/2} td=900n rise=1 targ v(out_p32l) val={vdd/2} td=900n rise=1
.meas tran tdh32l trig v(in_h32l) val={rail_lo/2} td=900n rise=1 targ v(out_h32l) val={vdd/2} td=900n rise=1
.meas tran tdp15l trig v(in_p15l) val={rail_lo/2} td=900n rise=1 targ v(out_p15l) val={vdd/2} td=900n rise=1
.meas tran tdh15l trig v(in_h15l) val={rail_lo/2} td=900n rise=1 targ v(out_h15l) val={vdd/2} td=900n rise=1
.meas tran tdp32h trig v(in_p32h) val={rail_hi/2} td=900n rise=1 targ v(out_p32h) val={vdd/2} td=900n rise=1
.meas tran tdh32h trig v(in_h32h) val={rail_hi/2} td=900n rise=1 targ v(out_h32h) val={vdd/2} td=900n rise=1
.meas tran tdp15h trig v(in_p15h) val={rail_hi/2} td=900n rise=1 targ v(out_p15h) val={vdd/2} td=900n rise=1
.meas tran tdh15h trig v(in_h15h) val={rail_hi/2} td=900n rise=1 targ v(out_h15h) val={vdd/2} td=900n rise=1
.meas tran delay_ns param='max(max(max(tdp32l, tdh32l), max(tdp15l, tdh15l)), max(max(tdp32h, tdh32h), max(tdp15h, tdh15h)))*1e9'
.meas tran delay_diff_ns param='max(max(abs(tdh32l-tdp32l), abs(tdh15l-tdp15l)), max(abs(tdh32h-tdp32h), abs(tdh15h-tdp15h)))*1e9'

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
foreach name p32l p32h h32l h32h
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
let edges_plain = edges_p32l + edges_p32h + edges_p15l + edges_p15h
let edges_ph2 = edges_h32l + edges_h32h + edges_h15l + edges_h15h
let runts_plain = runts_p32l + runts_p32h + runts_p15l + runts_p15h
let runts_ph2 = runts_h32l + runts_h32h + runts_h15l + runts_h15h
let edge_error = error_p32l + error_p32h + error_p15l + error_p15h + error_h32l + error_h32h + error_h15l + error_h15h
let edges_expect = 2*expect_high + 2*expect_low
print edges_expect edges_plain edges_ph2 runts_plain runts_ph2 edge_error

* stop here, or batch mode runs the .tran card a second time
quit
.endc

.end
