Design review
=============

The architecture was reviewed before design work, by reading and hand calculation. A
second review of the plan added case 12, and a review of the revised plan after the first
circuit added cases 13 to 17. A review of the model and lock-edge plan against measured edges
added cases 23 to 27. Cases R1 to R9 were found by reading the first circuit's
netlists, benches and runs. Each row gives the failing case, its severity,
the fix taken or the reason for none, the bench or run that covers it, and whether that
has run. "Ran at tt" means a schematic run at the typical corner through
``signoff sim``. Corner runs are those of the last ``signoff run`` recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Ran
   * - 1
     - With weak injection in parallel with the stages, a ring at /5 can stay at /5
       after MC falls.
     - blocking
     - Injection in series with each stage's pull-down, chosen by a block run in which
       the parallel ring ignored MC (see the design failures). INJ5 is held high with
       MC low, so stage 5 is a plain inverter.
     - function (each modulus from enable), mc (both ways at 2.85, 3.0 and 3.15 GHz)
     - yes, every corner
   * - 2
     - The buffer's bias time constant was also its high-pass pole, giving 2 to 2.5 dB of
       peaking at ff_hot.
     - blocking
     - A start-up switch across the feedback resistor, closed while EN is low and for
       about 2.7 ns after (inbuf_switch block bench, tt). The resistor alone sets the pole.
     - stability (prints pole_mhz), startup
     - yes, every corner
   * - 3
     - A 12-unit base leg left f0 up to 4.2 % off at the best code, and a small
       reference diode added 2 % sigma.
     - blocking
     - f0 measured at every corner and crossing with one code (``make f0``). Base leg of
       25 units, 1.25 uA a unit, so half a step is 0.9 % of f0 at tt. Reference and bias
       diodes of 20 um2 or more. The survey showed a 2 to 1 spread that the trim cannot
       cover (see the design failures), so this case is still open.
     - trim (prints residue_pct), chirp rows
     - f0 at every corner and crossing; only the tt code is chosen
   * - 4
     - Edge sweeps stopped at 2.4 and 3.6 GHz and read edges late.
     - blocking
     - Edges by fixed-frequency trials, each a count of output periods (see 23 and 24 for
       the span and the stop at the 200 MHz bound).
     - edges4, edges5
     - every corner in the CI run of 9aae3d2
   * - 5
     - A one-unit reference diode would make each DAC unit 10 uA and the power too high.
     - serious
     - An 8-unit reference diode, so a unit carries 1.25 uA.
     - power at codes 0 and 7
     - yes, tt
   * - 6
     - A chirp that ends at 3.15 GHz misses a slip that comes 44 to 51 ns past the edge.
     - serious
     - The chirp holds 3.15 GHz for 150 ns, and errors are counted to its end.
     - chirp4, chirp5
     - yes, every corner
   * - 7
     - PBIAS and NBIAS carry many gates and settle in 2 to 5 ns, which the lock budget
       left out.
     - serious
     - The lock bench prints the settling of INJ, PBIAS and NBIAS after EN.
     - lock
     - yes, every corner
   * - 8
     - Clock to Q of the flip-flop plus the MC inverter and gate can pass 0.4 ns at ss.
     - serious
     - The tap is stage 1's output, which rises just after stage 5 falls, so the switch
       has most of a period before stage 5's next injection. The bench prints the delay
       from the launching OUT edge to the switch's MC inverter.
     - mc (switch_delay_ns)
     - yes, every corner
   * - 9
     - A crossing reusing the code chosen at the corner's own supply fails on a stale
       code.
     - serious
     - Crossings get their own configuration and codes.
     - trim and function at each crossing (``make crossings``)
     - every crossing on the extracted core (doc/crossings.md): a code at 9 of 10, none at
       ss_cold_bcs
   * - 10
     - 100 periods of each modulus fill 300 ns and leave no time for enable and lock.
     - minor
     - The function bench runs 380 ns.
     - function
     - yes, every corner
   * - 11
     - The reference_units fault named a figure that no locked row judges.
     - minor
     - The project's own row trim_recorded, and a second entry on the project row
       model_window (see 27).
     - the reference_units faults
     - faults check of the CI run of 9aae3d2 (the entry on trim_recorded pending, see 27)
   * - 12
     - The five corners pair slow process with low supply and fast with high, so the
       trim range sized from them misses the crossings, where f0 spreads about 1.5 to 1.
     - serious
     - The crossings run from characterisation/crossings.toml, outside CI, with their own
       corner_id (5 to 14, the skewed processes sf and fs at both temperature ends included)
       and a trim search each, by ``make crossings``. An f0 survey of the first circuit found the spread far wider
       than the case assumed, because the injection devices set f0, so the trim no longer
       uses f0 (see R2).
     - trim and function at each crossing (``make crossings``)
     - every crossing on the extracted core (doc/crossings.md): codes at 9 of 10 and the
       function bench without errors at each, but no code at ss_cold_bcs and no room below
       the code at ss_hot_high and ff_hot_wcs (trim-range on the pending list)
   * - 13
     - INJ's mean settles only through the buffer's R_f C, and a window set by a threshold
       moves with that mean, from about 0.1 of the cycle at ss_cold to 0.4 at ff_hot.
     - blocking
     - The buffer in the IP ends each INJ pulse a delay after its rising edge. The delay
       follows the corner's gate speed rather than PBIAS, because the ring's rise is mostly
       limited by its switch device at the design current, and the ring needs wider pulses
       at ss and narrower at ff (core_window). The window does not follow the mean of the
       gain stage's input (inbuf_window). At ss_cold the buffer gives no pulse from 150 mV
       (design failures).
     - pulse_former, inbuf_window and core_window block benches; lock (settle_inj_ns)
     - block benches at tt, ss_cold, ff_hot; lock at every corner
   * - 14
     - A trim trial of about 18 ns after lock passes a code whose edge lies inside its probe,
       and the chirp watched its low end for too short a time.
     - blocking
     - The trim search probes 2.75 GHz (both moduli) and 3.25 GHz (/4), each trial watched 62
       ns after the 20 ns allowed for lock, and says whether a failing trial ran long or
       short. The chirp holds 2.85 GHz until 100 ns after lock and 3.15 GHz for 150 ns, with
       a 100 ns sweep between.
     - trim at every corner; chirp4, chirp5; chirps with the code one step off (``make
       offcode``, doc/offcode.md)
     - trim and chirps at every corner; off-code chirps at tt on the extracted core, no
       errors at codes 0 and 2, both inside the search's window of 0 to 5
   * - 15
     - The revised bench table came to about 175 CPU minutes, over the 150 budgeted.
     - serious
     - The chirp's sweep is 100 ns. The harness integrates with trap at reltol 3e-4, which
       gives the figures of gear at 1e-4 at tt in less than half the time (doc/tolerance.md);
       gear at 1e-3 lost /5 lock. Function, mc and core_div moved to trap once their request
       edges and stop times were placed off trap's 20 ps step lattice, where it had stopped
       with "timestep too small", and every deck on the harness now follows that rule. Lock
       runs at gear 1e-4, because under trap a period at tt sits on its measure's half-cycle
       bound and t_lock_ns moved by an output period (doc/tolerance.md); a test holds every
       bench that disagrees there at gear. The trim DAC's unit groups are finger devices (ng).
       The last CI run took 1,311 s and 149 CPU minutes, and two earlier runs with lock at
       trap took 139 and 169, so the budget holds without margin (README run times, signoff/pending).
     - .ci/run prints its wall and CPU time
     - yes
   * - 16
     - The core's own row fed INJ from kit inverters, a square wave with w of 0.45 to 0.5,
       which tests a core unlike the one the IP runs.
     - serious
     - The core bench (bench/core_div.spice) runs the extracted core fed by the buffer with
       its pulse former and biased by the DAC at the corner's recorded code, /4 and /5 each
       entered from enable.
     - core_divides in signoff/core.toml
     - extracted core at tt, ss_cold and ff_hot
   * - 17
     - An Adler range around N f0 from a no-input run puts N f0 more than 1 GHz below the
       band, and /5 has no upper edge from the ring.
     - serious
     - The model takes no free-running frequency. Its edges come from block runs of the gated
       chain fed by the pulse former at each frequency (see 26), and its searches reach 7 GHz,
       where /5's high edge is set by the pulse former.
     - model, edges5
     - model bench at tt and edges5 at every corner in the CI run of 9aae3d2
   * - 23
     - Bisecting every lock edge at tt from 0.3 GHz to 10 MHz would take about 7.5 us of
       simulation, 120 to 270 CPU minutes on top of the rest.
     - blocking
     - edges4 and edges5 stop at the 200 MHz bound at every corner, tt included, and print it
       as a bound. Only the model bench resolves the four tt edges, bracketing the model's own
       prediction, and every trial ends at its first bad period.
     - .ci/run's wall and CPU time, the README's run table; tests/test_edges.py
     - yes, CI run of 9aae3d2: 2,141 s and 262 CPU
       minutes, over the budget (pending)
   * - 24
     - A search from 1.5 GHz finds no low edge at tt, and a window taken as a fraction of the
       cycle puts both low edges near 2.8 GHz.
     - blocking
     - Edge searches span 0.3 to 7 GHz. The model takes the pulse as it is (a cycle of the
       pulse former's output at each frequency), and each low edge comes from the longest wait
       the gated chain survives.
     - model at tt (edge_error_mhz)
     - yes, model bench at tt in the CI run of
       9aae3d2 (edge_error_mhz 35)
   * - 25
     - One survived wait for both moduli is 100 MHz or more off for one of them.
     - blocking
     - The wait is found for each modulus, by bisecting the gated chain at the low edge's own
       frequency. A wait measured after a gap in a 3 GHz pulse train was tried and dropped,
       because the charge a stage shares at arming depends on the pulse rate before it (design
       failures). In /5 it is stage 5 whose node droops, so stage 1 flips early.
     - model at tt
     - yes, model bench at tt in the CI run of
       9aae3d2 (/4 low 396 against 411 MHz, /5 low 728 against 753)
   * - 26
     - The /4 high edge moves about 20 MHz a ps, and the pulse width shrinks with frequency, so
       figures from a 3 GHz run can put it hundreds of MHz off. The /5 high edge is a dropped
       pulse.
     - serious
     - Every chain run is fed the pulse former's output at its own frequency and amplitude,
       through the buffer's own INJ driver, with the harness's integration, and nothing is
       fitted to the circuit's edges. The /5 high edge is where the chain stops accepting the
       pulses on every cycle.
     - model at tt; tests/test_model.py (each edge moves with its own block figure)
     - yes, model bench at tt in the CI run of
       9aae3d2 (/4 high 4321 against 4356 MHz, /5 high 4780 against 4805); tests
       in CI
   * - 27
     - With the reference_units fault caught by trim_recorded alone, no model figure is
       computed, and model_agreement would track the fault or crash.
     - serious
     - A second fault entry, reference_units_model, names the project row model_window, which
       holds the model's margin beyond 2.75 to 3.25 GHz at 0 MHz or more. In a patched copy at
       tt the model put the /5 low edge at 2970 MHz (window_margin_mhz -220) and the trim search
       recorded code 0 (code_error 1).
     - the faults check
     - yes, faults check of the CI run of 9aae3d2:
       reference_units_model caught; the entry on trim_recorded is pending while that
       row misses at ss_cold
   * - R1
     - The /4 and /5 windows barely overlap at tt because w is about half the input cycle.
     - blocking
     - See 13. A faster ring (8 um starving, 1 um pull-down, 2 um injection device) driven
       by pulses of about 95 ps at tt holds both moduli at 2.75 and 3.25 GHz from code 1 to 7
       (trim search).
     - core_window block bench; trim; chirp rows
     - every corner
   * - R2
     - The trim was chosen from the free-running frequency, which the injection devices set.
     - blocking
     - Trim search over the lock bounds that bind (prescaler/trim.py), with a fourth trial
       only where the bisection ends on the untried end code. The DAC's base and legs were
       resized from the search (3 units plus legs of 1, 2 and 4). On the extracted core the
       search finds codes with room at tt, ss_hot and ff_cold, codes 0 to 1 at ff_hot and
       none at ss_cold. The crossings have their own recorded codes (see 12).
     - trim (trim_recorded); trim at each crossing (``make crossings``)
     - every corner and crossing
   * - R3
     - The self-biased buffer carries 152 uA at tt but 17 uA at ss_cold.
     - blocking
     - The gain stage's current runs through a footer that copies the DAC's 10 uA buffer leg
       eight times, so it is capped near 80 uA at tt and ff, and at ss_cold the inverter
       limits itself to about 45 uA.
     - pulse_former and inbuf_switch block benches; stability, startup
     - block benches at tt, ss_cold, ff_hot; stability and startup at every corner
   * - R4
     - PBIAS settled in 19.8 ns and INJ's mean moved for 41 ns with the input present.
     - serious
     - The lock bench prints settle_inj_ns, settle_pbias_ns and settle_nbias_ns with the
       input present, each by its mean over one output period, and counts nets still moving
       at a segment's end. The DAC keeps its legs and diodes biased while disabled and
       precharges PBIAS from a fast diode before joining it to its own (design failures):
       PBIAS settles in 2.2 to 3.9 ns in the lock bench except at ss_hot (15.6 ns after
       repeated enables), at the cost of 11 to 26 uA in standby (standby block bench).
     - lock; bias_settle block bench
     - every corner; block bench at tt, ss_cold, ff_hot
   * - R5
     - Stage 1 drives the tap and the other stages drive nothing extra.
     - minor
     - Every stage cell carries the sense inverter, and stage 1's is the tap. It slowed the
       first-cut ring out of /4 at tt (design failures); the faster ring carries it.
     - function, mc
     - every corner
   * - R6
     - The benches drove a 300 mV EMF and the pin saw 296 mV.
     - minor
     - Every bench that drives IN sets its source for the corner from the pin_load bench
       (make source-gain), so the pin reads within about 0.6 % of the stated amplitude, and
       prints vpin_mv.
     - function, chirp4, chirp5, mc, lock, power, sens4, sens5
     - every corner
   * - R7
     - After a slip the pulse error count charged every later edge whose phase had walked.
     - serious
     - Errors are charged once per slip or drift event and the phase reference moves after
       each; known-answer tests cover one slip, /5 judged as /4 and a dead output.
     - tests/test_measure.py
     - yes
   * - R8
     - The PBIAS diode (4.4/5 um) and the starving devices (3.4/0.26 um) have different L, so
       their copy ratio spreads 1.24 to 1 over the corners.
     - minor
     - The spread is counted in the trim range, which the search sizes at every corner
       (item trim-range of the pending list while ss_cold has no code).
     - dac_load block bench (starving current at each code); trim
     - dac_load at tt; trim at every corner
   * - R9
     - results.py wrote 'schematic' without reading the run's netlist column, and trim_sweep
       measured at a fixed 0.6 V.
     - minor
     - results.py reads the netlist column, or the run folders' cells, and writes 'unknown'
       otherwise. trim_sweep was removed with the old trim bench.
     - tests/test_post.py
     - yes
   * - R16
     - At tt every stage was armed inside the INJ pulse, so a mismatch sample fell a pulse
       early at /5.
     - serious
     - Two-finger injection device, trim middle taken in delay (design failures).
     - chirp_div5_draw (signoff/mismatch.toml)
     - yes
   * - R17
     - INJ's width spread with mismatch past both ends of the /5 window.
     - serious
     - Strong delay side in the pulse gate, wider first driver stage, trim code nearer the
       slow bound (design failures).
     - draw_div5 (signoff/draw.toml)
     - yes
   * - R18
     - At ss_cold and 300 mV /5 ran six cycles at 3.15 GHz; benches set the pin 3 % high.
     - blocking
     - Weak edge-side PMOS in the pulse gate widens only the ss_cold pulse (design failures).
     - mc_response_top, lock_time_top
     - every corner
