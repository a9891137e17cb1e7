* Reference integration, for a bench whose figures move under the harness's setting. No bench
* includes it now: function, mc, lock and core_div moved to the harness's trap once their
* corners were put off trap's step lattice (bench/harness.spice). make tolerance sets it
* like the harness in each of its copies.
.options method=gear
.options reltol=1e-4
