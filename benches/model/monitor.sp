model monitor: supply monitor start-up from its enable, and its static trips
.option method=gear reltol=1e-4

* the supply is 3.4 V less the falling sweep plus the rising sweep
Vfall fall 0 {3.4 - vdd}
Vrise rise 0 0
Bdd vdd 0 v = 3.4 - v(fall) + v(rise)
Ven en_source 0 dc {vdd} pwl(0 0 0.2u 0 0.203u {vdd})
Ren en_source en 100
Vref vref_source 0 0.6
Rref vref_source vref 1k

Xmon vdd 0 en vref vdd_ok vdd_monitor
Xload vdd_ok 0 cparasitic c=5f

.control
set num_threads=1
save v(en) v(vdd_ok)
tran 1n 3u 0 5n
wrdata monitor_start.dat v(en) v(vdd_ok)

* from 3.4 V down to 2.5 V, then from 2.5 V up to 3.4 V; each sweep starts
* from the operating point at its first value, so the hysteresis is kept
save v(vdd) v(vdd_ok)
dc Vfall 0 0.9 1m
wrdata monitor_fall.dat v(vdd) v(vdd_ok)
alter Vfall dc = 0.9
dc Vrise 0 0.9 1m
wrdata monitor_rise.dat v(vdd) v(vdd_ok)
.endc
.end
