* Phase-continuous frequency steps: f_one until t_one, f_two until t_two,
* f_three until t_three, then f_four
.param phase_one = {f_one * t_one}
.param phase_two = {phase_one + f_two * (t_two - t_one)}
.param phase_three = {phase_two + f_three * (t_three - t_two)}
Bsource emf 0 v = {source_gain * amp} * sin(2 * pi * (time < {t_one} ? {f_one} * time :
+ time < {t_two} ? {phase_one} + {f_two} * (time - {t_one}) :
+ time < {t_three} ? {phase_two} + {f_three} * (time - {t_two}) :
+ {phase_three} + {f_four} * (time - {t_three})))
