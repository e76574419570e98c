# pienotch-lna

pienotch-lna is an image-rejecting 2.44 GHz low-noise amplifier on SKY130
transistors for the radio of a wearable health patch. It drives the 50-ohm input
of a mixer whose LO sits 500 MHz below the channel, so the image band is 1.40 to
1.48 GHz. A third-order active notch on the interstage node puts a trimmed zero
across that band. Its negative-resistance device, a source follower with a
capacitive divider, cancels most of the loss of a Q = 8 coil.

A small-signal Verilog-A model of the whole amplifier, model/pienotch_lna.va,
fitted at each corner to block sweeps of the transistors, serves system
simulation (section Behavioural model below says how to run it). The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives every figure at every corner with
its source and run, the pins, the trim procedure and the curves.

```
 RFIN - pad - Lg -+- lna_input ---------- X ------------ lna_output - pad - RFOUT
                  |  (Cdc, M1, Cex,       | Ld1 to VDD     (RX, CX, Cc, M3, R3,
                  |   cascode M2A/B/C,    |                 cascode M4, RD2, Co,
                  |   LG switches)        |                 CT; Ld2)
                  Ls to VSS               Lf
                                          |
                                     notch_core (Mf, C1, C2 bank F[2:0], Q DAC Q[3:0])
 bias_gm (constant gm, start-up, replicas, EN, code B[3:0]) - VB1, VB2, IQ - to the three blocks
 supply - 1 nH bond wire (benches) - VDD pin - decap (bypass and snubber)
```

## Pins and modes

| pin | direction | meaning |
|---|---|---|
| RFIN, RFOUT | in, out | 50-ohm RF ports, DC blocked on chip |
| VDD, VSS | supply | 1.71 to 1.89 V. VSS is the ground. Every figure holds with VSS joined to the ground of the RF ports with no inductance between them. Inductance in series with VSS, such as a down-bond's, takes Rollett K below 1 at ff_cold. |
| F0, F1, F2 | in | notch frequency code, static CMOS levels |
| Q0 to Q3 | in | notch Q code, static; code 0 is the least negative resistance |
| EN | in | high: amplifier on; low: power-down |
| LG | in | high: low gain; low: high gain |
| B0 to B3 | in | stage-current code, static; set on the tester from the supply current |

With EN low, bias_gm stops its constant-gm core, pulls VB1, VB2 and the Q
DAC's reference IQ to VSS through switches and holds its start-up path off, so
the amplifier draws only leakage (well under 1 uA). After EN rises the bias
core and the notch device are back at their working points within about
0.5 us. The stage currents, which the replica loops set through VB1 and VB2,
settle later, and at the slow corners they are still well short of their
working points 0.5 us after EN rises. With LG high, part of M1's current is
steered away from X in the input cascode and returned to VSS through a
capacitor beside the steering device, a capacitor switched from M1's source to
VSS with a switched load at its gate lowers M1's gate swing while S11 holds,
and RD2L is switched into stage 2's load, which raises the output stage's
compression point without current. The gain drops by 12.1 to 13.4 dB and the
input P1dB rises to -6.1 to -9.4 dBm (figures of Results). The trim codes that
production picks in high gain serve both modes.

B[3:0] sets the stage currents. It scales the two mirrors in bias_gm that
feed the replicas of M1 and M3 from 0.5 to 1.25 times their current at code
10, in steps of 0.05 of that current (4.8% of M1's current at tt), while the
core, the gate bias diodes and the Q DAC's reference IQ do not follow it. Production sets it once per part, before the notch codes, from a
DC reading: the supply current at 27 C and 1.8 V with F = 7, Q = 15, bit by
bit from the top, keeping each bit while the current stays at or under
9.3 mA. The code takes out the spread of the resistors and of the mobility in
the stage currents, which a constant-gm reference would otherwise carry as
1/(mu R^2). Every bench finds its own part's code the same way
(benches/bias_code.ctl): 6 at tt, 10 at ss_hot and ss_cold, 2 at ff_cold and
ff_hot.

## Production trim

Each part is trimmed once, at 27 C and 1.8 V in high gain, from S21 at its two
RF ports alone (pienotch/trim.py, written up for the test floor in
[doc/trim.rst](doc/trim.rst)). One measurement is one S21 sweep from 1.3 to
2.6 GHz at one code pair, and a part takes at most 16:

1. The bias code is set from the supply current, as above. Then Q is held at
   8 and F is found by bisection on the notch frequency against 1.44 GHz, the
   centre of the image band.
2. Q is searched along the better of the two F codes that bracket the notch
   (steps of 4, 2 and 1), and along the other one too when it starts within
   5 dB.
3. F and Q are moved by one code around the best pair until nothing improves.
4. The measured pair with the most least in-band rejection is programmed if it
   reaches the pass limit of 29.7 dB.

The pass limit is 20 dB plus the largest drop from 27 C and 1.8 V to the range
ends and to low gain in the trim records, so a part that passes the tester
meets 20 dB over temperature, supply and both gain modes. The records of this
design give 3.30 dB to the range ends and 7.27 dB to low gain (9.65 dB
before the low-gain network of this delivery), so 27.27 dB would cover the
locked corners. The limit stays at 29.7 dB until the records also cover the
crossings. A part whose notch no allowed F brings into the
image band, or whose best pair stays under the pass limit, is rejected with
its best figure and pair. The pairs that the procedure may set form one
allowed range (today every F and every Q), which the stability bench proves
stable at every corner and in eight mismatch samples at ff_cold, since a
tester cannot see the notch loop's margin.

`make trim-records` runs the procedure beside the exhaustive pick over every
allowed pair at every locked corner and every sample of the `ir` row and writes
[doc/trim_records.rst](doc/trim_records.rst), with each run's bias code, its
sweeps left and its best Q. Its run on commit c65ac0a finds the procedure's
pick equal to the exhaustive one in all 55 runs, and every best Q at least two
codes from either end of the Q DAC (Q = 8 everywhere but tt, where some
samples pick Q = 9). It takes 9 to 11 sweeps at tt, 10 at ss_hot and
ss_cold, and 14 at ff_cold and ff_hot in those runs. Other mismatch samples at
ff_cold can take the whole budget of 16. The codes found are 6 or 7 at tt, 9
to 11 at ss and 1 or 2 at ff.

## Results

Figures from one `.ci/run` run (which calls `make test`: the measurement tests,
`signoff run signoff/pienotch_lna.toml` and `signoff run
signoff/notch_core.toml`) on a clean clone of commit a006ed4 with an empty
HOME, alone on the machine. Both configurations end SIGNOFF PASS: every row is
met at every corner, the fifth corner ff_hot among them, and signoff/pending
is empty. The five planted faults are caught: the start-up fault by the
start-up row, the long stage-2 degeneration by the model's S21 row, the
missing VB1 pull-down by both `bias_off` and `idd_off`, the missing CC1 by
`bias_pm`, and the open bank unit by LVS.

Every figure runs the notch core extracted from its layout (capacitance only)
with the other four cells on their schematics, which is why signoff labels
them "on the schematic"; "model" rows run the Verilog-A model, fitted at the
corner to block sweeps of that same netlist. Every bench first sets its part's
bias code as the tester does. The trim and noise benches run the production
trim for their own corner and sample; the other benches that need one pair use
F = 3, Q = 8, the pair picked at tt. EN is high and LG low unless a row says
otherwise.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB; our rows `s21_floor` and `s21_ceiling` hold it from 15 to 20) | at least 13 | 18.34 | 16.33 | 18.04 | 18.73 | 15.41 | core extracted | met |
| noise figure at 2.44 GHz, at the trimmed pair (dB) | at most 5 | 3.19 | 4.31 | 2.82 | 2.26 | 3.90 | core extracted | met |
| image rejection after trim, ten mismatch samples (dB) | at least 20 | 37.02 to 37.24 | 32.96 to 33.12 | 32.96 to 33.12 | 38.50 to 38.71 | 38.50 to 38.71 | core extracted | met |
| same, without mismatch (dB) | at least 30 (stretch) | 37.09 | 32.99 | 32.99 | 38.56 | 38.56 | core extracted | met |
| S21 sweeps that the trim takes (our row `trim_measurements`) | at most 16 | 9 | 10 | 10 | 14 | 14 | core extracted | met |
| Q that the trim picks (our row `trim_q_inside`) | 2 to 13 | 8 | 8 | 8 | 8 | 8 | core extracted | met |
| bias code that the search finds (our row `bias_code`) | 1 to 14 | 6 | 10 | 10 | 2 | 2 | core extracted | met |
| largest S11, 2.40 to 2.48 GHz (dB) | at most -8 | -23.16 | -22.65 | -20.38 | -14.67 | -15.10 | core extracted | met |
| input P1dB (dBm) | at least -25 | -20.49 | -18.33 | -20.91 | -22.74 | -18.59 | core extracted | met |
| least Rollett K, 128 code pairs | at least 1 | 31.3 | 55.7 | 30.3 | 11.6 | 32.3 | core extracted | met |
| least Rollett K over the allowed range, eight mismatch samples (our row `k_mc`) | at least 1 |  |  |  | 10.80 to 12.73 |  | core extracted | met |
| ring across Lf after a supply ramp, Q = 15 (mV) | at most 1 | under 0.001 | under 0.001 | under 0.001 | under 0.001 | under 0.001 | core extracted | met |
| supply current at F = 7, Q = 15 (mA) | at most 12 at tt | 8.96 |  |  |  |  | core extracted | met |
| transient gain of a -40 dBm tone (dB) | at least 13 | 18.30 | 16.23 | 17.73 | 18.73 | 15.42 | core extracted | met |
| start-up, worst ramp (us) | at most 5 | 0.32 | 0.32 | 0.34 | 0.29 | 0.25 | core extracted | met |
| model against transistors, S21 at 2.44 GHz (dB) | at most 1 | 0.055 | 0.013 | 0.012 | 0.069 | 0.044 | model against core extracted | met |
| model against transistors, notch frequency at F = 0 and 7 (%, our row) | at most 1 | 0.30 | 0.28 | 0.25 | 0.14 | 0.41 | model against core extracted | met |
| model against transistors, least in-band rejection at F = 0 and 7 (dB, our row) | at most 3 | 0.10 | 0.15 | 0.14 | 0.20 | 0.10 | model against core extracted | met |
| model's own S21 at 2.44 GHz, F = 3, Q = 8 (dB, our row) | at least 13 | 18.28 | 16.31 | 18.03 | 18.66 | 15.36 | model | met |
| notch loop margin over the allowed range (ohm, our row) | at least 0 | 16.8 | 15.4 | 14.4 | 19.9 | 20.1 | core extracted | met |
| same, eight mismatch samples (ohm, our row `loop_margin_mc`) | at least 0 |  |  |  | 19.75 to 19.92 |  | core extracted | met |
| phase margin of the replica loops, least of two (degrees, our row `bias_pm`) | at least 45 | 79.4 | 80.9 | 80.5 | 68.0 | 77.7 | core extracted | met |
| gain margin of the replica loops, least of two (dB, our row `bias_gain_margin`) | at least 10 | 21.6 | 22.7 | 23.8 | 15.7 | 18.6 | core extracted | met |
| Mf gate-source voltage at 1 us in the ramp bench (mV, our row) | at most 2 | 0.002 | 0.072 | 0.307 | 0.001 | 0.003 | core extracted | met |
| bias core current from 1.62 to 1.89 V, worst of -20 and 85 C (%, our row) | at most 1 | 0.35 | 0.37 | 0.37 | 0.39 | 0.39 | core extracted | met |
| supply current at F = 7, Q = 15 (mA, our row `idd_all`) | at most 11 | 8.96 | 10.17 | 7.89 | 7.92 | 10.39 | core extracted | met |
| same, eight mismatch samples (mA, our row `idd_all_mc`) | at most 11 |  | 10.12 to 10.42 |  | 7.72 to 8.07 | 10.09 to 10.54 | core extracted | met |
| largest S22, 2.40 to 2.48 GHz (dB, our row `s22`) | at most -10 | -21.48 | -12.75 | -11.85 | -10.99 | -12.20 | core extracted | met |
| supply current with EN low, F = 7, Q = 15 (uA, our row `idd_off`) | at most 1 | 0.070 | 0.103 | 0.065 | 0.052 | 0.509 | core extracted | met |
| largest of VB1, VB2, IQ with EN low (mV, our row `bias_off`) | at most 1 | 0.0013 | 0.0024 | 0.0013 | 0.0030 | 0.0139 | core extracted | met |
| bias core and Mf settled after EN rises (us, our row `wake`) | at most 2 | 0.38 | 0.49 | 0.48 | 0.31 | 0.32 | core extracted | met |
| ring across Lf after EN rises, Q = 15 (mV, our row `ring_wake`) | at most 1 | under 0.001 | under 0.001 | under 0.001 | under 0.001 | under 0.001 | core extracted | met |
| gain step, high minus low gain at 2.44 GHz (dB, our row `gain_step`) | 10 to 14 | 13.14 | 12.12 | 13.37 | 13.44 | 12.14 | core extracted | met |
| largest S11 in low gain (dB, our row `s11_lg`) | at most -8 | -12.22 | -13.01 | -11.85 | -12.01 | -13.26 | core extracted | met |
| rejection in low gain at the high-gain trim pair, worst of the range ends (dB, our row `ir_lg`) | at least 20 | 33.09 | 29.94 | 29.94 | 34.46 | 34.46 | core extracted | met |
| input P1dB in low gain (dBm, our row `p1db_lg`) | at least -10 | -7.13 | -6.13 | -7.21 | -9.38 | -6.53 | core extracted | met |
| core's negative resistance at Q = 15, least over F (ohm, row of signoff/notch_core.toml) | at least 0 | 1.33 | 0.65 | 0.67 | 3.71 | 1.79 | core extracted | met |

S21 now spreads 3.3 dB over the locked corners (15.41 to 18.73 dB), against
7.3 dB before, and the supply current at F = 7, Q = 15 is at most 10.39 mA
(ff_hot), 10.54 mA in the mismatch samples, against 13.71 mA at ff_hot on the
previous circuits. The low-gain P1dB is met at every corner, least at ff_cold
(-9.38 dBm). The thinnest margins are S21 at ff_hot (0.41 dB over 15 dB), the
gain step at ff_cold (0.56 dB under 14 dB), the low-gain P1dB at ff_cold
(0.62 dB) and S22 at ff_cold (0.99 dB).

Rejection is reported on two bases, at 27 C and 1.8 V and as the worst over
the corner's own conditions and -20 and 85 C at 1.71 and 1.89 V (trim bench,
same run, without mismatch):

| corner | before trim (F = 4, Q = 0), 27 C | before trim, worst | after trim, 27 C | after trim, worst |
|---|---|---|---|---|
| tt | 34.22 | 32.57 | 40.32 | 37.09 |
| ss_hot, ss_cold | 27.68 | 26.60 | 35.91 | 32.99 |
| ff_cold, ff_hot | 35.51 | 34.00 | 40.58 | 38.56 |

The trim picks F = 3, Q = 8 at tt (two of the ten samples Q = 9), F = 2,
Q = 8 at ss and F = 5, Q = 8 at ff, at bias codes 6 or 7 at tt, 9 to 11 at ss
and 1 or 2 at ff. The stretch noise figure (3.5 dB at tt) is met at 3.19 dB.
With M1's gate resistance (3.7 ohm, its gate contacted at both ends) and the
input pin's diodes (about 103 fF) added in a copy, the noise figure at ss_hot
is 4.36 dB (design failures, section Reference against the current at
ff_hot).

A 20-sample mismatch run of the noise figure at ss_hot (`signoff sim
benches/crossings.toml noise --corner ss_hot -j 2` on commit 97eeb39, at the
fixed pair F = 3, Q = 8 of that commit) gave 4.43 to 4.60 dB, within our
4.7 dB. It was not run again on this design.

CI took 1470 s on 8 cores (24.5 minutes, 30 s under the 25 we aim at). The
spec stage of signoff/pienotch_lna.toml took 1262 s and its faults 157 s. By
the run folders' file times the five slowest benches were stability (13 runs,
2,117 s in all, at most 227 s a run), trim (55 runs, 1,896 s, at most 46 s),
function (953 s), p1db (867 s) and p1db_lg (833 s). Three earlier runs on
clean clones, with the same circuits but for a 5 fF wire estimate, passed
every row and fault: 61bfeeb in 1641 s, with the stability decks on the
default solver, f6093e7 in 1477 s and 9b81745 in 1590 s. The spread between
the last two shows that the margin under 25 minutes is inside the run-to-run
spread of this machine (design failures, section Sign-off time with the fifth
corner). A later run on a clean clone of commit be0cf1b, which changed only
documents, gave the same figures but took 3167 s, over both 25 and 30 minutes,
with its spec stage and its faults each taking about 2.1 to 2.2 times as long.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is generated from this
run of commit a006ed4, with every row at the five corners, and from the
datasheet's own runs named at its end.

![S21 and S11 at tt](doc/plots/s21_s11_tt.png)

The plot is from the trim bench at tt in the same CI run, with the notch core
extracted (`python3 -m pienotch.plots build/signoff/pienotch_lna/spec/trim/tt
doc/plots/s21_s11_tt.png` on that run; `make plots` makes it from a run of
its own). The datasheet holds S21, S11 and S22 at every corner from this
delivery's run.

## Drawn notch core

notch_core is drawn by layout/notch_core.tcl (`make layout`) from the kit's
device generators. It is 202.0 x 145.4 um (29,374 um2) and holds Mf, C1 and C2
with the frequency bank as 30 unit MIM capacitors in common centroid inside a
ring of 30 dummy units, the bank switches, the F inverters and the Q DAC as one
row of 89 wide unit fingers interleaved by leg. Magic's full rules and the
KLayout deck find no DRC error, netgen matches it to cells/notch_core.sch, and
the extraction holds 179 MOS (8 of them shorted dummies).

![notch_core layout](doc/plots/notch_core_layout.png)

Extraction moves the notch down by about 5.5%, mostly through the wiring
capacitance from G to S and from S to ground. At tt, from `signoff sim ...
--corner tt` with and without `--schematic` on commit 90c6818 (the sheets
redrawn since give the same netlists, and the extracted column agrees with the
CI run of commit 8668b6f):

| figure | schematic | extracted |
|---|---|---|
| notch at F = 4, Q = 8 (trim sweep) | 1.455 GHz | 1.375 GHz |
| series resonance of the core's branch at F = 4, Q = 15 (core bench) | 1.457 GHz | 1.379 GHz |
| negative resistance at Q = 15, F = 0 / 4 / 7 (ohm) | -1.00 / 4.36 / 5.46 | 1.33 / 4.35 / 5.30 |
| S21 at 2.44 GHz, F = 3, Q = 8 | 20.00 dB | 20.26 dB |
| trim pair | F = 4, Q = 15 | F = 3, Q = 8 |
| rejection after trim, 27 C and worst | 45.14 and 41.89 dB | 43.26 and 39.42 dB |

On the schematic, which carries no wire loads since the core is drawn, the top
Q code leaves the core's own resistance at +1.0 ohm at F = 0, so it cancels
none of Lf's loss there. Only the extracted core is judged.

## Crossings

`make crossings` runs every bench at six crossings of the ranges (fast and hot
at 1.71 V, slow and cold at 1.89 V, and the passives against the transistors at
both temperature ends) and a 20-sample mismatch run of the noise figure at
ss_hot, from benches/crossings.toml, and writes doc/crossings.rst. The note
now in doc/ is of the previous design (commit 8668b6f, written again by the
generator of commit 37778dd): it was not rerun on the design with the modes,
the replicas, the new output match or the bias code, so neither the new rows
nor the binding rows are shown at the crossings yet. Its 20-sample noise run
is held to 4.7 dB and was last run alone on commit 97eeb39 (see Results). The
bias code's range was sized for the crossings of slow transistors with low
passives and fast transistors with high ones, but those cases have only been
run as supply operating points at 27 C and 1.8 V: slow transistors with low
resistors land at code 0 (9.07 mA against the 9.3 mA target, so no code is
left below), and fast ones with high resistors at code 13.

## Behavioural model

model/pienotch_lna.va is the amplifier as one Verilog-A module,
`pienotch_lna(RFIN, RFOUT, VDD, VSS, F0, F1, F2, Q0, Q1, Q2, Q3, EN, LG, B0, B1, B2, B3)`, for a system
designer who simulates the radio around it. It is written as the small-signal
design equations: the input series resonance of Lg, Cgs1 + Cex and Ls with
gm1 Ls / Ct as its real part; node X with Ld1 and the notch branch Lf + R_f +
Z_core, where Z_core = 1/y1 + (1 + gm_f/y1)/y2 follows from C1, Mf and the
admittance at S of C2 and the F bank and Q legs; the degenerated second stage
gm3/(1 + gm3 R3) into its cascode and output match; and the supply's bypass and
snubber. The trim pins are read as logic levels against half the supply, and
gm_f follows the Q and F codes by a fitted power law. Each parameter is named as
in section Behavioural model of pienotch-lna architecture.

It is a small-signal model for `.ac` and `.sp` analyses: it holds no bias
currents, no noise and no compression, so supply current, noise figure and
P1dB come from the transistor netlist only. EN, LG and B0 to B3 are ports
only: the model is the amplifier switched on, in high gain, with its
parameters fitted at the bias code that the corner's part is set to. OpenVAF
compiles it (`make model`
into build/model/pienotch_lna.osdi).

The model bench (`signoff sim signoff/pienotch_lna.toml model --corner tt`)
fits the parameters at a corner from small-signal sweeps of each block at its
ports at its working point: the input stage, the core at all eight F codes and
six Q codes, the second stage, the decap from its own VDD-VSS sweep and the
coils; the pad capacitances are read from the top level. It writes the card to model_card.spice in the bench's folder
(build/signoff/pienotch_lna/spec/model/CORNER/ after `make test`), then runs the
model and the transistors in the same bond-wire fixture at F = 3, Q = 8 and at
F = 0 and 7, Q = 8. To simulate the model, load the compiled module and the card
of a corner, and give it a supply and static trim levels:

```
* .spiceinit beside the deck:  osdi /path/to/build/model/pienotch_lna.osdi
.include model_card.spice
VDD VDD 0 1.8
VF0 F0 0 1.8
...
VEN EN 0 1.8
VLG LG 0 0
...
NLNA RFIN RFOUT VDD 0 F0 F1 F2 Q0 Q1 Q2 Q3 EN LG B0 B1 B2 B3 pienotch_lna_fit
```

The model's worst error against the transistors in the CI run of commit
a006ed4 is 0.069 dB of S21 at 2.44 GHz (ff_cold), 0.41 % of notch frequency
(ff_hot) and 0.20 dB of least in-band rejection (ff_cold). The snippet above,
run with the tt card of that run, an ideal 1.8 V supply, F = 3, Q = 8 and the
code pins at the bias code of tt (6), gives 18.31 dB at 2.44 GHz.
`make model-records` (outside CI) runs the fitted model over all 128 code
pairs at -20 to 85 C and 1.71, 1.8 and 1.89 V and writes the trim map into
doc/model_records.rst. Its run on commit 9def4a1 (the circuits of this
delivery, 15 minutes) rests on the model at all 45 conditions (model_notch
and model_ir met at each). The model picks F = 3, Q = 8 at tt, the pair that
the transistor trim picks, with 40.1 dB at 27 C and 1.8 V and at least
37.0 dB over the 15 conditions (least at 85 C and 1.71 V). At ss and ff it
picks F = 2, Q = 6 (at least 33.1 dB) and F = 5, Q = 6 (at least 38.3 dB),
the same F as the transistor trim with a lower Q. Along those F rows the
model's rejection is flat within 0.1 dB from Q = 5 to Q = 8, so the two
picks differ by less than the model's own error.

## Use

The tools are ngspice 45, OpenVAF, xschem, Magic, netgen, KLayout, the SKY130 PDK under `PDK_ROOT` and `signoff`,
the sign-off command installed on our machines. Only a run that ends in
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
signoff/pending. Python 3.11 needs numpy, scipy, scikit-rf, pytest and
matplotlib.

- `make` netlists the schematics, draws the notch core into build/ and prints
  S21, S11, the noise figure and the rejection before and after trim at tt.
- `make test` runs the measurement tests and `signoff run` whole on both
  configurations. It is the test command of CI (`.ci/run`).
- `make layout` draws the notch core, and `make layout-plot` renders it.
- `make crossings` runs the crossings outside CI (`JOBS` and `PARALLEL` set
  the cores of each run and the runs at once).
- `make model` compiles the Verilog-A model into build/model/.
- `make model-records` runs the fitted model over temperature, supply and every
  code pair outside CI and writes doc/model_records.rst.
- `make trim-records` runs the production trim beside the exhaustive pick at
  every locked corner and `ir` sample outside CI and writes
  doc/trim_records.rst (about 17 minutes with `JOBS=6`).
- `make datasheet MADE_BY="..."` writes doc/datasheet.rst and its plots from a
  finished `make test` run (MADE_BY names that run's commit and command), after
  running the unbiased-core and supply benches of benches/datasheet.toml.
  `CROSS_MADE_BY` adds the runs of `make crossings`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem schematics of the five leaf cells |
| model/ | the Verilog-A model (pienotch_lna.va) |
| layout/ | the Magic Tcl script of the notch core and its plot script |
| spice/ | the top level (pienotch_lna.spice) and the coil model |
| benches/ | ngspice decks and the shared bench fixture |
| pienotch/ | measurement code; the noise, stability, trim and model benches; the model records and datasheet generators |
| tests/ | measurement, fitting and sheet tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossings, model records, plots |

The measurement tests hold one listed miss: a matched attenuator whose resistors
are held at 290 K by an instance `temp` does not read a noise figure equal to
its loss, because ngspice 45 takes that noise at the wrong temperature. It is
marked as an expected failure, and the noise bench uses `dtemp` instead.
