Design failures
===============

Each entry is a failure met while the design was built, with its cause and
the fix. Figures are from ngspice runs on the schematic netlists at tt unless
an entry names a corner or the extracted notch core.

Interstage gain
---------------

The first cut gave S21 of 3.8 dB. Node X was an unresonated 1.6 nH (a 3 nH Ld1
in parallel with the 3.3 nH that the notch branch shows at 2.44 GHz), so its
impedance was 26 ohm. Ld1 went to 6 nH and CX (1.8 pF of MIM) was added at X,
which resonates X at 2.44 GHz and gives about 18 dB from the port to X.

Output match
------------

X to RFOUT then lost 4 dB, because D2 was not matched to the 50-ohm port. Ld2
went to 8 nH and Co to 0.39 pF, an L-match that presents the port near the
loss resistance of Ld2. S21 rose to 19 dB.

Notch centre
------------

With C1 = 4.9 pF and C2 = 3.8 pF plus the bank, the notch sat at 1.36 GHz at
F = 4. Mf's gate and source capacitance and the switches' junctions add to
both, so C1, C2 and the bank were cut by 12%, which puts F = 4 at 1.44 GHz.

Input match
-----------

S11 was -12 dB with Lg = 6 nH and Ls = 0.6 nH. Lg = 7 nH and Ls = 0.7 nH bring
it to -22 dB across the band, for 0.4 dB of gain.

Bias under a slow ramp
----------------------

The start-up row missed at 7.9 us for the 100 us ramp. Two causes were found.
The bench first read the total supply current, which follows VDD during the
last 10% of a slow ramp, so it now reads the core current across RCORE. The
core current itself then still moved 0.4% for each 1% of supply, so the core
and its mirrors went from L = 1 to L = 4 at the same W/L. The 100 us ramp now
settles in 1.7 us at tt and 3.4 us at ss_hot.

Device bins
-----------

The kit's models have no bin for an nfet_01v8 of L = 1 with 2 um fingers, for
one wider than about 1000 um in total, or for a pfet_01v8 of L = 20 at ss.
Those devices are now 4 um fingers, four 1000 um snubber devices and two
L = 8 devices in series for the start-up pull-up.

Source temperature in the noise bench
-------------------------------------

ngspice 45 takes the thermal noise of a resistor with an instance ``temp`` at
that temperature in kelvin plus TNOM in Celsius, so a source at 16.85 C
was counted at 317 K and the noise figure read low. The noise bench is now a
command that sets ``dtemp`` on the source from the corner's temperature. The
measurement test of a matched attenuator with ``temp`` stays in as a listed
miss and the one with ``dtemp`` passes.

Trim at corners whose conditions are range ends
-----------------------------------------------

ss_hot, ss_cold and ff_cold sit at two of the range ends that trim checks, and
the first trim code stored both sweeps under one key, so it lost the default
pair and stopped. The corner's own sweep is now kept apart.

Noise figure at ss_hot
----------------------

The first full run gave 5.11 dB at ss_hot against 5 dB (3.26 dB at tt), over
the 4.6 dB budget. M1 ran at 3.5 mA at tt and the constant-gm bias lowers its
current where the resistors are high, so gm1 was short at ss_hot. MP3 went from
W = 48 to W = 56 (M1 at 4.2 mA at tt), which gives 4.86 dB at ss_hot and
3.13 dB at tt for 0.5 mA more supply current (7.97 mA at Q = 15). W = 64 gave
4.67 dB for 8.46 mA and was not taken. The margin at ss_hot is small and is
looked at again when the corners are closed.

Bias core headroom
------------------

At 1.71 V and 85 C with the resistors low, the first constant-gm core left
saturation. At ss its PMOS diode took 1.39 V at 45 uA, VP sat at 0.32 V and
MN2 was out of saturation, so the 100 us ramp settled in 8.9 us (ss) and
8.0 us (ff) against 5 us. Even at tt the core current moved 1.7% (-20 C) and
2.5% (85 C) between 1.62 and 1.89 V. We tried, in ngspice runs outside
signoff with the whole amplifier in the bench fixture:

- L = 8 for the whole core at the same W/L, which changed nothing (1.6% from
  1.71 to 1.89 V at tt);
- a low-Vt PMOS mirror, which freed about 0.5 V of headroom but left a slope
  of about 0.7% per 100 mV, set by MN2's drain conductance (4.8 %/V, and
  no length takes an NMOS here below about 2 %/V);
- K = 16 without a cascode (0.7 to 0.8%), and a cascode on the K units with
  its own bias (0.61% at K = 4, 0.41% at K = 8, 0.27% at K = 16);
- an L = 8 mirror, which put about 35 pF on VP. The start-up kick then
  overshot by about 40% and Mf's current was still 4 to 7% off 1 us into the
  ramp bench.

The core now has a low-Vt PMOS mirror at L = 4, K = 16 separate units of MN1
under the cascode MN2C, whose gate bias comes from a quarter of the core
current into a narrow diode. The worst change from 1.62 to 1.89 V is 0.44%
(ss with resistors low, 85 C) and start-up takes at most 0.37 us, over the
four corners (``bias_supply`` and ``startup`` in CI) and the crossings
(``make crossings``).

Noise figure at ss_hot, second pass
-----------------------------------

At 4.86 dB, ss_hot had 0.14 dB of margin, and a mismatch run put half of its
samples over 5 dB. A per-device ``.noise`` split gave F - 1 at ss_hot as M1
0.74, stage 2 0.51, Lg 0.41 and RX 0.13 (tt: 0.36, 0.17, 0.28 and 0.09). M1
ran 14% below its tt current at ss_hot. About 6% of that is the core current
(RCORE 16% high), and the rest is M1's drain sitting at VDD minus M2's VGS
while its diode replica MR1 sits at its own VGS. No resistor type of the kit
avoids the drop (from tt to ss_hot res_high_po rises 16%, res_generic_po 25%
and res_generic_nd 14%), and holding M1 at its tt current would still give
about 4.64 dB. So M1 needs more current:

.. list-table::
   :header-rows: 1

   * - MP3 against the core branch
     - nf at ss_hot (dB)
   * - 1.75
     - 4.89
   * - 2.0
     - 4.70
   * - 2.25
     - 4.54
   * - 2.5
     - 4.42

We took 2.25 (M1 at 4.8 mA at tt, supply current 8.96 mA at tt), since 2.5
costs about 0.45 mA more. These figures come from ngspice runs of the whole
amplifier with the new bias core, outside signoff.

Frequency bank out of range
---------------------------

On the first cut, trim picked F = 0 at ss_hot and ss_cold and F = 7 at
ff_cold. At F = 4 the notch sat at 1.35 GHz at ss and 1.54 GHz at ff against
1.44 GHz at tt, so the capacitor corners alone move it by about 6.5% each
way, and the seven steps of the first bank (C2 of 3.4 pF plus 1, 2 and 4
units) spanned only 11%. Because C1 is in series, each added unit of C2
moves the notch less than the one before, so the top codes crowd together.
We swept variants on the schematic, each a copy of the project with its
notch_core netlist edited, through ``signoff sim signoff/pienotch_lna.toml
trim --corner tt,ss_hot,ff_cold --samples 0``:

.. list-table::
   :header-rows: 1

   * - C1, C2 fixed, bank (units)
     - picks at tt, ss_hot, ff_cold
     - with 150 fF more at S, 50 fF at G
   * - 12, 9, 1/2/4 (first cut)
     - 4, 0, 7
     -
   * - 12, 6, 2/4/8
     - 3, 1, 6
     - 2, 0, 4 (with 300 fF and 100 fF)
   * - 16, 4, 1/2/4
     - 5, 3, 7
     - 5, 2, 7
   * - 13, 3, 2/4/8
     - 4, 2, 7
     - 3, 2, 6
   * - 16, 3, 2/4/8
     - 3, 2, 5
     - 2, 1, 4
   * - 14, 2, 2/4/8
     - 4, 3, 6
     -

We took 14, 2 and 2/4/8. A larger C1 makes the series capacitance follow C2
more closely, which spreads the top codes, and the small fixed C2 raises the
centre ahead of the extraction. On the extracted core trim picks F = 3 at
tt, 2 at ss_hot and ss_cold and 5 at ff_cold.

Drawing the core
----------------

- Magic's ``gencell`` silently drops a new instance that lands exactly on an
  identical one, and 59 of the 60 unit capacitors vanished. The script now
  makes each device away from the layout and then moves it into place.
- Magic in batch mode exits 0 after a Tcl error, so ``make layout`` checks
  its log for errors and the GDS for its presence.
- A via2 under a MIM capacitor breaks capm.8, so the bottom-plate vias sit
  beside each unit.
- The 40 um bank switches needed a substrate tap ring of their own (LU.2).

Negative resistance against F
-----------------------------

The F bits switch legs of the DAC reference so that gm_f follows C1 + C2,
but R_neg at Q = 15 still rises from 1.3 ohm at F = 0 to 5.3 ohm at F = 7 at
tt on the extracted core (the ``core`` bench of signoff/notch_core.toml). The
gm_f term itself tracks. What does not is the conductance at S (Mf's body
effect, about 1.1 mS, its drain conductance and the DAC's output), which
turns into series loss as 1/C2 squared and weighs most at F = 0, where C2 is
smallest. On the schematic with the legs held on (constant DAC current)
R_neg runs from 1.8 to 3.7 ohm, so the legs over-compensate above F = 3.
Trim takes the spread out, and the top code leaves R_neg positive at every
F code and corner (0.64 ohm at worst, F = 0 at ss_hot, in CI), which
our ``rneg`` row holds. Flattening it needs less conductance at S, not other
leg sizes, and is left open.

Verilog-A model
---------------

- The first model bench put the model's notch at 1.55 GHz for F = 3, Q = 8
  at tt against 1.435 GHz on the transistors, while the same fitted
  equations solved as a network in Python gave 1.435 GHz. The cause was
  OpenVAF: ``pow()`` of a base that depends on the trim pins gave a wrong ac
  response, although the operating point and the decoded codes were right.
  gm_f's power law is now written with ``exp`` and ``ln``, and a test
  compiles the model and compares it with its network equations at four
  code pairs that set and clear every bit.
- Some block parameters could not be told apart from the port sweeps, so
  repeated fits landed on different values with the same response. In
  lna_output, Cc and a capacitance from G3 to ground form a divider whose
  parts no port sees, and with R3 near 1/gm3 only gm3/(1 + gm3*R3) is seen.
  In notch_core, a capacitance from G to ground beside C1 and C2 makes three
  capacitors that the eight F codes cannot split. We dropped those
  parameters, so every remaining one is recovered by the fit tests, and the
  fit error stays at or below 0.53% for every block at the four corners
  (0.527% for the core at worst, in the CI runs of commits 8668b6f and
  77ca131).

Stage currents over the corners
-------------------------------

At F = 7, Q = 15 the supply current was 14.84 mA at ff_cold against 9.73 mA
at tt (supply bench, all four corners), and S21 spread from 15.9 to 24.1 dB.
The review put this down to the replicas MR1 and MR2 sitting at their own VGS
while M1 and M3 sit under their cascodes. Most of it had another cause: the
replicas were single fingers of 2.5 and 2.6 um, which fall in another model
bin than the 5 um fingers of M1 and M3. At equal bias such a finger carried
0.59 of M1's current density at ff_cold (0.91 at tt). The drain voltage
added about 7% more.

Each replica is now one 5 um finger at L = 0.15 (1/36 of M1, 1/26 of M3,
with RR2 at 26 times R3) under a replica cascode with its gate on VDD, so its
drain sits where N1 or N3 does. A current-mode loop holds the replica at the
mirrored reference current: a PMOS senses the replica cascode's drain and
steers current away from the diode that drives VB1 (or VB2), and a 40 x 40 um
MIM capacitor on the sensed node sets the dominant pole. Two arrangements
came first:

- A low-Vt source follower from the replica cascode's drain to VB1 put that
  drain at 1.51 to 1.56 V and left the PMOS mirror 0.15 V at ss_cold, so M1
  ran 24% short.
- A wider follower met the supply current, but the mirror was still 7 to 9%
  short at the slow corners.

The loop gain, broken at the sensing gate, has 40 to 50 dB at DC, a unity
gain frequency of 46 to 133 MHz and at least 68 degrees of phase margin
(ff_cold) and 14 dB of gain margin. These figures come from scratch ac runs
at the four corners on the bias_gm sheet of commit adcde1d, outside the
project's benches.

Stage currents at F = 7, Q = 15 (supply bench conditions, transient
averages, schematic leaf cells with the extracted core; before is commit
2e4c3e1, after is the bias_gm sheet of commit adcde1d with the other sheets of
2e4c3e1, scratch runs outside the project's benches):

.. list-table::
   :header-rows: 1

   * - current (mA)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - supply, before
     - 9.73
     - 9.00
     - 7.15
     - 14.84
   * - supply, after
     - 9.99
     - 9.76
     - 7.60
     - 10.73
   * - M1, before / after
     - 4.84 / 4.90
     - 4.28 / 4.71
     - 3.49 / 3.71
     - 8.74 / 5.33
   * - M3, before / after
     - 2.36 / 2.31
     - 2.15 / 2.25
     - 1.68 / 1.72
     - 3.51 / 2.50
   * - notch core (Mf and DAC)
     - 2.30
     - 2.35
     - 1.81
     - 2.33
   * - bias_gm, before / after
     - 0.23 / 0.48
     - 0.22 / 0.46
     - 0.17 / 0.35
     - 0.26 / 0.55

With the output match of the same delivery, S21 now spreads from 14.70 dB
(ss_hot) to 21.99 dB (ff_cold) in the CI runs of commits 3796198 and 97eeb39, 7.3 dB, against 8.2 dB before. M1 still runs
about 6% under its replica at tt, ss_hot and ff_cold, which fits the 1.3 ohm
of Ls's coil model that degenerates M1 and not MR1.

Matched mixer port
------------------

The shunt-Ld2, series-Co L-match had a Q near 4 and was tuned by the MIM
corners (capacitors high at ss, low at ff), so S22 in band was -6.0 dB at tt
and -3.0 dB at ff_cold. Re-centring Co with a shunt capacitor CT at the pad
reached only -7.5 dB at the worst corner, and a smaller Ld2 did no better,
because more MIM capacitance then set the resonance. A kit resistor RD2
(res_high_po, about 1.2 kohm) across Ld2 brings the match Q near 3, which the
corners no longer detune: S22 is at most -11.6 dB at the four corners (CI run
of commit 97eeb39). RD2 cost about 1.5 dB of S21 at ss_hot (scratch sparam runs
on the lna_output sheet of commit 99c754c), and Cc went from 25 x 25 to 30 x 30 um to win
part of it back without raising the noise figure. A larger Cc costs input
P1dB at ff_cold one for one with the gain it adds. Resistive feedback from
D2 to G3 was left out, since it would load X and the notch.

The lower-Q match selects less against the image, so the rejection after
trim fell by about 4 dB at every corner (35.6 dB at tt, 31.6 dB at ss_hot
without mismatch, trim bench on the schematic leaf cells with the extracted
core, lna_output of commit 851e251 and the other sheets of 2e4c3e1). The model's
output stage gained the conductance g_d2 at D2, returned to VDD as RD2 is.

Low-gain step and its compression point
---------------------------------------

Steering alone (M2 split into M2A to X, M2B to X in high gain and M2C to
VDD in low gain, 105, 75 and 75 um) gives a step of only 4.9 to 6.3 dB, and it
cannot move the input P1dB, since M1's gate swing is the source EMF times
the input Q and M1's drain current clips near -15 dBm. Four arrangements
acting at M1 were tried, each on scratch copies of the sparam and p1db
benches in low gain, with the other sheets of commit 2e4c3e1 (the fourth is
commit fb884f3):

1. Switched loads at IN and G alone (a resistor and a capacitor through
   switches). At a low-gain S11 of -10 dB they took about 3.5 dB off the gate
   swing, for a P1dB near -11 dBm, because the fixed DC block pins the gate
   voltage once the match is held.
2. The DC block split, with a series switch that removes part of it in low
   gain. With ideal switches this took 14 dB off the swing, but a real 200 um
   switch took the high-gain S11 to -4.7 dB, and 40 to 80 um switches still
   cost 1.3 to 1.8 dB of high-gain S21.
3. A 5.4 pF capacitor switched from SRC to VSS, which resonates Ls and
   degenerates M1 harder, with a switched gate load that takes the added real
   part back out of the input. P1dB reached -6.1 to -6.9 dBm, but the step ran
   to 16.6 dB at ff_cold, since a near-resonant source makes the low-gain
   gain almost independent of gm.
4. The same with 3.6 pF at SRC (CSRC through the 200 um switch MST) and
   0.8 pF at G (CSG through the 5 um switch MSG). This is the design: the
   step is 10.4 to 13.0 dB and the low-gain P1dB -6.6 to -8.8 dBm at the four
   corners, S11 in low gain at most -11.8 dB, and the high-gain noise figure
   at ss_hot rises by 0.074 dB (4.5635 to 4.6376 dB). These figures were taken
   before the bias and output changes of the same delivery.

With the stage currents held, M1 at ff_cold carries 5.3 mA instead of 8.7 mA,
so its drain current clips earlier. The CI run of commit 3796198 gives a
low-gain P1dB of -8.06, -6.72, -8.46 and -10.64 dBm (tt, ss_hot, ss_cold,
ff_cold), so ``p1db_lg`` misses at ff_cold by 0.64 dB. Two more sizes of
CSRC were run on the integrated design (scratch copies, p1db_lg at ff_cold
and sparam at the four corners):

5. CSRC of 2 x 33 x 33 um (4.4 pF): P1dB -9.52 dBm at ff_cold, but a gain
   step of 14.10 dB there (10.47 dB at ss_hot).
6. CSRC of 2 x 36 x 36 um (5.2 pF): -8.39 dBm and a step of 15.16 dB at
   ff_cold.

The two rows pull against each other at ff_cold. In low gain the resonated
source sets the gain almost independently of gm, while the high-gain S21 still
spreads 7.3 dB over the corners, so the step spreads 3.6 dB or more over the
corners inside a 4 dB window. Any CSRC that lifts ff_cold past -10 dBm takes
its step past 14 dB. We kept 3.6 pF, which meets the step, S11 and rejection
rows with margin, and ``p1db_lg`` stays pending with its best figure of
-10.64 dBm. Closing it needs the high-gain spread narrowed further, or a
low-gain path whose gain does not follow the corners, for example a
switched attenuator at the pad sized with the pad and Lg.

Noise figure against the frequency code
---------------------------------------

The noise bench runs at F = 3, Q = 8 at every corner, while trim picks F = 2
at ss_hot. A scratch copy of the noise bench that steps F at Q = 8, run once at
ss_hot on the circuits of commit 97eeb39 (schematic leaf cells, extracted
core), gives:

.. list-table::
   :header-rows: 1

   * - F
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - NF (dB)
     - 5.018
     - 4.631
     - 4.530
     - 4.502
     - 4.490
     - 4.494
     - 4.496
     - 4.500

Over F = 2 to 7, which holds every pick that trim makes at the four corners
and in their mismatch samples, the noise figure moves by 0.040 dB, so the
bench's F = 3 stands for the trimmed part within 0.03 dB at ss_hot. It does
not hold over every code: at F = 0 and 1 the notch sits high (near 1.68 GHz at
F = 0) and its pole, closer to the band, adds 0.13 to 0.52 dB. F = 0 at ss_hot
is above the specification's 5 dB and is never a trimmed code there.

Bench run times
---------------

The long transients cost more than their figures need. The p1db deck kept
every node of every step in memory (about 2.3 GB for a run) and stepped at
2 ps, 590 s at tt with the extracted core (``signoff sim`` on commit
c13a199). At 4 ps (102 points a cycle) it gave the same P1dB at tt to
0.01 dB (-19.92 against -19.915 dBm) in 330 s, and it was then made to save
only v(rfout). The low-gain copy of that deck kept the 2 ps step and every
node, and one run of it reached 3.0 GB.

Each of the five long benches was then cut as follows:

- p1db and p1db_lg save only v(rfout), free each step's plot, step at 8 ps
  (51 points a cycle) and run 40 ns a level instead of 60 ns, keeping the
  last 10 ns. In the old runs the tone at every level was within 0.01 dB of
  its 60 ns value by 40 ns, and within 0.004 dB at the levels around the 1 dB
  point. First level and stride are unchanged, so the reference gain and the
  two levels around the 1 dB point are the same as before. The sweeps end
  two levels earlier, at -14 dBm in high gain and -4 dBm in low gain, which
  is still past the 1 dB point at every corner of the CI runs (at most -16.98
  and -6.72 dBm).
- ramp and wake_ring step at 150 ps instead of 20 ps and 40 ps. The voltage
  across Lf is flat once the bias settles, and a growing mode of the notch
  loop still grows under the trapezoidal rule, while the truncation-error
  control shortens the step as soon as that voltage moves. The run length,
  the supply ramp, Q = 15 and all eight F codes are unchanged.
- function saves only v(rfout), keeps the tone from 1 us and stops at
  1.15 us instead of 1.3 us, storing from 1.05 us. The 200 cycles of the
  window begin 68 ns after the tone, by when it has settled to 0.001 dB.

Each bench was run once with the old deck (commit f70f13d, in a copy of the
tree) and once with the new one (commit 0fda0ab), on the extracted core, as
``/usr/bin/time -v signoff sim signoff/pienotch_lna.toml BENCH --corner
CORNER --out build/sim_BENCH_new``. The times are wall-clock for the whole
command, taken while other simulations shared the machine, and the memory is
the largest resident set of the run's processes (ngspice).

.. list-table::
   :header-rows: 1

   * - bench, corner
     - figure
     - old
     - new
     - time old / new (s)
     - memory old / new (MB)
   * - p1db_lg, tt
     - input P1dB (dBm)
     - -8.0561
     - -8.0483
     - 659 / 111
     - 3055 / 205
   * - p1db_lg, ff_cold
     - input P1dB (dBm)
     - -10.6402
     - -10.6499
     - 665 / 124
     - 3055 / 205
   * - p1db, tt
     - input P1dB (dBm)
     - -19.8857
     - -19.8785
     - 371 / 125
     - 205 / 204
   * - ramp, tt
     - ring (mV)
     - 2.415e-6
     - 2.425e-6
     - 675 / 120
     - 204 / 205
   * - ramp, tt
     - Mf gate-source error at 1 us (mV)
     - 0.3336
     - 0.3335
     -
     -
   * - wake_ring, tt
     - ring after EN rises (mV)
     - 1.710e-6
     - 1.725e-6
     - 346 / 96
     - 205 / 205
   * - function, tt
     - transient gain (dB)
     - 18.8074
     - 18.8163
     - 196 / 144
     - 1028 / 207

Every figure moves by less than its noise. P1dB moves by at most 0.01 dB,
the transient gain by 0.009 dB, and both rings stay near 2e-6 mV against a
limit of 1 mV. At ss_hot, the corner whose 1 dB points lie highest, the new
decks give -16.9802 dBm in high gain (117 s) and -6.7196 dBm in low gain
(115 s), each bracketed inside its sweep, against -16.98 and -6.72 dBm in the
CI run of commit 3796198. The low-gain P1dB
at ff_cold is still short of -10 dBm, as in section Low-gain step and its
compression point.

The function bench is not cut to a third (196 to 144 s), though its memory
falls from 1 GB to that of the others. A transient has one maximum step,
and the tone needs 10 ps in its window (about 41 points a cycle) while the
bias needs about 1 us after the supply ramp to settle, so most of its time
is spent before the tone at a step the bias alone does not need. With a
100 ps maximum step the truncation-error control took steps of up to 57 ps
in the window, which the post script rejects.

Replica loops
-------------

Each loop of bias_gm that holds a replica at the reference current (MA1, MD1,
MM1 and MRD1 around MR1 for VB1, and the same devices of index 2 around MR2 for
VB2) is opened by the bias loop bench where MA1's gate (pin SENSE1) meets the
replica's drain (pin DR1), and likewise at SENSE2 and DR2. The two joins are
made in pienotch_lna, one level above bias_gm, so the bench still finds them
once the cell is drawn. CC1 and CC2 stay on the drain side. The bench runs the
whole amplifier in the bench fixture at F = 3, Q = 8 with both ports in
50 ohm, and combines a voltage and a current injection at each join
(Middlebrook) into the loop gain T from 1 Hz to 10 GHz.

The voltage injection alone was not enough. Its ratio adds the impedance of
the drain side over that of MA1's gate to the loop gain, which at high
frequency is set by MA1's gate capacitance against CC1 and levels off near
-24 dB above 1 GHz. On its own it read the gain margin of the VB1 loop as
30.1 dB instead of 20.7 dB at tt, and it found no -180 degree crossing at all
in the VB2 loop (a copy of the bench that also writes both ratios, on the
circuits of commit 99d348a). The current injection takes that load out. We
checked the combination on a toy loop of two RC nodes and a transconductor,
where it matched the loop gain written out by hand.

A margin that the sweep cannot decide is printed as -999, so it fails its row
rather than passing by default. That is the phase margin of a loop that never
crosses 0 dB or is still above it at 10 GHz, and the gain margin of a loop
whose phase never reaches -180 degrees. A copy of the bench with EN low, where
the core is off, prints -999 for every margin with the reason.

Both rows are met at the four corners. The figures below are from the
schematic leaf cells with the extracted notch core (``signoff sim
signoff/pienotch_lna.toml bias_loop --corner CORNER`` on commit 99d348a):

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - VB1 loop, DC gain (dB)
     - 40.8
     - 39.7
     - 49.9
     - 44.2
   * - VB1 loop, 0 dB crossing (MHz)
     - 53.1
     - 43.0
     - 49.0
     - 123.0
   * - VB1 loop, phase margin (degrees)
     - 79.4
     - 79.5
     - 79.4
     - 70.1
   * - VB1 loop, gain margin (dB)
     - 20.7
     - 21.0
     - 22.1
     - 15.1
   * - VB2 loop, DC gain (dB)
     - 33.9
     - 29.1
     - 44.5
     - 40.2
   * - VB2 loop, 0 dB crossing (MHz)
     - 16.2
     - 11.1
     - 14.6
     - 38.5
   * - VB2 loop, phase margin (degrees)
     - 82.1
     - 82.9
     - 81.1
     - 80.2
   * - VB2 loop, gain margin (dB)
     - 30.9
     - 32.3
     - 32.6
     - 25.2

The VB1 loop at ff_cold is the closest to its limits (70.1 degrees against
45, 15.1 dB against 10), because its higher gain there puts the 0 dB crossing
at 123 MHz, closer to where the phase passes -180 degrees (about 0.5 GHz at
tt). Without CC1 (the planted fault, on a copy at tt) the VB1 loop
crosses 0 dB at 566 MHz with -6.4 degrees of phase margin and -0.87 dB of
gain margin, so it oscillates and ``bias_pm`` misses. The split pins leave
S21 at tt at 18.85 dB (``signoff sim signoff/pienotch_lna.toml sparam
--corner tt`` on commit e8e8ab5), as before.

Allowed range of the production trim
------------------------------------

The trim used to drop a pair whose loop margin at 27 C was under 1.5 ohm, to
cover the drift to -20 C, and a pair whose notch loop had no crossing of
Im(Z_loop) = 0 below its notch. A tester cannot see either, so the pairs that
the procedure may pick are now one allowed range (``ALLOWED_F`` and
``ALLOWED_Q`` in pienotch/sim.py), and the stability bench holds the loop
margin and K over that range at every corner, and in eight mismatch samples
at ff_cold (rows ``k_mc`` and ``loop_margin_mc``). The cold end is judged
directly there, so the 1.5 ohm guard is gone.

The second test guarded the plan's reading of the loop: the mode that can
oscillate sits 12 to 30% below the notch, and a pair without a crossing there
looked like a sweep that had missed the mode. The search and loop sweeps of
the old trim at ff_cold (``signoff sim signoff/pienotch_lna.toml trim
--corner ff_cold --samples 0`` on commit f70f13d, notch core extracted and
the other cells on their schematics, read back from its search and z raw
files) show what those pairs are:

- 26 pairs, all of F = 0 (Q = 0 to 15) and of F = 1 (Q = 0 to 9), whose
  notch lies at 1.71 to 1.94 GHz, well above the image band;
- each has one crossing only, at 2.54 to 2.69 GHz, near the resonance of node
  X, where Re(Z_loop) is +19.4 to +22.1 ohm;
- their rejection is 11.4 to 21.2 dB against 39.5 dB at the picked pair, so
  no part at this corner would pick them.

A loop without a series resonance below the notch has no mode there to
oscillate, and the stability bench already takes the margin at every crossing
from 0.1 to 10 GHz and fails a pair that has none. The test therefore guarded
nothing that the stability rows do not judge, and the allowed range keeps
those pairs: every code pair is in it as long as every pair meets ``k``,
``k_mc``, ``loop_margin`` and ``loop_margin_mc``.

Loop sweep step
---------------

The notch loop sweep went from 100 to 50 points a decade. The margin moves by
at most 0.12 ohm over the 128 pairs (17.89 against 17.93 ohm at the worst
pair at ff_cold, and 0.46 ohm at 25 points a decade), read by taking every
other point of the 100-point sweeps of ``signoff sim signoff/pienotch_lna.toml
stability --corner ff_cold --samples 0`` on commit f70f13d, notch core
extracted), and the 50-point run at ff_cold gives 17.931 ohm. The operating point at each code pair costs
more than the sweep, so the bench at tt still took 262 s (about 320 s
before) beside other runs.

Production trim
---------------

The trim now picks F and Q from at most 16 S21 sweeps at the ports (see the
note Production trim). Its first search set F by bisection on the notch
frequency at Q = 8, searched Q along that F alone and then tried F - 1 and F + 1
at the new Q. On the synthetic parts of the trim tests it met the exhaustive
pick wherever Q does not move the notch, but it fell up to 1.6 dB short where
Q moves the notch by 3 MHz a code. There the rejection forms a diagonal ridge.
When the notch lies between two F codes, the best Q of one F row is not that
of the other, and a search along one row stops on a maximum of its own. Q is
now also searched along the second bracketing F whenever that row starts
within 5 dB of the best. No test part then misses by more than 0.5 dB with Q
moving the notch by up to 3 MHz a code. In scratch runs at 4 MHz a code, 2 of
324 parts with a broader notch still missed, by up to 0.62 dB. On a notch
whose rejection falls about 11 dB for each F code off the best, twice what the
amplifier shows, the ridge still holds a second maximum, and four such parts
stay in the tests as listed misses.

The amplifier is far from that. In the exhaustive sweeps of the trim records
at tt (notch core extracted, commit 221179f), Q moves the notch by 25 MHz from
Q = 0 to Q = 15 at F = 3 (1.7 MHz a code against about 65 MHz for each F
code), and the procedure takes 9 sweeps.

The pass limit was first set from the figures at tt without mismatch (9.4 dB
from 27 C to low gain, so 29.4 dB). The trim records at tt then showed
9.65 dB in sample 1 (``make trim-records`` at tt with 2 samples, commit
221179f), so the limit is now 29.7 dB. The records over every corner and
sample can raise it again.

The old trim dropped a pair when Z_loop had no crossing of its imaginary
part below the pair's notch. That test came with the loop probe, after the
design review found that a trim sweep starting above the loop's mode could
pick a pair unstable at 1.1 GHz. A pair was kept only if its loop mode had
been seen and judged below the notch. The production trim cannot probe the loop,
so stability now rests on the allowed range that the stability bench proves.
We looked at tt without mismatch (the loop probe of the old trim run by hand
on commit 221179f, with the notch read from the exhaustive sweeps of the
trim records). Exactly the 16 pairs at F = 0 have no crossing below the
notch. Each has one crossing, near 2.51 to 2.58 GHz, with 16.8 to 18.2 ohm,
and the 1.5 ohm margin guard dropped no pair. So the test took out F = 0 at
tt and kept 112 pairs. The
stability bench's ``loop_margin`` row judges every crossing but does not ask
for one below the notch, and its least margin at tt (16.8 ohm) is that of
F = 0, Q = 0. No pick of the CI runs lies at F = 0, where the notch sits
near 1.78 GHz at tt.

Code pairs set without a reset
------------------------------

The decks that loop over code pairs (stability, trim, trim records, and since
then the model and unbiased benches, which share the same function) used to
set each pair by ``alterparam`` and ``reset``. After a reset every operating
point fell through dynamic into true gmin stepping, and the operating point
took most of each bench's time. They now alter the tie resistors of the
trim_pins instances, which needs no reset. At tt (``signoff sim
signoff/pienotch_lna.toml stability --corner tt --samples 0`` and the same
for trim, commit b3a163e against the change, notch core extracted) the
figures are unchanged to the printed digit (K 25.604, loop margin 16.863 ohm, trim pair F = 3, Q = 8 with
39.130 and 35.345 dB), eight K sweeps agree to 1e-10 in S21, and the run
times fell from 262 to 172 s (stability) and from 31 to 22 s (trim). The
model bench at tt prints the same figures after the change (S21 error
0.0507 dB, notch error 0.301 %).

Stability samples killed for memory
-----------------------------------

The first CI run of this delivery (commit 39630ba, ``.ci/run`` on a clean
clone) lost the stability run of ff_cold sample 2: the kernel's out-of-memory
killer ended its ngspice at 3.5 GB, because the loop deck kept the plot of
every one of its 128 sweeps with every node of two whole amplifiers, and
eight samples ran at once. The K and loop decks, the trim sweeps and the trim
records' exhaustive sweep now save only what they write and free each plot
after writing it. The stability bench at ff_cold (notch core extracted) then
peaks at 401 MB with the same figures (K 7.2437, loop margin 17.931 ohm; ``signoff sim
signoff/pienotch_lna.toml stability --corner ff_cold --samples 0`` under
``/usr/bin/time -v``), and the trim bench at tt at 224 MB.

Reference against the current at ff_hot
---------------------------------------

The locked corner ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low)
drew 13.71 mA at F = 7, Q = 15 against our 11 mA, because a constant-gm
reference sets every current near 1/(mu R^2), so heat and low resistors both
raise it. We chose the reference from the table below. Every figure in this
section and the four after it runs the notch core extracted from its layout
with the other cells on their schematics. Each line is a
scratch copy of commit 10ef33a with M1's gate resistance (3.7 ohm, its gate
contacted at both ends) and the input pin's diodes (a pw2nd diode to VSS and a
pd2nw diode to VDD, each 50 um2 with 120 um of perimeter, about 103 fF in all
at RFIN) added, so the noise figure is the one that the drawn and protected
input will see. The currents are transient averages at F = 7, Q = 15 with a
0 V source in each cell's supply, the noise figure is that of the noise
bench at ss_hot at its trimmed pair, and S21 is the sparam bench's range over
the five locked corners.

.. list-table::
   :header-rows: 1

   * - reference
     - M1 / M3 (through Ld2) / Q DAC / bias_gm at ff_hot (mA)
     - supply at ff_hot (mA)
     - supply at ss_hot (mA)
     - noise figure at ss_hot (dB)
     - S21 (dB)
     - trim Q at ff
   * - constant gm, as drawn
     - 6.68 / 3.09 / 3.18 / 0.71
     - 13.71
     - 9.76
     - 4.58 (4.53 without the gate resistance and diodes)
     - 14.68 to 21.88
     - 8
   * - constant gm with RCORE 12% longer, every current 0.84 times
     - 5.62 / 2.60 / not split
     - 11.54
     - 8.34
     - 4.82
     - 13.66 to 20.98
     - 14
   * - a code on RCORE (its length set per process and passive corner for
       9.4 mA at 27 C), so the Q DAC follows the code
     - 5.09 / 2.36 / 2.43 / 0.54
     - 10.46
     - 10.57
     - 4.47
     - 15.15 to 20.41
     - 14 or 15
   * - a code on the stage mirrors alone (the design: currents from a scratch copy of commit
       e52fe56 with the same 0 V sources, the noise figure with the gate resistance and diodes from
       another copy of it, the rest from the CI run of commit a006ed4)
     - 4.21 / 1.94 / 3.19 / 1.04
     - 10.39
     - 10.17
     - 4.36 (4.31 without the gate resistance and diodes)
     - 15.41 to 18.73
     - 8

Scaling the constant-gm reference down costs the noise figure at ss_hot,
which keeps the ratio of 1.40 to ff_hot, and takes S21 at ss_hot under 15 dB.
A code on the whole reference holds the current, but the Q DAC follows it, and
16% less DAC current at the fast corners moved the trim's pick from Q = 8 to
Q = 14 or 15, the top of the DAC (trim bench at the five corners on scratch
copies of commit 10ef33a with the code on RCORE, and with MP5 widened 1.125, 1.25 and 1.375 times: only 1.25 times brought the fast corners
back to Q = 8, at the cost of the DAC's current at every other corner). So the
code acts on MP3 and MP4 alone, which feed the replicas of M1 and M3, and the
core, the VB diodes and IQ stay as they were. The trim picks Q = 8 at every
locked corner as before.

Bias code
---------

B[3:0] switches 15 of the 25 units of MP3 and of MP4 in binary groups (10
fixed units, then 1, 2, 4 and 8), so the stage currents run from 0.5 to 1.25
times those of code 10 in steps of one unit, 4.8% of M1's current at tt. The
tester finds the code from the supply current at 27 C and 1.8 V at F = 7,
Q = 15, bit by bit from the top. Three arrangements were tried before the one
drawn (scratch runs at tt and ff_hot on the bias_gm sheets between commits
10ef33a and d4db1fb):

1. A PMOS switch in the drain of each switched unit, every unit's gate on VP.
   The units' gate capacitance loaded the core, and wake-up took 1.37 to
   1.43 us (0.64 us before).
2. The switched units' gates passed from VP or pulled to VDD. Wake-up was
   fast again, but the core started slowly enough that ``ramp_bias`` failed
   (2.06 mV at tt and 2.57 mV at ss_cold against 2 mV).
3. CC1 and CC2 kept at one MIM unit each with three and two replica fingers:
   the replica loops' gain rose with the fingers, and ff_hot gave 48.8 degrees
   and 8.0 dB.

The drawn cell feeds the units' gates from VPS, a buffered copy of VP (two
copies of MN1 and of MP2, 58 uA at tt that follows the core), with CC1 at
four MIM units and CC2 at two. Start-up then takes 0.25 to 0.34 us and wake-up
0.31 to 0.50 us. The replicas are three fingers for M1 and two for M3, each a
separate instance, so their mismatch averages.

The target came from the hot corners with mismatch. At 9.5 mA one ff_hot
sample drew 10.83 mA and one ss_hot sample 10.70 mA (supply bench, eight
samples each, ``signoff sim ... --at bias_target=...`` on commit 6e8f7cf), since the current rises about 1.135 times from 27 C to ff_hot
and the code lands anywhere inside one step under the target. At 9.3 mA the
eight samples give 10.09 to 10.54 mA at ff_hot and 10.12 to 10.42 mA at ss_hot,
and the codes found are 6 at tt, 10 at ss and 2 at ff, at least two codes from
either end.

Gain over the corners
---------------------

With the code holding the current, S21 still spread 4.9 dB, from 15.3 dB at
ff_hot to 20.2 dB at ff_cold (scratch runs of the sparam bench on the sheets
of commit 10ef33a, with the code emulated by scaling MP3 and MP4 per
corner). From ff_cold to ff_hot, at the same process and
passives, M1's gm fell 1.8 dB and M3's 1.6 dB while their currents rose 27%,
and the coils' loss, which rises 3.9e-3/K, took 1.3 dB at X and 0.5 dB at D2.
At ss both gm held. The capacitor corner cost 1.85 dB when high and 0.35 dB
when low, so the X tank sat off the centre of the MIM spread.

RX, X's load to VDD, is now a metal 2 meander (0.8 um by 1.26 mm, about
195 ohm). Its resistance rises 3.2e-3/K, so the load rises with heat and
offsets most of what the coils and the falling gm take at the hot corners. CX
is 29 um square instead of 30, which centres the X tank. S21 now spreads
3.3 dB, 15.41 dB at ff_hot to 18.73 dB at ff_cold. Attempts that did not
serve:

1. RX of n-diffusion (1.4e-3/K) at the same value: the spread went only from
   4.91 to 4.87 dB, and ss_hot fell to 15.17 dB. RX carries only about 56% of
   X's loss; Ld1 and the notch branch carry the rest, all coil loss.
2. RX and RD2 both of n-diffusion: 15.10 to 20.11 dB.
3. CX at 28.5 um, further from the low end: ff_hot fell to 15.33 dB.
4. RX of metal at 150 ohm: a spread of 3.16 dB, but about 0.8 dB less gain
   everywhere, which put ff_hot under 15.4 dB.
5. RX at 1.2 mm (185 ohm): 15.22 dB at ff_hot with the code found there (2).
   The 1.26 mm meander gives 0.19 dB more there for 0.17 dB of low-gain P1dB
   at ff_cold.

R3's own temperature coefficient still costs about 0.46 dB of the spread (10%
more R3 takes 0.49 dB). A lower-coefficient R3 would need RR2 in bias_gm to
follow it, so both were left.

Low-gain compression point, second pass
---------------------------------------

With the code, ff_cold's stage currents fell, M3's with them, and the low-gain
P1dB there fell from -10.65 to -11.69 dBm on the old low-gain network.
Finding 50 showed that M3 compresses first in both modes, on its current.
Attempts at ff_cold (scratch runs of the p1db_lg and sparam benches on the
sheets of commit 10ef33a, code emulated as above):

1. A resistor switched across Ld2 in low gain, as planned: RD2 at 400 ohm took
   3 dB off the low-gain S21 but moved the input P1dB only from -11.58 to
   -11.39 dBm. M3 (about 1.7 mA) clips on its current, so its output P1dB
   falls with the load as fast as the gain does. A higher load works the other
   way: RD2 at 2.4 kohm gave 1.3 dB more output P1dB for 1.43 dB more gain.
2. RD2 raised in both modes: 15 combinations of Co and CT gave S22 no better
   than -9.4 dB at the cold corners at 2.4 kohm and -10.4 dB at 1.7 kohm,
   since the match's Q (about 3.6) is too high against the MIM spread.
3. Steering alone, with M2A, M2B and M2C at 90 um each and the steered current
   returned through the rail: -9.56 dBm at ff_cold, but a step of 13.8 dB
   there, because the input network's step is 1.9 dB larger cold than hot.

The design raises RD2 in low gain only: RD2 is n-diffusion (1.2 kohm) in
series with RD2L (0.6 kohm), which the PMOS MD2L (20 um, gate on LG) shorts
in high gain. More of the step is taken by steering (M2A 80 um, M2B and M2C
100 um), and M2C's current returns to VSS through CDUMP (3.6 pF) beside it,
fed from VDD by RDUMP, instead of through the rail that Ld1 and Ld2 share.
That return narrowed the step's spread over the corners from about 1.9 to
1.3 dB and raised the rejection in low gain by about 3 dB. The low-gain P1dB
is now -9.38 dBm at ff_cold and -6.1 to -7.2 dBm at the other corners, the
step 12.1 to 13.4 dB, and ``p1db_lg`` is met.

Sign-off time with the fifth corner
-----------------------------------

The first whole run with ff_hot and this delivery's circuits (``.ci/run`` on a
clean clone of commit 61bfeeb) passed every row and fault but took 1641 s,
over the 25 minutes we aim at. Its spec stage spent about 10,800
core-seconds, against 7,060 in the last delivery: the fifth corner, the
eight-sample ``idd_all_mc`` row, and above all the stability bench (13 runs,
4,536 core-seconds, up to 465 s a run). In that bench almost all the time is
the operating point before each of the 256 sweeps: with the bias code's
mirrors, the buffer of VP and the transmission gates in bias_gm, the
operating point fell through to true gmin stepping at 94 of 128 pairs at tt
(20 at ss_hot). Twelve pairs of that run's loop deck at tt, operating
points only, took 19.2 s with the default solver, 12.2 s with the previous bias_gm sheet,
11.5 s with KLU, 9.3 s with fifty dynamic gmin steps and 6.7 s with both.

The K and loop decks now set ``option klu`` and ``option gminsteps=50``.
Run alone with them (``signoff sim ... stability`` on the working tree of
commit f6093e7), the bench took 146 s at ff_cold and 90 s at ss_hot, with K at
11.615 against 11.618 at ff_cold and the loop margin at 15.412 against
15.366 ohm at ss_hot. KLU alone in the trim's sweeps moved the rejection at tt
by up to 0.02 dB (32.547 against 32.568 dB before trim), and fifty gmin steps
set for every deck in benches/fixture.spice turned the trim's pick at tt from
Q = 8 to Q = 9 (40.308 against 40.322 dB, a flat optimum), both in scratch
runs on the same tree. So the trim and every other bench keep the default
solver and gmin stepping.

The run of commit f6093e7 (``.ci/run`` on a clean clone with an empty HOME)
then took 1477 s: 2,058 core-seconds in the stability runs (at most 197 s a
run) and 1258 s in the spec stage, with every row and fault as before. That
is 23 s under the 25 minutes, so the next delivery's drawn cells need their
own cuts before they add devices to these decks.

A third run, on commit 9b81745 (the wire estimate on D2L added), passed every
row and fault and took 1590 s, so the 23 s of margin was within the run-to-run
spread. Each bench's bias code search (four operating points before the
bench's own analyses) now also uses KLU and fifty dynamic gmin steps. A
``reset`` ends the search and restores the deck's own solver and gmin
stepping (seen in the sparam log: KLU for the four search points, the default
solver after). The codes found and the sparam and supply figures at the five
corners are those of the run of 9b81745.

The run of commit a006ed4 then took 1470 s (1262 s in the spec stage), 30 s
under the 25 minutes, with the same figures as the run of 9b81745. The margin
stays inside the spread between runs, so the next delivery's drawn cells must
bring cuts of their own before they add devices.

The run of commit be0cf1b, whose changes from a006ed4 are to documents alone,
passed every row and fault with the same figures (the datasheet's four digits
differ only in the model row's last) but took 3167 s: 2742 s in the spec stage
and 326 s in its faults, 2.2 and 2.1 times those of the run of a006ed4. The
circuits and benches are those of a006ed4, so the time points to the machine.
Why it ran slower was not looked into. On such a machine CI misses the 25
minutes we aim at, and the 30 minutes of the specification as well.
