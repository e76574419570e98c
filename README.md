# pienotch-lna

pienotch-lna is an image-rejecting 2.44 GHz low-noise amplifier on SKY130
transistors for the radio of a wearable health patch. It drives the 50-ohm input
of a mixer whose LO sits 500 MHz below the channel, so the image band is 1.40 to
1.48 GHz. A third-order active notch on the interstage node puts a trimmed zero
across that band. Its negative-resistance device, a source follower with a
capacitive divider, cancels most of the loss of a Q = 8 coil.

```
 RFIN - pad - Lg -+- lna_input ---------- X ------------ lna_output - pad - RFOUT
                  |  (Cdc, M1, Cex,       | Ld1 to VDD     (RX, CX, Cc, M3, R3,
                  |   cascode M2)         |                 cascode M4, Co; Ld2)
                  Ls to VSS               Lf
                                          |
                                     notch_core (Mf, C1, C2 bank F[2:0], Q DAC Q[3:0])
 bias_gm (constant gm, start-up) - VB1, VB2, IQ - to the three blocks
 supply - 1 nH bond wire (benches) - VDD pin - decap (bypass and snubber)
```

## Results

Figures from the CI run of commit 90c6818 (`signoff run signoff/pienotch_lna.toml`
and `signoff run signoff/notch_core.toml` in `make test`). Every row simulates
the notch core extracted from its layout (capacitance only) and the other four
cells on their schematics. The trimmed pair at tt is F = 3, Q = 8, and the
benches that run at one fixed pair use it. The main configuration ends SIGNOFF
OPEN with only the model row failing, and notch_core ends SIGNOFF PASS.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | at least 13 | 20.26 | 15.88 | 18.89 | 24.08 | met |
| noise figure at 2.44 GHz (dB) | at most 5 | 3.01 | 4.56 | 2.86 | 1.87 | met |
| image rejection after trim, ten mismatch samples (dB) | at least 20 | 39.24 to 39.55 | 35.22 to 35.50 | 35.22 to 35.50 | 40.21 to 40.40 | met |
| same, without mismatch (dB) | at least 30 (stretch) | 39.42 | 35.44 | 35.44 | 40.37 | met |
| trim pair F, Q (every sample the same F) | | 3, 8 | 2, 8 | 2, 8 | 5, 8 | |
| largest S11, 2.40 to 2.48 GHz (dB) | at most -8 | -20.84 | -23.16 | -20.26 | -11.15 | met |
| input P1dB (dBm) | at least -25 | -19.91 | -16.98 | -20.23 | -22.46 | met |
| least Rollett K, 128 code pairs | at least 1 | 22.5 | 45.3 | 22.1 | 6.03 | met |
| ring across Lf at Q = 15 (mV) | at most 1 | under 1e-6 | under 1e-6 | under 1e-6 | under 1e-6 | met |
| supply current at Q = 15 (mA) | at most 12 | 8.96 | | | | met |
| transient gain of a -40 dBm tone (dB) | at least 13 | 20.24 | 15.82 | 18.81 | 24.11 | met |
| start-up, worst ramp (us) | at most 5 | 0.33 | 0.33 | 0.35 | 0.30 | met |
| model against transistors (dB) | at most 1 | | | | | not built, pending |
| notch loop margin (ohm, our row) | at least 0 | 16.6 | 16.4 | 13.5 | 17.7 | met |
| Mf gate-source voltage at 1 us in the ramp bench (mV, our row) | at most 2 | 0.26 | 0.008 | 0.010 | 0.001 | met |
| bias core current from 1.62 to 1.89 V, worst of -20 and 85 C (%, our row) | at most 1 | 0.35 | 0.37 | 0.37 | 0.39 | met |
| core's negative resistance at Q = 15, least over F (ohm, row of signoff/notch_core.toml) | at least 0 | 1.33 | 0.64 | 0.67 | 3.71 | met |

Rejection is reported on two bases, at 27 C and 1.8 V and as the worst over
the corner's own conditions and -20 and 85 C at 1.71 and 1.89 V:

| corner | before trim (F = 4, Q = 0), 27 C | before trim, worst | after trim, 27 C | after trim, worst |
|---|---|---|---|---|
| tt | 37.24 | 34.94 | 43.26 | 39.42 |
| ss_hot, ss_cold | 30.52 | 29.00 | 38.80 | 35.44 |
| ff_cold | 37.69 | 35.78 | 42.96 | 40.37 |

The stretch noise figure (3.5 dB at tt) is met at 3.01 dB. The supply current
row is set at typical. At the fast corners it is higher (14.0 mA at ff_cold at
Q = 15, from `signoff sim ... supply --corner ff_cold`), and at the crossings it
reaches 13.1 mA (doc/crossings.rst). The full CI run took 1529 s on 8 cores.
signoff/pending lists every row and part that is not met or not built yet.

![S21 and S11 at tt](doc/plots/s21_s11_tt.png)

The plot comes from the trim bench at tt (`make plots`, `signoff sim`), with
the notch core extracted.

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
--corner tt` with and without `--schematic` on this commit:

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
ss_hot, from benches/crossings.toml, and writes doc/crossings.rst. Every binding
row holds there. The rows that the specification sets at typical alone are
judged at the crossings too, and two of them miss: the supply current (12.85 mA
at ff_hot_lv and 13.08 mA at ss_rclow_hot) and the stretch noise figure. The
noise figure at ss_hot stays at or below 4.76 dB in all 20 samples.

## Use

The tools are ngspice 45, xschem, Magic, netgen, KLayout, the SKY130 PDK under `PDK_ROOT` and `signoff`,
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

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem schematics of the five leaf cells |
| layout/ | the Magic Tcl script of the notch core and its plot script |
| spice/ | the top level (pienotch_lna.spice) and the coil model |
| benches/ | ngspice decks and the shared bench fixture |
| pienotch/ | measurement code and the noise, stability and trim benches |
| tests/ | measurement tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | design review, design failures, crossings, plots |

The measurement tests hold one listed miss: a matched attenuator whose resistors
are held at 290 K by an instance `temp` does not read a noise figure equal to
its loss, because ngspice 45 takes that noise at the wrong temperature. It is
marked as an expected failure, and the noise bench uses `dtemp` instead.
