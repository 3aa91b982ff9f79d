# REBAR readout channel, datasheet

REBAR amplifies the voltage difference of an active and a blind bolometer, each 10 kohm and
biased at 20 uA by the channel itself, by a fixed 26 dB. The gain has no feedback network and no
trim. It is set by device and current ratios of one PMOS type in a folded cascode with composite
loads, whose current a common-mode servo holds at a share of the tail current. With a bolometer
TCR of -2 %/K, one kelvin gives 4 mV at the input and about -80 mV at the output.

All figures below are from `signoff run signoff/rebar.toml` of 2026-12-25 unless another run is
named, with the gain-stage core extracted from its layout and the other blocks in schematic with
estimated wire loads. Where a range is given it spans the five corners.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.71 to 1.89 V |
| Temperature | -20 to 85 C |
| Reference iref | 10 uA pushed into the pin (the pin sits at 1.11 to 1.32 V) |
| Bolometers | 10 kohm each, from bolo_act and bolo_blind to vss |
| Load | 2 pF on each of outp and outn |

Corners: tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C), ss_hot (1.71 V, 85 C), ff_cold (1.89 V,
-20 C), ff_hot (1.89 V, 85 C). The slow corners take the high resistor and capacitor values of
the kit, the fast corners the low ones.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | vss is also the return of both bolometers |
| iref | input | 10 uA bias reference |
| bolo_act, bolo_blind | analog | 20 uA out, and the amplifier inputs |
| outp, outn | output | outp - outn = G (v(bolo_act) - v(bolo_blind)), common mode 1.1 to 1.45 V |

## Electrical characteristics

| Parameter | Conditions | tt | Range | Limit |
|---|---|---|---|---|
| Differential gain | 1 kHz, pin to pin | 26.05 dB | 25.81 to 26.27 dB | 25.5 to 26.5 dB |
| Gain at the supply ends | 1.71 and 1.89 V at every corner | 25.98, 26.11 dB | 25.64 to 26.30 dB | 25.5 to 26.5 dB |
| Gain with mismatch | 30 samples a corner | sigma 0.059 dB | 25.68 to 26.34 dB, sigma 0.052 to 0.065 dB | 25.5 to 26.5 dB |
| -3 dB bandwidth | from the 10 kohm sources | 3.51 MHz | 2.93 to 4.08 MHz | at least 1 MHz |
| Input noise, 1 kHz | bolometers noiseless | 23.6 nV/rtHz | 24.6 at ss_hot | at most 30 |
| Input noise, 100 kHz | bolometers noiseless | 11.27 nV/rtHz | 11.92 at ss_hot | at most 12 |
| Input offset | 3 sigma about the mean, 30 samples | | within 1.71 mV (ss_hot) | within 4.5 mV |
| THD | 10 kHz, 400 mVpp differential out | -58.0 dB | -62.7 to -54.2 dB, both supply ends | at most -46 dB |
| Step error | -2 % step of the active bolometer | 0.46 % | 0.46 to 2.99 % | 2 % at tt, 8 % |
| Bolometer current | each source | 19.97 uA | 19.91 to 20.04 uA | 19.8 to 20.2 uA |
| Supply current | bolometer current excluded | 490.6 uA | | at most 520 uA |
| Follower phase margin | 2 pF, worse of the two | 106.2 deg | 102.9 to 109.8 deg | at least 45 deg |
| Start-up | 10 us supply ramp, outputs within 1 mV | 1.7 us | 0.3 to 3.6 us | at most 50 us |

At tt the gain falls from 26.19 dB at -20 C to 25.81 dB at 85 C (ac bench at 1.8 V,
`--at temp=-20,27,85`). At the crossings that the corners skip (study/crossings.toml, schematic,
run once outside CI), the gain is 26.30 dB at ss, 1.89 V, -20 C, 25.64 dB at ff, 1.71 V, 85 C,
and 25.99 and 26.04 dB at tt with high and low passives. doc/gain_table.rst splits the gain at
every corner and both supply ends into its terms.

The input noise at 100 kHz and ss_hot splits into 9.25 nV/rtHz from the two bolometer sources,
7.36 from the gain stage (0.73 of it from the load servo) and 0.95 from each follower. The
sources' share is the noise that a bolometer bias costs in any readout, so a kelvin budget
should count it apart.

With the reference missing, the channel draws 0.03 to 0.59 uA and stays off. When the reference
arrives 30 us after the supply ramp, the outputs settle within 3.3 to 4.9 us at their normal
level.

## Supply current at tt

| Block | Current |
|---|---|
| rebar_bias | 30.2 uA |
| bolometer replica | 10.0 uA |
| gain stage (both leaves, servo included) | 388.2 uA |
| rebar_follower, each | 31.1 uA |
| Sum, bolometers excluded | 490.6 uA |

## Layout

The gain-stage core (input pair, composite loads and the servo's replica) is 16215 um2, drawn by
layout/rebar_gain_core.py. Its DRC is clean in KLayout and Magic and its LVS matches
(`signoff run signoff/rebar_gain_core.toml`). The other blocks have no layout yet.

![The drawn gain-stage core](img/rebar_gain_core.png)

## Curves

![Gain from the bolometer sources at the five corners](img/ac_gain.png)

![Output for a -2 % step of the active bolometer at tt](img/step_tt.png)

## Limitations

The gain's sigma over mismatch is 0.052 to 0.065 dB, above the 0.05 dB that the design's error
budget allots, although every sample lies inside the gain window. The stretch rows (gain within
0.2 dB, 15 nV/rtHz at 1 kHz) are not met. The iref pin rises above 1.2 V at tt and at the slow
corners. There is no Verilog-A model yet.
