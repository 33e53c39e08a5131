* gmvar: the loop bench's follower loop gain at input common mode 0.1 to 1.7 V
* 100 points a decade, as in the loop bench
.param vcm=0.9
Vdd vdd 0 {vdd}
Vin inp 0 dc {vcm}
Iref vdd ibias 1u
Cload out 0 20p
Lbreak out inn 1G
Cdrive drive inn 1m
Vac drive 0 dc 0 ac 1
Xdut inp inn out ibias vdd 0 rr_opamp
.control
set wr_singlescale
set wr_vecnames
foreach vcm 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7
  alter vin dc = $vcm
  ac dec 100 1 1e9
  let lr = real(-v(out)/v(inn))
  let li = imag(-v(out)/v(inn))
  * A variable's name runs on through a dot, so write {$vcm}: $vcm.dat reads one named vcm.dat.
  wrdata loop_vcm_{$vcm}.dat lr li
  * Drop each sweep once written: the 17 plots kept took 510 MB a run.
  destroy all
end
.endc
.end
