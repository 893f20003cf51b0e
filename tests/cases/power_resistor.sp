power: 1.2 kOhm on a 1.2 V supply
* expect total_mw = 1.2 +- 0.001

* SUPPLY AND LOAD, 1.2 V^2/1.2 kOhm = 1.2 mW
vdd vdd 0 1.2
rload vdd 0 1.2k

.control
set num_threads=1
set tper = "10n"
set first_period = 2
set periods = 4
tran 0.1n 80n 0 0.1n
.endc
.include ../../benches/measure/supply_power.inc
.end
