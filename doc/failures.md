# Design failures

Each entry is a failure met while designing, with its cause and the fix. Runs are
schematic simulations unless they say otherwise. The block runs of the core with an ideal
INJ drive were exploratory decks and are not kept in the repository; the buffer and DAC
block runs are the benches of signoff/blocks.toml.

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
signoff/blocks.toml, schematic), where 1.08 V leaves both devices near threshold at the trip point. Its gain at 3 GHz falls from 8.4 dB at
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
signoff/blocks.toml, schematic). At tt it holds both moduli at 2.75 and 3.25 GHz with 120 ps
pulses at code 7 and with 160 ps at code 0. At ff_hot only 80 ps pulses at code 0 hold all
four cases, and wider pulses or more current make two falls in one pulse (/3). At ss_cold no
case holds: even 160 ps pulses at code 7 give /5 to /6 at 2.75 GHz with MC low, so the
ring is too slow there whatever INJ does. Its 0.5 um injection device and pull-down in
series, at 1.08 V and -40 C, and the 3.4 um starving device at about 48 uA, set that speed.

Not fixed yet. The ring needs a stronger gated pull-down and more current at the slow corners,
which a trim range of 1.28 to 1 cannot give. This note is the first of the recorded attempts on
the rows that fail at ss: function_corners, the chirp rows, sensitivity, mc_response,
lock_time and trim_recorded.

## Equal stage loads slow the first-cut ring out of /4

Stages 2 to 5 were given the same load as stage 1, which drives the output buffer: the output
buffer's first inverter (0.22/0.44 um) moved into the stage cell, and every stage drove its own
copy. Stages 2 to 5 then carried about 1.3 fF more each. At tt and code 3 the function bench
counted 46 pulse errors at /4 and none at /5, and the mc bench 49 bad periods (schematic, the
committed benches on that variant of ring.spice and outbuf.spice, which is not kept). The
first-cut ring has too little speed at /4 near the top of the band to carry the extra load.

Not fixed. The stage cells stay unequal until the ring is made faster; the item is on the
pending list.

## The input buffer with its pulse former: pulses at tt and ff_hot, not yet at ss_cold

The buffer in the IP now has a gain stage whose NMOS copies four times the 10 uA at IBUF and
whose PMOS biases itself through RF, an AC-coupled self-biased squarer, an inverter, and a
pulse former (a NAND of the edge and its copy three inverters later) that drives INJ. Its
block runs (pulse_former bench of signoff/blocks.toml, schematic, 1.03 times the stated pin
amplitude through 50 ohm, INJ loaded by five 2 um gates, the modulus switch and 8 fF) give:

| corner | pin | width at 3.0 GHz | INJ peak | buffer supply |
|---|---|---|---|---|
| tt | 150 mV | 163 ps | 1.22 V | 388 uA |
| tt | 300 mV | 163 ps | 1.22 V | 417 uA |
| ss_cold | 150 mV | no pulse | 0.3 mV | 57 uA |
| ss_cold | 300 mV | no pulse (202 ps at 2.75 GHz) | 5 mV | 128 uA |
| ff_hot | 150 mV | 126 ps | 1.32 V | 479 uA |
| ff_hot | 300 mV | 126 ps | 1.32 V | 481 uA |

The window follows the gate speed and does not move with the mean of the gain stage's input
(w moves from 0.488 to 0.487 while the mean of the PMOS gate moves over 67 mV and that of
the stage's output over 126 mV, inbuf_window bench, tt), but it is about half the cycle,
against 0.3. The NAND and the driver take about 50 ps for each edge, which adds to the three
inverter delays. The supply is twice the budget. The INJ load alone is about 33 fF, which
costs 100 uA at tt and 3 GHz, and a driver with 30 ps edges needs about 13 fF of gate, so
200 uA leaves little for the gain stage's 40 uA and the rest of the chain.

These were met on the way:

- A self-biased inverter whose current was limited by a mirrored NMOS below it had no
  headroom at ss_cold, where the trip point needs most of 1.08 V, and the mirror fell into
  triode at 7 to 17 uA. Biasing the NMOS gate from the mirror and only the PMOS through RF
  gives each device its own Vgs, so the stage draws its 40 uA at every corner.
- With the NMOS gate coupled from the pin by its own capacitor, the 10 uA at IBUF needed
  5 ns to charge it after EN, and the transmission gate across RB is near 100 kohm at mid-rail
  at ss_cold. The NMOS gate is now coupled from the PMOS gate, so its capacitor holds only the
  0.1 V between the two biases.
- The gain peaked by 2 to 3 dB below 300 MHz. A decoupling capacitor behind the header made
  the PMOS's degeneration fall with frequency, and the squarer's Miller input resistance, seen
  through a 4 um coupling capacitor, loaded the gain stage below about 700 MHz. Without the
  capacitor and with a 3 um one the peaking is 0.09 to 0.23 dB.
- A squarer DC-coupled to the gain stage does not work at both ends, because the stage's
  output sits at 0.41 V at ss_cold and 0.88 V at ff_hot while a logic trip point moves from
  0.52 to 0.64 V. A class-A squarer with a replica of the stage's PMOS and a mirrored NMOS sink
  tracks that level but its falling edge at 13 uA took most of a cycle.
- A delay made by a stack of three minimum NMOS devices was so slow at ss_cold that the NAND
  never released and INJ stayed high. Three small inverters replace it.

Not fixed. From 150 mV at ss_cold the gain stage swings 0.12 to 0.70 V, but the self-biased
squarer, whose trip-point current is a few uA per um there, does not follow at 3 GHz. The
start-up row misses in the IP at tt (21 ns) and ff_hot (20 ns), where the bias drifts by about
20 mV for 20 ns after the switches open.
