* Phase-continuous chirp source: a dwell at f_start, a linear sweep to
* f_stop, then f_stop held to the end, so a late slip is still counted
.param chirp_rate = {(f_stop - f_start) / t_sweep}
.param phase_sweep_end = {f_start * (t_dwell + t_sweep) + 0.5 * chirp_rate * t_sweep * t_sweep}
Bsource emf 0 v = {source_gain * amp} * sin(2 * pi * (time < {t_dwell} ? {f_start} * time :
+ time < {t_dwell + t_sweep} ? {f_start} * time + 0.5 * {chirp_rate} * (time - {t_dwell}) ^ 2 :
+ {phase_sweep_end} + {f_stop} * (time - {t_dwell + t_sweep})))
