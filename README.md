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

Figures from `signoff run signoff/pienotch_lna.toml` of this commit, on the
schematic netlists (no block is drawn yet). The trimmed pair at tt is F = 4,
Q = 8, and the benches that run at one fixed pair use it.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | at least 13 | 19.96 | 15.17 | 18.05 | 24.29 | met |
| noise figure at 2.44 GHz (dB) | at most 5 | 3.13 | 4.86 | 3.09 | 1.87 | met |
| image rejection after trim (dB) | at least 20 | 42.16 | 40.13 | 40.13 | 39.09 | met |
| same, ten mismatch samples at tt (dB) | at least 20 | 42.02 to 42.31 | | | | met |
| largest S11, 2.40 to 2.48 GHz (dB) | at most -8 | -22.35 | -20.91 | -17.26 | -11.52 | met |
| input P1dB (dBm) | at least -25 | -19.79 | -16.45 | -19.74 | -22.86 | met |
| least Rollett K, 128 code pairs | at least 1 | 21.7 | 46.9 | 22.6 | 5.26 | met |
| ring across Lf at Q = 15 (mV) | at most 1 | under 1e-6 | under 1e-6 | under 1e-6 | under 1e-6 | met |
| supply current at Q = 15 (mA) | at most 12 | 7.97 | | | | met |
| transient gain of a -40 dBm tone (dB) | at least 13 | 19.95 | 15.10 | 17.95 | 24.37 | met |
| start-up, worst ramp (us) | at most 5 | 1.69 | 3.42 | 3.20 | 0.37 | met |
| model against transistors (dB) | at most 1 | | | | | not built, pending |
| notch loop margin (ohm, our row) | at least 0 | 18.4 | 18.5 | 15.3 | 18.8 | met |
| Mf current at 1 us in the ramp bench (%, our row) | at most 2 | 0.02 | 0.19 | 0.04 | 0.01 | met |

Image rejection before trim (F = 4, Q = 0) is 41.4 dB at tt. At tt the trimmed
pair keeps at least 42.16 dB from -20 to 85 C and 1.71 to 1.89 V. The stretch
rows (30 dB of rejection, 3.5 dB of noise figure at tt) are met on the
schematic.
signoff/pending lists every row and part that is not met or not built yet.

![S21 and S11 at tt](doc/plots/s21_s11_tt.png)

The plot comes from the trim bench at tt run by `make plots` (`signoff sim`), on the schematic netlists.

## Use

The tools are ngspice 45, xschem, the SKY130 PDK under `PDK_ROOT` and `signoff`,
the sign-off command installed on our machines. Only a run that ends in
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
signoff/pending. Python 3.11 needs numpy, scipy, scikit-rf, pytest and
matplotlib.

- `make` netlists the schematics into build/ and prints S21, S11, the noise
  figure and the rejection before and after trim at tt.
- `make test` runs the measurement tests and `signoff run` whole. It is the
  test command of CI (`.ci/run`).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem schematics of the five leaf cells |
| spice/ | the top level (pienotch_lna.spice) and the coil model |
| benches/ | ngspice decks and the shared bench fixture |
| pienotch/ | measurement code and the noise, stability and trim benches |
| tests/ | measurement tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review, design failures, plots |

The measurement tests hold one listed miss: a matched attenuator whose resistors
are held at 290 K by an instance `temp` does not read a noise figure equal to
its loss, because ngspice 45 takes that noise at the wrong temperature. It is
marked as an expected failure, and the noise bench uses `dtemp` instead.
