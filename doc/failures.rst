Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause
and the fix. Figures are from ngspice runs on the schematic netlists at tt
unless a corner is named.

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
