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
 bias_gm (constant gm, start-up, replicas, EN) - VB1, VB2, IQ - to the three blocks
 supply - 1 nH bond wire (benches) - VDD pin - decap (bypass and snubber)
```

## Pins and modes

| pin | direction | meaning |
|---|---|---|
| RFIN, RFOUT | in, out | 50-ohm RF ports, DC blocked on chip |
| VDD, VSS | supply | 1.71 to 1.89 V; VSS is the down-bonded ground |
| F0, F1, F2 | in | notch frequency code, static CMOS levels |
| Q0 to Q3 | in | notch Q code, static; code 0 is the least negative resistance |
| EN | in | high: amplifier on; low: power-down |
| LG | in | high: low gain; low: high gain |

With EN low, bias_gm stops its constant-gm core, pulls VB1, VB2 and the Q
DAC's reference IQ to VSS through switches and holds its start-up path off,
so the amplifier draws only leakage (well under 1 uA). After EN rises the
bias and the notch device are back at their working points within about
0.7 us. With LG high, part of M1's current is steered to VDD in the input
cascode, and a capacitor switched from M1's source to VSS with a switched
load at its gate lowers M1's gate swing while S11 holds. The gain drops by 10
to 14 dB and the input P1dB rises to better than -10 dBm. The trim codes
that production picks in high gain serve both modes.

## Results

Figures from the CI run of commit 8668b6f (`.ci/run`, which calls `make test`:
`signoff run signoff/pienotch_lna.toml` and `signoff run signoff/notch_core.toml`).
Both configurations end SIGNOFF PASS, signoff/pending is empty, and the three
planted faults are caught (the start-up fault by the start-up row, the long
stage-2 degeneration by the model's S21 row, the open bank unit by LVS). The
source column says what each figure simulates: "extracted" rows run the notch
core extracted from its layout (capacitance only) with the other four cells on
their schematics; "model" rows run the Verilog-A model, fitted at the corner to
block sweeps of that same netlist, against it. The trimmed pair at tt is F = 3,
Q = 8, and the benches that run at one fixed pair use it.

| row | limit | tt | ss_hot | ss_cold | ff_cold | source | status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | at least 13 | 20.26 | 15.88 | 18.89 | 24.08 | extracted | met |
| noise figure at 2.44 GHz (dB) | at most 5 | 3.01 | 4.56 | 2.86 | 1.87 | extracted | met |
| image rejection after trim, ten mismatch samples (dB) | at least 20 | 39.24 to 39.55 | 35.22 to 35.50 | 35.22 to 35.50 | 40.21 to 40.40 | extracted | met |
| same, without mismatch (dB) | at least 30 (stretch) | 39.42 | 35.44 | 35.44 | 40.37 | extracted | met |
| trim pair F, Q (every sample the same F) | | 3, 8 | 2, 8 | 2, 8 | 5, 8 | extracted | |
| largest S11, 2.40 to 2.48 GHz (dB) | at most -8 | -20.84 | -23.16 | -20.26 | -11.15 | extracted | met |
| input P1dB (dBm) | at least -25 | -19.91 | -16.98 | -20.23 | -22.46 | extracted | met |
| least Rollett K, 128 code pairs | at least 1 | 22.5 | 45.3 | 22.1 | 6.03 | extracted | met |
| ring across Lf at Q = 15 (mV) | at most 1 | under 1e-6 | under 1e-6 | under 1e-6 | under 1e-6 | extracted | met |
| supply current at Q = 15 (mA) | at most 12 | 8.96 | | | | extracted | met |
| transient gain of a -40 dBm tone (dB) | at least 13 | 20.24 | 15.82 | 18.81 | 24.11 | extracted | met |
| start-up, worst ramp (us) | at most 5 | 0.33 | 0.33 | 0.35 | 0.30 | extracted | met |
| model against transistors, S21 at 2.44 GHz (dB) | at most 1 | 0.053 | 0.020 | 0.042 | 0.146 | model against extracted | met |
| model against transistors, notch frequency at F = 0 and 7 (%, our row) | at most 1 | 0.32 | 0.33 | 0.27 | 0.32 | model against extracted | met |
| model against transistors, least in-band rejection at F = 0 and 7 (dB, our row) | at most 3 | 0.13 | 0.12 | 0.07 | 0.26 | model against extracted | met |
| model's own S21 at 2.44 GHz, F = 3, Q = 8 (dB, our row) | at least 13 | 20.21 | 15.86 | 18.85 | 23.93 | model | met |
| notch loop margin (ohm, our row) | at least 0 | 16.6 | 16.4 | 13.5 | 17.7 | extracted | met |
| Mf gate-source voltage at 1 us in the ramp bench (mV, our row) | at most 2 | 0.26 | 0.008 | 0.010 | 0.001 | extracted | met |
| bias core current from 1.62 to 1.89 V, worst of -20 and 85 C (%, our row) | at most 1 | 0.35 | 0.37 | 0.37 | 0.39 | extracted | met |
| core's negative resistance at Q = 15, least over F (ohm, row of signoff/notch_core.toml) | at least 0 | 1.33 | 0.64 | 0.67 | 3.71 | extracted | met |

Rejection is reported on two bases, at 27 C and 1.8 V and as the worst over
the corner's own conditions and -20 and 85 C at 1.71 and 1.89 V (trim bench,
extracted core, same run):

| corner | before trim (F = 4, Q = 0), 27 C | before trim, worst | after trim, 27 C | after trim, worst |
|---|---|---|---|---|
| tt | 37.24 | 34.94 | 43.26 | 39.42 |
| ss_hot, ss_cold | 30.52 | 29.00 | 38.80 | 35.44 |
| ff_cold | 37.69 | 35.78 | 42.96 | 40.37 |

The stretch noise figure (3.5 dB at tt) is met at 3.01 dB. The supply current
row is set at typical. At the fast corners it is higher (14.04 mA at ff_cold at
Q = 15, from the supply bench of benches/datasheet.toml run by `make
datasheet`), and at the crossings it reaches 13.08 mA (ss_rclow_hot, doc/crossings.rst).
The full CI run took 1736 s on 8 cores. signoff/pending lists every row and part
that is not met or not built yet; it is empty.

Every row at every corner, with its source and run, the curves, the trim codes
and the pins are in the datasheet, [doc/datasheet.rst](doc/datasheet.rst).

![S21 and S11 at tt](doc/plots/s21_s11_tt.png)

The plot comes from the trim bench at tt in the CI run of commit 8668b6f, with
the notch core extracted (`python3 -m pienotch.plots
build/signoff/pienotch_lna/spec/trim/tt doc/plots/s21_s11_tt.png` on that run;
`make plots` makes it from a run of its own). The datasheet holds S21, S11 and
S22 at every corner from the same run.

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
now in doc/ comes from `make crossings` on commit 8668b6f, written again from
the same runs (`--reuse`) by the generator of commit 37778dd, which reads the
model row's name in signoff's table. Every binding row holds there, the model
rows too: the model's S21 stays within 0.27 dB of the transistors' (ss_rclow_cold),
its notch within 0.52 % (ss_rclow_hot) and its least rejection within 0.70 dB
(ss_rclow_cold). The rows that the specification sets at typical alone are
judged at the crossings too, and two of them miss: the supply current (12.85 mA
at ff_hot_lv and 13.08 mA at ss_rclow_hot) and the stretch noise figure. The
noise figure at ss_hot stays at or below 4.76 dB in all 20 samples.

## Behavioural model

model/pienotch_lna.va is the amplifier as one Verilog-A module,
`pienotch_lna(RFIN, RFOUT, VDD, VSS, F0, F1, F2, Q0, Q1, Q2, Q3)`, for a system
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
P1dB come from the transistor netlist only. OpenVAF compiles it (`make model`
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
NLNA RFIN RFOUT VDD 0 F0 F1 F2 Q0 Q1 Q2 Q3 pienotch_lna_fit
```

The model's worst error against the transistors in the CI run of commit
8668b6f is 0.146 dB of S21 at 2.44 GHz (ff_cold), 0.33 % of notch frequency
(ss_hot) and 0.26 dB of least in-band rejection (ff_cold). `make
model-records` (outside CI) runs the fitted model over all 128 code pairs at
-20 to 85 C and 1.71, 1.8 and 1.89 V and writes the trim map into
doc/model_records.rst. Its run on commit c284295 rests on the model at all 45
conditions (model_notch and model_ir met at each). The model picks F = 3,
Q = 8 at tt, the pair that the transistor trim picks, with 43.0 dB at 27 C
and 1.8 V and at least 39.2 dB over the 15 conditions (least at 85 C and
1.71 V). At ss and ff it picks F = 2, Q = 6 (at least 35.5 dB) and F = 5,
Q = 6 (at least 39.9 dB): the same F as the transistor trim but a lower Q,
since the model cannot open the notch loop and ranks pairs by rejection
alone, without the trim bench's loop-margin guard.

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
