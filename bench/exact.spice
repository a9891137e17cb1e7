* Reference integration, for benches whose figures move under the harness's setting
.options method=gear
.options reltol=1e-4
