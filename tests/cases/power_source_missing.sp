power: the supply source is not named vdd
* expect-absent total_mw
* expect-text power: the supply current could not be read

* SUPPLY AND LOAD
vsupply vdd 0 1.2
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
