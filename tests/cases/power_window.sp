power: load current stepped inside and outside the window of periods 2 to 5
* expect total_mw = 1.8 +- 0.005

* SUPPLY AND LOAD
* 1 mA from 20 ns to 40 ns and 2 mA to 60 ns average 1.5 mA, so 1.8 mW at 1.2 V.
* The 5 mA outside the window shows a window off by a period.
vdd vdd 0 1.2
iload vdd 0 pwl(0 5m 20n 5m 20.01n 1m 40n 1m 40.01n 2m 60n 2m 60.01n 5m)

.control
set num_threads=1
set tper = "10n"
set first_period = 2
set periods = 4
tran 0.1n 80n 0 0.1n
.endc
.include ../../benches/measure/supply_power.inc
.end
