gm/id sweep of sg13_lv_$polarity at $corner
.lib cornerMOSlv.lib mos_$corner
.option method=gear reltol=1e-4
.temp $temp

vgate gate 0 0
$devices

.control
set wr_singlescale
set wr_vecnames
save $vectors
dc vgate $vgs_start $vgs_stop $vgs_step
wrdata $output $vectors
.endc

.end
