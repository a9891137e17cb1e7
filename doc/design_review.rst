Design review
=============

The architecture was reviewed before design work, by reading and hand calculation. A
second review of the plan added case 12. Each row gives the failing case, its severity,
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
     - Edges by fixed-frequency trials from 1.5 to 4.5 GHz, to 10 MHz.
     - edges4, edges5
     - not built yet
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
     - trim and function at each crossing
     - f0 only
   * - 10
     - 100 periods of each modulus fill 300 ns and leave no time for enable and lock.
     - minor
     - The function bench runs 380 ns.
     - function
     - yes, every corner
   * - 11
     - The reference_units fault named a figure that no locked row judges.
     - minor
     - The project's own row trim_recorded.
     - the reference_units fault
     - not built yet
   * - 12
     - The five corners pair slow process with low supply and fast with high, so the
       trim range sized from them misses the crossings, where f0 spreads about 1.5 to 1.
     - serious
     - f0 is measured at the crossings (ss at 1.32 V, ff at 1.08 V, both temperatures, and
       each process with the opposite passives) in the same survey as the corners. The range
       is to be set from all of them. The survey found the spread far wider than the case
       assumed, because the injection devices set f0, so the range is still open.
     - ``make f0`` (doc/f0.md)
     - yes
