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
