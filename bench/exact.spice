* Reference integration for a bench whose figures move under the harness setting
* (bench/lock.spice); make tolerance sets it like the harness
.options method=gear
.options reltol=1e-4
