# Design failures

Each entry is a failure met while designing, with its cause and the fix. Runs are
schematic simulations unless they say otherwise. Block runs are the benches of
characterisation/blocks.toml. Where an entry lists circuit variants that were tried and not
kept, they ran in copies of those benches and are described, not kept.

## Injection in parallel with the pull-down does not select the modulus

The first ring tried had each injection device in parallel with its stage's pull-down,
above the NBIAS starving device, and stage 5 made plain by holding INJ5 low. Driven at
3.0 GHz with a 0.3 V sine on INJ at tt, the ring divided by exactly the same ratio with MC
low and MC high (/6 and /6 at a bias of 20 uA, neither locked at 40 uA). The four injected
stages pull the ring at /5 almost as strongly as all five do, so stage 5 alone cannot move it.

Fix: the injection device is now in series with the pull-down, so each injected stage's
falling edge waits for INJ high and the number of injected stages sets the modulus. With
the same INJ drive the series ring gave /4 with MC low and /5 with MC high at 2.85, 3.0 and
3.15 GHz, each entered from enable and from the other modulus (block run of the core with
an ideal INJ sine and ideal bias diodes, tt).

## The NBIAS leak must stay weak

With the NBIAS device beside the injection device carrying a quarter of the PBIAS current,
the falling edges no longer waited for INJ, and /5 slipped to a mean of 4.2 input cycles at
3.0 GHz (same block run). The leak device is now 0.15/0.26 um, a few percent of the
pull-down, and only keeps the ring running when INJ rests low.

## Wire loads slowed the ring out of /4

Adding the estimated wire loads (1 to 3 fF a ring node) moved /4 at 3.0 GHz to /5, because
the three-edge gap around the plain stage no longer fit in one input cycle. The starving
PMOS was widened from 2 to 2.8 um, which restored /4 and /5 at both band edges for a bias
current of 24 to 27 uA in the reference diode's place (same block run).

## The /4 and /5 lock windows barely overlap at tt

With the full circuit at tt (inbuf driving INJ as a near-sine from 0 to 1.15 V about 0.58 V),
one ring bias did not hold both moduli over the whole band. With the starving PMOS at 2.8 um,
/4 slipped at 3.15 GHz while 2.85 and 3.0 GHz switched cleanly both ways (mc bench, tt, code
3). At 3.2 um, 3.15 GHz held and /5 slipped at 2.85 GHz. A block run of the core with ideal
pulses on INJ showed the cause: the overlap of the two windows depends on how long INJ stays
above the injection devices' threshold. With INJ high for half the input cycle the windows
hardly overlap, and with a third of the cycle they overlap over a bias range of 40 %.

A first fix, AC-coupling INJ onto a 0.3 V bias from a subthreshold diode, made things worse
in the full circuit: the peak INJ fell to about 0.85 V, the gated falls slowed, and /5 went to
/6 at 3.15 GHz even with the ring current raised by 40 % (mc bench, tt). It was taken out.

Fix: the injection device was narrowed from 1 um to 0.5 um. A weaker device only completes a
stage's falling edge near the top of the INJ swing, which shortens the window in the same way
as a narrower pulse. With an ideal 0.55 V sine about 0.55 V on INJ, the core then held /4 and
/5 at both band edges over a bias range of 28 to 36 uA, against 24 to 26 uA with the 1 um device at
the same drive (block run, tt). The starving PMOS was widened to 3.4 um to put the tt bias in
that range. The full circuit then passed the function and mc benches at tt, and the lock
bench then locked every segment at tt (the /4 segment at 3.15 GHz only after about 30 ns).
That segment no longer locks inside the lock bench's window in the last signoff run; see
the next note.

## Free-running frequency is set by the injection devices, not by the trim

An f0 survey of the first circuit (code 3, no input, schematic) found f0 2.0 times tt's at
ff_hot, and at ss_cold, ss_hot and two crossings the ring hardly ran at all. With no input INJ
rests at the buffer's trip point, about 0.53 V at ss and 0.63 V at ff. That puts the series
injection devices near their threshold at ss and well on at ff, so the falling edges, and with
them f0, follow the injection devices far more than the ring current. The 3-bit trim moves f0
by only 1.8 % a code, so eight codes cannot cover a 2 to 1 spread.

Fix: the trim no longer looks at f0. The trim bench is now a search that tests the lock
bounds that bind (prescaler/trim.py): the highest code at which both moduli hold at 2.75 GHz
and the lowest at which /4 holds at 3.25 GHz, each trial watched for 60 ns after the 20 ns
allowed for lock. The survey and its script were removed with the old trim bench. At tt the
search finds codes 5 to 6 (5 to 7 at 2.75 GHz /4), but code 5 slips in the /5 chirp, which the
search does not probe: 2 pulse errors at tt and errors in 4 of the 10 mismatch samples
(`signoff sim` of chirp5 at tt with code 5 recorded, schematic). Code 3 stays recorded, so
trim_recorded misses at tt by 2 codes until the ring and buffer are redesigned. At ss_cold every trial runs long (/8 to /11) and at ff_hot every trial runs short (/3), so no
code is found there (trim bench of the signoff runs at those corners). At the crossings (`make
crossings`, doc/crossings.md) it finds a code only at ff_cold_low (code 6). The cause is the
ring and the buffer, not the trim; see the next notes.

## The input buffer loses its gain at ss_cold

The self-biased inverter carries 152 uA at tt but 17 uA at ss_cold (inbuf_switch bench of
characterisation/blocks.toml, schematic), where 1.08 V leaves both devices near threshold at the trip point. Its gain at 3 GHz falls from 8.4 dB at
tt to -1.7 dB at ss_cold, and the gain curve then peaks 3.3 dB over its 300 MHz value, because
the stage rolls off below 300 MHz (stability bench, last signoff run). Sizing alone cannot
recover this inside the 200 uA budget at tt. Not fixed yet: the buffer needs a bias that does
not collapse with the process corner. buffer_stability is on the pending list.

## /4 runs out of speed near 3.15 GHz

Three rows miss at tt for one cause: with MC low the ring is only just fast enough to divide
3.15 GHz by 4, and anything that slows its falling edges moves it towards /5. The figures in
brackets are from the first signoff run with the 45 ns lock segments, 812 ns chirps and the
first pulse count; the others from the last signoff run (schematic, tt).

- Lock from enable (lock bench): in the /4 segment at 3.15 GHz the ring divides by 5 while
  PBIAS settles (settle_pbias_ns 19.0) and slips between 4 and 5 while the mean of INJ
  settles (settle_inj_ns 30.8, 41.4 in the longer window). It never holds ten locked periods
  in the 34 ns segment, so lock_time is printed as the segment's length, 34 ns, a lower bound
  (45 ns before).
- Least input at 3.0 GHz (sens4): below 174.4 mV at the pin the falling edges, which the
  series injection devices drive, slow enough that /4 slips one input cycle every few
  periods.
- Mismatch (chirp4, samples 5 and 9): /4 slips near the top of the chirp (58 pulse errors in
  sample 9; 82 and 127 under the first count, which charged every edge after a slip).
- The same slow lock costs chirp_div5_mismatch: sample 6 still runs periods of 4.2 input
  cycles 24 ns after enable, inside the chirp's window, which now opens 20 ns after enable.

Not fixed yet. The cause lies with the series injection and the ring bias: the /4 edge of
the window must move up, and PBIAS and INJ must settle within the lock budget. These rows
are on the pending list.

## The first-cut ring has no window at ss_cold, even with ideal pulses

To separate the ring from the buffer, the core was driven with ideal INJ pulses of 80, 120 and
160 ps through 50 ohm, biased by the trim DAC at codes 0 and 7 (core_window bench of
characterisation/blocks.toml, schematic). At tt it holds both moduli at 2.75 and 3.25 GHz with 120 ps
pulses at code 7 and with 160 ps at code 0. At ff_hot only 80 ps pulses at code 0 hold all
four cases, and wider pulses or more current make two falls in one pulse (/3). At ss_cold no
case holds: even 160 ps pulses at code 7 give /5 to /6 at 2.75 GHz with MC low, so the
ring is too slow there whatever INJ does. Its 0.5 um injection device and pull-down in
series, at 1.08 V and -40 C, and the 3.4 um starving device at about 48 uA, set that speed.

The ring needs a stronger gated pull-down and more current at the slow corners, which a trim
range of 1.28 to 1 cannot give. This note is the first of the recorded attempts on the rows
that fail at ss: function_corners, the chirp rows, sensitivity, mc_response, lock_time and
trim_recorded. The second is the faster ring and wider DAC below.

## Equal stage loads slow the first-cut ring out of /4

Stages 2 to 5 were given the same load as stage 1, which drives the output buffer: the output
buffer's first inverter (0.22/0.44 um) moved into the stage cell, and every stage drove its own
copy. Stages 2 to 5 then carried about 1.3 fF more each. At tt and code 3 the function bench
counted 46 pulse errors at /4 and none at /5, and the mc bench 49 bad periods (schematic, the
committed benches on that variant of ring.spice and outbuf.spice, which is not kept). The
first-cut ring has too little speed at /4 near the top of the band to carry the extra load.

The faster ring in the IP carries the sense inverter in every stage (see below), and the
stage cells are now identical.

## A pulse-forming buffer: three attempts

The narrow INJ window of the frequency plan needs a buffer that squares the input and ends
each INJ pulse a fixed delay after its rising edge. Three forms were built.

The first took the gain stage's NMOS current from four times the 10 uA at IBUF and let the
PMOS bias itself through RF, then squared the stage's output with an AC-coupled self-biased
inverter, and ended the pulse with a NAND of the edge and its copy three inverters later,
which drove INJ directly (pulse_former bench on that version, schematic). At tt it drew
417 uA and gave 163 ps pulses, 126 ps at ff_hot, and at ss_cold no pulse at all from 150 mV
and none at 3.0 or 3.25 GHz from 300 mV. These were met on the way:

- A self-biased inverter whose current was limited by a mirrored NMOS below it had no
  headroom at ss_cold, where the trip point needs most of 1.08 V, and the mirror fell into
  triode at 7 to 17 uA.
- With the NMOS gate coupled from the pin by its own capacitor, the 10 uA at IBUF needed
  5 ns to charge it after EN.
- The gain peaked by 2 to 3 dB below 300 MHz while a decoupling capacitor sat behind the
  header, and while the squarer's Miller input resistance loaded the gain stage through a
  4 um coupling capacitor.
- A delay made by a stack of three minimum NMOS devices was so slow at ss_cold that the NAND
  never released and INJ stayed high.

The squarer was the weak link at ss_cold. An inverter biased at its own trip point carries a
few uA per um at 1.08 V and -40 C, so its gain at 3 GHz is below one whatever its width. The
second form therefore added a second class-A stage and drove the squarer from it directly.
Its output then sat 0.1 V below the squarer's trip point at ss_cold, and from 150 mV the
squarer still did not switch. Shortening the delay to one inverter gave runt pulses at
every corner, because a NAND and a three-stage driver pass nothing much shorter than about
70 ps.

The third form is the one in the IP. The gain stage is a self-biased inverter again, so its
output sits at the squarers' trip point, but its source runs through a footer that copies
the 10 uA at IBUF eight times and caps the current at tt and ff. Each inverter of the delay
is weak (0.45 um) for the edge that ends the pulse and strong (1 um) for the recovery, so the
delay line is back before the next cycle even at ss_cold, and the weak devices follow the
corner's gate speed. The NAND is small and drives INJ through a driver tapered about 2.5
times. Its figures are in the next section.

## The buffer in the IP: no pulse from 150 mV at ss_cold

The pulse_former bench of characterisation/blocks.toml (schematic, the pin at 153 and 307 mV, INJ
loaded by five 2 um injection gates, the modulus switch and 6 fF) gives:

| corner | pin | width at 2.75 / 3.0 / 3.25 GHz | INJ peak | buffer supply at 3.0 GHz |
|---|---|---|---|---|
| tt | 153 mV | 107 / 108 / 109 ps | 1.19 V | 401 uA |
| tt | 307 mV | 106 / 107 / 108 ps | 1.19 V | 408 uA |
| ss_cold | 153 mV | no pulse | below 1 mV | 38 uA |
| ss_cold | 307 mV | 158 / 152 / 128 ps | 1.07 V | 327 uA |
| ff_hot | 153 mV | 69 / 70 / 68 ps | 1.22 V | 487 uA |
| ff_hot | 307 mV | 69 / 70 / 69 ps | 1.22 V | 475 uA |

The window follows the gate speed and not the mean of the gain stage's input: at tt, w
stays between 0.31 and 0.32 while a DC current moves the mean of the gate by 54 mV and that
of the stage's output by 168 mV (inbuf_window bench). The IP's power at tt is 0.627 mW
(power bench), inside the specification's 0.7 mW, although the buffer alone is over the
plan's 200 uA. At ss_cold the gain stage is again a self-biased inverter near threshold:
without input the buffer draws 9.6 uA there against 77 uA at tt (inbuf_switch bench), and
from 150 mV its output does not swing far enough to move the squarers. The gain stage also
rolls off from about 100 MHz because of the Miller load of its 4/8 um pair, so its 300 MHz
gain is 1.7 dB below its peak at tt and 5.2 dB at ss_cold (stability bench), and
buffer_stability misses there.

Not fixed: the ss_cold sensitivity, the window at tt and ss_cold, and the stage's
bandwidth. All are on the pending list.

A fourth buffer was built and not kept. Its gain stage has both gates driven through their
own coupling capacitors, the NMOS self-biased through a 70 um rhigh and the PMOS from a diode
that copies the IBUF leg four times, so the stage carries 60 uA at every corner with a small
diode load that keeps its gain flat to about 1 GHz. Its squarer is AC-coupled from the gain
stage and biased from a replica diode, so its switching point no longer follows the stage's
mean, and the first fall of the pulse delay is starved from the replica current. In schematic
runs buffer_stability holds at all five corners (0.12 to 0.63 dB), buffer_startup holds
(2.6 to 8.9 ns), and from 150 mV at ss_cold INJ reaches 0.89 V at 3.0 GHz (145 to 110 ps
pulses, a 0.53 V runt at 3.25 GHz). But the front end draws about 170 uA with signal against
77 before, and the IP's power at tt came to 0.773 mW (power bench), past the 0.7 mW row. The
window stayed at 0.34 to 0.35 at tt (inbuf_window) and 0.33 to 0.46 at ss_cold. Smaller
stage and squarer currents lost every pulse at ss from 150 mV, a 20 uA bias leg pushed the
ss_cold start-up past 10 ns, and narrower pulses at ss_cold did not reach 80 % of VDD through
the present driver. These were tried on the way and dropped: an NMOS common-source stage with
a PMOS current-source load (slew-limited at 3 GHz, no pulse at tt from 300 mV), a squarer
DC-coupled from the stage (stuck for tens of ns while the stage's mean settled), a 3x bias
boost at start-up (left a 10 mV kick on the PMOS gate), and a capacitor on the replica node
(cost the ss_cold pulse). Power and window pull against each other through the INJ driver,
which takes most of the buffer's current, so a cheaper driver or pulse gate comes first.

## The ring needs narrow pulses, and the trim a wider span

The first-cut ring was too slow at ss_cold. The ring in the IP has an 8 um starving device, a
1 um pull-down switch and a 2 um injection device, and every stage drives a sense inverter
(stage 1's is the tap), so the stage cells are identical. Driven by ideal INJ pulses (20 ps
edges) and biased by the DAC (core_window bench of characterisation/blocks.toml, schematic, codes 0, 2,
4 and 7, both moduli at 2.75 and 3.25 GHz), it holds all four cases at codes 2 to 7 with 60
or 95 ps pulses at tt, but with 120 ps only at code 0. At ff_hot 60 ps pulses hold at codes 2
to 7, 95 ps only at code 0, and 120 ps at no code, because two falls then fit in one pulse
(it divides by 3 or less). At ss_cold only 120 ps pulses at code 7 hold all four cases, and
95 ps pulses at no code, because the gated fall needs the longer pulse there. The window width
therefore has to follow the corner's gate speed, which the third buffer does.

With the buffer in place the trim search (trim bench) showed that at ss_cold no code up to
the first DAC's top holds /4 at 3.25 GHz (the periods run long), while at ff_hot codes above
3 make /5 at 2.75 GHz run short. The first DAC for this ring (5 units plus legs
of 2, 4 and 8) held only its lowest code at ff_hot, with no room below it. The DAC in the IP has a base of
3 units and legs of 1, 2 and 4, so a code step is 0.625 uA of PBIAS current, and codes hold
with room at tt (1 to 7, code 4), ff_cold (0 to 7, code 3) and ff_hot (1 to 3, code 2) in
the last signoff run. Its top code is below what ss_cold needs,
and the search at ss_hot is upset by the slow PBIAS below.

## PBIAS settles slowly at the hot corners

PBIAS carries the 22 um2 diode and five 8/0.26 um starving gates, about 300 fF, and the
diode's gm is some tens of uS, so its own time constant is 6 to 10 ns, and from a large error
it slews at I_p / C, about 10 mV/ns. At enable a 0.5 ns pulse drags PBIAS down from VDD, NBIAS
gets a short lift, and for 4 ns a six-times copy of the PBIAS branch in 1 um devices drives
PBIAS towards its target. At hot corners NBIAS is still low during that copy, so the copy
sinks too little and PBIAS stays 100 to 600 mV high, then slews for 30 ns and more
(bias_settle bench of characterisation/blocks.toml: PBIAS within 5 mV of its final mean 5 to 17 ns
after EN at tt, 19 to 24 ns at ss_cold and 27 to 28 ns at ff_hot over codes 0, 3 and 7; the
lock bench in the IP gives 31 ns at tt, 27 to 35 ns at ff and 40 ns or more at ss). These were tried and not kept, in
scratch decks of the same bench circuit:

- a 14-times copy instead of six: tt improves at code 4 but codes 0 and 3 settle later, and
  the hot corners do not move;
- a longer and stronger pull: PBIAS lands below its target, and the diode's recovery from
  below is as slow, because its extra current for 150 mV is about one I_p;
- diodes of a quarter the area (same W/L): the starving gates, not the diode, then dominate
  the node, and NBIAS overshoots, because the legs' drains charge to VDD while deselected and
  dump that charge when enabled;
- the legs' switches moved to the source side, which stops that dump: NBIAS then rises too
  slowly for the copy;
- a loop that drives the diode's gate to its drain's voltage during the copy (two versions):
  the channel charge of a fast-moving 5 um diode enters through its drain with the wrong
  sign, so the loop rings and settles no faster than the diode.

The fix, which settles PBIAS in 3.2 to 4.3 ns and NBIAS in 3 ns or less at all five corners
(bias_settle bench, schematic, codes 0, 3 and 7), keeps the legs and both diodes biased while
EN is low, so only the ring's PBIAS net moves at enable. For 2.2 to 2.9 ns after EN a fast
diode at the starving devices' L, carrying 16 times the PBIAS diode's current, sets PBIAS to
within about 25 mV of its target, and then PBIAS is joined to the diode node, whose far larger
gate shares that error down. The price is 11 to 26 uA in standby above IREF's 10 uA (I_dac and
I_dac/2 plus a 5 uA delay current; standby block bench, schematic, codes 0, 4 and 7 at tt, ss_cold and ff_hot). The start-up needed these repairs on the
way:

- PRE timed by an rhigh RC delay stretched from 1.7 ns at ff_hot to 5.2 ns at ss_cold. It is
  now timed by a 5 uA copy of IREF charging the node's own capacitance (2.2 to 2.9 ns).
- That copy, on a filtered gate with no capacitor, lost current as its drain swing lifted the
  gate through Cgd, and PRE grew to 4.6 ns at tt. A 150 fF MIM from its gate to VDD holds it.
- A fast sink built of the NBIAS diode's own units lifted NBIAS by 50 mV as its switch
  closed, and at L = 0.5 um it landed 60 mV off. It is 13/1 um, switched on its drain side,
  with a MIM from pre_late_b that returns its charge.
- With the legs alive, the buffer leg's switch at EN still moved IREF and NBIAS by 9 mV for
  several ns. The trim legs' gates now sit behind a 100 kohm filter.
- A precharge switch closed while disabled dumped the fast node, at VDD, into the diode node
  at each disable and pushed it several mV a cycle in the lock bench at ss_hot. It now closes
  only during PRE.
- Removing the base leg's enable switch moved the stage current by 4 % at code 0, so the
  switch stays, always on.

Repeated enables still move the diode node by the landing error times the capacitance
share, 6 to 8 mV at ss_hot, and it recovers over tens of ns, so the lock bench at ss_hot
shows PBIAS settling in 19.9 ns after its later enables. After a change of trim code the bias
needs a few hundred ns.

## The drawn core is faster than the schematic

The first drawing loaded each ring node with 5.9 fF and node5 with 9.0 fF, four times the
estimate, from 5 to 6 um shared gates, a 7.7 um Metal1 output spine and the ring, loop and
PBIAS tracks at minimum pitch in Metal3 (about 1.2 fF of coupling each to PBIAS and node5).
The core bench then divided by 5 and 6 at ss_cold. The stage now meets its pull-up and
pull-down at the row's middle and the loop runs in Metal4 clear of the INJ tree, which leaves
2.8 fF on nodes 1 to 4 and 4.0 fF on node5 (core.wiring_fF 57.5 in all).

Even so the extracted ring runs faster than the schematic. The schematic's devices take the
kit's default pre_layout=1, which adds 9 nm of gate overlap in the lv models, and the
extraction writes pre_layout=0. The schematic core without its wire loads counts 23 errors in
the core bench at tt. The extracted core at the schematic's recorded codes (tt 4, ff_hot 2)
slips at /5. With the new bias start-up, the trim search on the extracted core (trim bench,
one run at each corner) finds codes 0 to 3 at tt, 2 to 7 at ss_hot, 0 to 4 at ff_cold and 0
to 1 at ff_hot, and none at ss_cold, where /4 fails at 3.25 GHz at every code. The recorded
codes are now 1, 4, 2 and 0 (ss_cold keeps 7), and at them the function, chirp and mc benches
hold at every corner and the ten mismatch samples of both chirps hold at tt. The window sits
low in the code range at tt and ff_hot, so the DAC's range is to move down there and up at
ss_cold (trim-range on the pending list).

## Merging the DAC's units moved the buffer's start-up

Each group of the DAC's units is now one device with a finger a unit, which takes 30 devices
out of every run and about 9 % of a chirp's CPU time (chirp4 at tt, 145 s against 132 s with
two runs sharing the machine). The kit scales a device's mismatch by its whole area, so the
legs keep their statistics. The shared diffusions nearly halve the junctions on IREF and the
buffer leg's drain, though, and the compensation capacitor had been matched to the old ones:
with it the startup bench settled in 7.6 ns at tt and 7.5 ns at ff_cold, against 3.4 and
2.1 ns before. Capacitors from 2.4 to 3.8 um were run at tt, ff_cold and ff_hot, 2.95 and 3 um at
the five corners and the ten crossings, and 2.9, 3.15 and 3.3 um at the five corners and the
crossings of ff and ss at the other supply (startup bench, schematic, one run each on
copies). The high-supply crossings want less charge back than ff_cold does: at 3.15 um
ff_hot_wcs took 10.1 ns and ss_cold_high 9.9 ns, while below 3 um ff_cold and ff_hot passed
8 ns. The IP now has 3 um, which settles in 2.1 to 7.7 ns over all fifteen (7.7 ns at
ff_hot and ss_cold_high). The compensation stays a balance of two charges that move
differently with the corner, which the current-defined front end must remove. PBIAS and NBIAS
moved by less than 1 mV and their settling by less than 0.3 ns (bias_settle block bench,
codes 0, 3 and 7, all five corners, with 3.15 um), and dac_load at tt gives the same currents.

## CI over its CPU budget: three attempts

A CI run with every bench at gear 1e-4 and the chirp swept over 300 ns took 3,918 s and 408
CPU minutes, against 30 minutes and 150. Three attempts brought it down, each measured by
`bash .ci/run` on a clean clone with an empty HOME on 8 cores. Trap at reltol 3e-4 for most
benches and a 100 ns chirp sweep gave 1,842 s and 192 minutes (commit 308e6c7). Merging the
DAC's units into finger devices took 30 devices out of every run, about 9 % of a chirp. Moving
function, mc, lock and core_div to trap, once their request edges were placed off trap's 20 ps
step lattice, gave 1,455 s and 169 minutes (commit a685579). The next run, of commit 3541bdb,
in which every harness deck follows that rule, gave 1,198 s and 139 minutes, although its
benches at tt took the time points of doc/tolerance.md to within 0.2 %, so the rule did not
cut the work, and the difference is most likely the machine's load. The lock bench then went
back to gear 1e-4, because under trap one of its periods at tt sits on the lock measure's
half-cycle bound (doc/tolerance.md), and the run of commit 52b7835 took 1,311 s and 149
minutes. The budget is met there with no margin. Trap takes close to one time point per 20 ps
.tran step in every bench (doc/tolerance.md), and each bench simulates only what its rows ask
for: the function deck counts 100 periods of each modulus, the chirps hold and sweep for 350
ns, and the ten mismatch samples of both chirps are about half the CPU time by the figures at
tt. A longer .tran step, the next lever, needs its own tolerance comparison at every bench and
moves the step lattice that the request edges avoid.

## The model's first gated chain missed the /4 low edge by 55 MHz

The model bench's block runs went through three versions before its edges agreed with the
circuit's, each run at tt on the extracted core. The runs of the earlier versions were in
scratch folders and are not kept. Only the last version is in prescaler/model.py.

The first chain drove the core's INJ from an ideal source that replayed one cycle of INJ from
a pulse former run, with a 10 ps and then 5 ps .tran step, and it lost /4 from about 4.25 GHz
while the circuit's trials held to 4.35 GHz. Three things were behind the difference. The
DAC's buffer leg was left open, which moved the end of the long /4 interval by 1.5 ps, so the chain now
carries the buffer's mirror diode. The buffer's pulse widens by 2 ps over its first 30 ns as
its input coupling settles, so the replayed cycle is now taken after 32 ns. And INJ's width
depends on the integration step, 102.0 ps at 5 ps, 102.5 ps at 10 ps and 104.0 ps at 20 ps at
4.2 GHz, so the block runs now use the 20 ps step and the integration of the harness, as the
circuit's trials do. The edge itself moves with the integration too: with gear at 1e-4 the
circuit held /4 at 4.30 GHz and lost it at 4.35 GHz, where trap at 3e-4 held it.

With those mended, the model bench gave edge_error_mhz 55, from the /4 low edge (362 MHz
against 417). At low input frequencies a stage arms in the tail of the pulse that released its
predecessor, and its node drops by the charge it shares with its pull-down. At 0.4 GHz the node
dropped to 0.75 V in the chain and to 0.68 V in the circuit, so the circuit's successor flipped
within 1.9 ns, before the next pulse. The ideal source took none of the kickback that the
arming stage puts on INJ. The chain now keeps the buffer's INJ driver (its two output devices,
checked against circuit/inbuf.spice by a test) and replays the driver's input instead, and
the bench gave 35 MHz, with the model 15 to 35 MHz below the circuit at every edge.

Two simpler terms were tried before and dropped. A wait measured after a gap in a 3 GHz pulse
train lasted 5.3 to 7.5 ns, against 1.6 to 2.6 ns in chains at 0.3 to 0.5 GHz, because the
charge shared at arming depends on the pulse rate before it. So each low edge is now bisected
on the chain at its own frequency. For the /4 high edge, requiring the late fall to reach 10 %
of the supply before INJ falls through half put the edge at 3.95 GHz (by hand, from the plain
ring's fall and the chain's long interval), against 4.36 GHz in the circuit. A late fall that
ends as INJ falls leaves its node part-way, and the next rise starts slow, so the acceptance is
no fixed level, and the edge is bisected on the chain as well.

## The model and edge benches take CI over its budget

Adding edges4, edges5 and jitter at five corners, the model bench at tt and the reference_units
faults (the trim bench at five corners and the model bench again, each on a patched copy)
took CI from 1,311 s and 149 CPU minutes (commit 52b7835) to 2,141 s and 262 CPU minutes (CI
run of commit 9aae3d2), against 30 minutes and 150. The model bench's chain runs already stop
at their first bad period, and a single run of it at tt took 19.4 CPU minutes with other runs
sharing the machine. The budget stays open in signoff/pending. The levers left are
the benches still at gear moving to trap, shorter trials near the edges and fewer corners for
the edge searches, which judge only stretch rows.

## A stage armed in the tail of the pulse lost /5 in a mismatch sample

A second fixed-seed draw of twenty samples of the /5 chirp at tt (signoff/mismatch.toml, run
with `--seed 2`) counted 5 pulse errors in sample 20014 on the core with a one-finger
injection device, five periods of 4 input cycles between 2.89 and 3.0 GHz in the sweep, while
the locked row's ten samples and 40 samples of the first draw held. That sample's deck, rerun
with the ring nodes saved, shows the cause. Each gated fall crosses half of VDD 10 to 30 ps
after INJ rises, and the next stage's input rises through half of VDD about 70 ps later, while
INJ stays above half of VDD for 108 ps at tt (124 ps in this sample, whose pulse former makes
a long pulse). So every stage is armed inside the pulse that released its predecessor. Its
output then shares charge with the pulldown node below its switch, which INJ's falling edge
has left below ground, and the rest of the pulse pulls it down further. Once it crosses half
of VDD the stage has fallen a pulse early. Stage 5 fares worst, because INJ5 reaches it
through the switch 17 ps after INJ. Without mismatch the same happened from code 4 up (/5 at
2.85 GHz, 70 ns runs on copies, extracted core).

The pulse width spreads widely over mismatch: over 40 samples of the buffer alone at tt
(pulse_former load, 3.0 GHz, 300 mV) INJ stays above 0.6 V for 107 ps with a sigma of 6.7 ps.
Drawing the three devices that set the delay's slow edges (XMD1N, XMD2P and XMD3N) at four
times the area, with the same W/L, left the sigma at 6.3 ps over 30 samples.

The mend is in the ring and the trim search. The injection device is two 1 um fingers on a
shared drain, 0.38 against 0.68 um2 of junction on the pulldown node, so an armed stage shares
less charge. The stage cell is 0.52 um wider and the core 659 um2, DRC and LVS clean
(signoff/core.toml in the CI run of commit 9f7b4c0). The
nominal core then holds /5 at 2.85 GHz up to code 5 (70 ns runs on copies, extracted core),
and the search's window at tt grows to codes 0 to 5 (trim bench, CI run of commit 9f7b4c0). Its middle code, 2, left sample 20001 of the same draw with 81 errors by the same
mechanism, because a stage's rise hardly quickens with the code near the top of the range. So
the search records the code whose delay, one over the DAC current, lies nearest the middle of
its bounds' delays: 1 at tt, 5 at ss_hot, 1 at ff_cold and 0 at ff_hot. On the tree of commit
7c20f0a the twenty samples of the second draw hold with no error (`signoff sim
signoff/mismatch.toml chirp5 --corner tt --samples 20 --seed 2`), and so do thirty samples
each of chirp4 and chirp5 at tt from a third draw (`--samples 30 --seed 3`).

The low lock edges moved with the device, and the model's first search lost them. In the model
bench of `bash .ci/run` on a clean clone of the first version of this mend (commit 19f9629)
the circuit's /4 low edge lay below the 0.3 GHz end of the span, and its /5 low edge near 493
MHz against the model's 418 MHz, past model_agreement's 50 MHz. The chain does not hold or fail
in order of frequency below its low edge. At tt, /5, fixed-frequency chain runs held at 440
and 450 MHz, failed at 400 to 430 and at 459 and 470 MHz, and held from 480 MHz up, and the
circuit's trials failed at 440 and 459 MHz and held at 480 and 500 MHz (runs on copies,
extracted core in schematic blocks). A
bisection can end in such an island. In the chain at 459 MHz the rises come earlier from one
round of the ring to the next (stage 3's at 105, 97 and then 67 ps after INJ in three rounds),
so each armed stage waits longer and droops further, until node 4 droops far enough during a
wait to turn on stage 5's pull-up, and stages 4 and 1 fall in the same pulse: a period of 4
cycles. The model's search now confirms each edge with chain
trials 20, 40 and 60 MHz toward the band, bisects again above a failing one, and reaches down
to 0.2 GHz. The model bench at tt (signoff sim, extracted core, and the CI run of commit
3ede972) then put the edges at 284, 4208,
452 and 4772 MHz and the circuit's at 309, 4223, 487 and 4787 MHz, so edge_error_mhz is 35,
with the model 15 to 35 MHz below the circuit at every edge, as before the mend.

The mend cost a planted fault its catch. reference_units draws the DAC's reference diode with
half its units, so every leg doubles, and on the one-finger core the model then put its /5 low
edge at 2970 MHz, inside the trim window, which failed model_window. In the faults check of
the CI run of commit 3ede972 the model's chain under the fault ran faster (plain ring at 1670
against 1349 MHz, /4 edges at 1014 and 5015 MHz, /5 high edge at 5447 MHz), and its /5 low
search held and failed in islands from 1.4 to 1.8 GHz and found no confirmed edge within its
24 trials, so model_window had no value and the fault counted as not caught. Its first
bisection had ended near 1.49 GHz, so the wider /5 range of the two-finger device, not the
confirmation, keeps this fault out of the window. A reference drawn with sixteen units, every
leg at half current, put the model's /5 high edge at 3.2 GHz, inside the window, but /4 failed
at 3 GHz and both low edges held at 0.2 GHz, so the model bench gave no value either (a run on
a copy, not kept as a fault). The entry stays in signoff/pending.

An earlier note put much of the /5 low-edge difference on the buffer's footer reaching the DAC
through IBUF, from a copy whose buffer mirror was fed by an ideal 10 uA and which held /5 at
448 MHz. That run was 120 ns long, and its ring left /5 at about 90 ns. PBIAS's mean agreed to
0.1 mV with and without the change, so no run shows that the footer matters.

Tried and not kept:

- Keeping the INJ pre-driver in the chain moved the model's /5 low edge to 394 MHz on the
  first version of the mend, further from the circuit's.
- Copies of the modulus switch, held in /5, in front of stages 1 to 4, so every stage sees
  INJ5's timing. In a netlist emulation on the extracted core their junctions and the gates
  behind them loaded INJ so that its peak fell to 0.94 V and its pulse to 87 ps at tt, and
  three of twelve samples of the draw ran /6 or /10 from pulses that no longer reached VDD.
- A stronger switch (2 and 4 um, two fingers) cut INJ5's lag only from 17 to 12.5 ps in the
  pulse_former load, and lowered INJ's peak from 1.17 to 1.14 V.

## INJ's width spread with mismatch past both ends of the ring's /5 window

The draw bench (signoff/draw.toml: /5 on a 40 ns chirp from 2.85 to 3.15 GHz, the first 64
samples of the first fixed-seed draw at tt) counted 9 pulse errors in sample 64 on the buffer
of commit 2a4884e. INJ stayed above half of VDD for 135.8 ps in that sample, against about
107 ps nominal, so a stage armed in the tail of a pulse fell in it, as in sample 20014 above.
Over the 64 samples INJ was 83.0 to 135.8 ps wide with a sigma of 9.0 ps, and the narrow
samples were low as well: INJ's lowest peak was 0.99 V and INJ5's 0.89 V. A pulse that left
the gate short came out of the driver shorter and lower, and behind the modulus switch stage 5
then needs longer than the pulse to fall. Every run in this note has the extracted core inside
the schematics of the other blocks, except the pulse_former and pulse_spread benches, which
run the buffer alone as a schematic.

The driver stretched the spread. Over 100 samples of the buffer alone at tt (pulse_spread
block bench, the pulse_former load, 3.0 GHz and 300 mV) INJ's width had a sigma of 9.4 ps but
pulse_b's, at the gate, only 3.3 ps. The gate ended the pulse through one 0.5 um PMOS into a
0.5/1 um first driver stage, so pulse_1 and pulse_2 did not reach the rails within a 100 ps
pulse, and each stage narrowed a short pulse more than a long one.

These were tried on copies of the tree:

- The whole gate doubled (edge side too), the first driver stage at 0.7/1.4 um and a faster
  delay. INJ was 100 ps at tt, but at ss_cold from 300 mV it peaked at 0.85 V at 3.0 GHz and
  gave no pulse at 3.25 GHz (pulse_former bench), because the squarers can't drive the larger
  edge load there.
- Only the gate's delay_b side doubled (NMOS 1.2 um, PMOS 1 um) and the first driver stage at
  0.7/1.4 um. The sigma fell to 6.1 ps, and no sample of the draw was narrower than 95.5 ps or
  lower than 1.13 V, but INJ was 110 ps at tt and sample 64 still lost lock at 130.5 ps (draw
  bench, 14 errors).
- The same with XMD3N at 0.6 um: INJ was 101 ps at tt, but 137 ps at ss_cold at 3.0 GHz and
  103 ps at 3.25 GHz, and at ss_cold chirp_div4 counted 44 errors and chirp_div5 17 (chirp
  benches). The ss_cold pulse at 3.0 GHz stays about 1.35 times the tt one in every variant
  tried with the small edge side, so tt can't go much below 105 ps.
- Longer delay devices (XMD3N 0.9/0.26 um) narrowed the ss_cold pulses more than the tt ones
  (103 ps at tt, 124 and 54 ps at ss_cold at 3.0 and 3.25 GHz, pulse_former bench).

The buffer keeps the second form with XMD3N at 0.52 um: INJ is 105 ps at tt, 142 and 114 ps at
ss_cold at 3.0 and 3.25 GHz and 72 ps at ff_hot (pulse_former bench), both chirps hold at
ss_cold (chirp benches on a copy), and pulse_spread gives a sigma of 6.2 ps for INJ and 3.2 ps
for pulse_b, with INJ's lowest peak at 1.16 V. The buffer draws 428 against 403 uA at 3.0 GHz.

The narrower pulse moved the trim code. The trim bench's window grew to codes 0 to 7 at tt
and 0 to 6 at ff_cold, and the middle in delay became code 2 at both. At code 2 sample 64 lost
lock again (11 errors, draw bench with tt at code 2). A 102 ns version of the draw5 deck without
mismatch, with XMD3N narrowed on copies, puts the nominal ring's /5 wide edge between 119 and
123 ps at code 2 and between 127 and 131 ps at code 1, so a code costs about 8 ps of pulse.
The narrow end lies far below the draws: the nominal ring held /5 with 80 ps pulses of 0.98 V
peak on a copy with a shorter delay.
The recorded code therefore lies a third of the way from the slow bound's delay to the fast
one's, which gives code 1 at tt and ff_cold, 5 at ss_hot and 0 at ff_hot, as before. With it
the draw bench counts no error in the 64 samples, INJ is 89.3 to 126.2 ps wide (sigma 6.3 ps),
and its lowest peak is 1.10 V and INJ5's 1.05 V, in the CI run of commit 65332f8 as on the
copies. The twenty samples of the second draw (signoff/mismatch.toml) hold in that run too.
The widest sample, 64, lies within about 1 to 5 ps of the wide edge at code 1, so the wide end
of the window keeps little room for a sample much wider than the draws so far.

## /5 lost at the band's top at ss_cold from 300 mV at the pin

The harness set its 50 ohm source 3 % above the stated amplitude, so the benches drove the pin
at 302 to 307 mV for 300 mV. At ss_cold that decided /5 at 3.15 GHz. With the pin at 300.2 mV
(source gain set for each corner by make source-gain), on the buffer of commit 65332f8 the mc
bench counted 11 bad periods at ss_cold after the /4 to /5 switch at 3.15 GHz, the new mc_top
bench 17, and /5 at 3.15 GHz from enable after a long disable (new lock_top bench) was not
locked 38 ns after enable (run of commit 6cc55f0). In each the ring ran six input cycles a
period at code 7, the DAC's top. The chirp benches had passed, because they reach 3.15 GHz
with /5 already locked.

Cause: the strengthened gate of 65332f8 (XMD3N 0.52 um) narrowed the ss_cold pulse with the tt
one. At ss_cold and 300 mV at the pin, INJ was 132.7 ps at 3.15 GHz and 89 ps with 0.81 V
peak at 3.25 GHz (pulse_former bench, schematic), too short for the ring's falls at code 7 at
3.15 GHz. Every sizing of the gate and driver moves the tt and ss_cold widths together, the
ss_cold one about 1.6 times as far, so a wider ss_cold pulse costs the tt mismatch draw its
wide end, where sample 64 of the draw bench already lay within a few ps of the ring's /5 edge.
More DAC current does not help: with the DAC's base leg at 6 units instead of 3 (code 7 at
13 units), mc_top still counted 10 bad periods at ss_cold and lock_top did not lock (a copy).

These were tried on copies, each with the pulse_former bench (tt 3.0 GHz, ss_cold 3.15 and
3.25 GHz, all at 300 mV at the pin) and then the whole IP:

| Change against 65332f8 | INJ tt / ss_cold 3.15 / 3.25 GHz | ss_cold mc_top, lock_top | tt draw bench |
|---|---|---|---|
| XMS2N 0.7, XMI2N 3.0, XMAP2 1.5, XMD3N 0.8 um | 106.7 / 145.1 / 122.8 ps | 0, 16.9 ns | sample 64 at 132.2 ps, 17 errors |
| XMS2N 0.7, XMI2N 1.8, XMAP2 1.5, XMD3N 0.6 um | 102.8 / 136.0 / 127.5 ps | 0, 16.3 ns; 3 bad periods and no lock at 290 mV | 0 errors, 85.0 to 125.0 ps, sigma 6.8 |
| XMS2N 0.7, XMI2N 2.4, XMAP2 1.5, XMD3N 0.8 um | 102.7 / 137.7 / 119.0 ps | 0, not locked in 38 ns | not run |
| XMS2N 0.7, XMAP1 0.2, XMD3N 0.52 um | 106.7 / 147.3 / 146.6 ps | 10 bad periods and no lock at 280 mV | sample 64 at 126.6 ps, 0 errors |
| XMS2N 0.7, XMAP1 0.2, XMD3N 0.6 um (kept) | 102.4 / 140.8 / 138.5 ps | 0, 15.0 ns; holds at 290 mV, not at 280 | 0 errors, 87.4 to 122.8 ps, sigma 6.2 |

A stronger second driver stage (XMI2N) widens the ss_cold pulse about 1.85 times as far as
the tt one, because it acts on pulse_1's slope, which is slowest at ss_cold, but it also
spreads INJ more with mismatch (sigma 8.6 ps in the draw of the table's first row). The edge-side PMOS of the
gate, XMAP1, acts at ss_cold alone: at tt edge falls about 75 ps after delay_b has ended the
pulse, while at ss_cold it falls only 10 ps after, so a strong XMAP1 ends the ss_cold pulse
early. At 0.2 um it widens INJ by 15 ps at ss_cold and 2 ps at tt. The second squarer's NMOS at
0.7 um ends edge sooner, so the delay line recovers inside the cycle at ss_cold to 3.25 GHz.

The buffer keeps XMS2N 0.7, XMAP1 0.2 and XMD3N 0.6 um. pulse_spread gives INJ a sigma of 6.0 ps
and pulse_b 3.0 ps, with the lowest INJ peak at 1.15 V, and the buffer draws 427.5 uA at tt and
3.0 GHz (428 before). The draw bench counts no error in its 64 samples, INJ 87.4 to 122.8 ps
(sigma 6.2 ps), lowest peak 1.10 V, INJ5 1.03 V, so the widest sample sits about 4 ps further
inside the wide edge than before. At ss_cold and 3.15 GHz /5 holds from 290 mV at the pin and
not from 280 mV (mc_top, lock_top on a copy); with the buffer of 65332f8 it failed at 300 mV
and held at 310 mV. The wider ss_hot pulse widened the trim window there to codes 3 to 7, and
the table takes the search's new code, 4. In the CI run of commit 71e8d66 mc_response_top and
lock_time_top hold at every corner (lock_top 15.0 ns at ss_cold), every row that held before
holds at each corner, the least input at ss_hot came to 148.7 mV, and the ss_cold high edges
rose to 3180 MHz.
