# REBAR readout channel, datasheet

REBAR amplifies the voltage difference of an active and a blind bolometer, each 10 kohm and
biased at 20 uA by the channel itself, by a fixed 26 dB. The gain has no feedback network. It is
set by device and current ratios of one PMOS type in a folded cascode with composite loads, so
it holds over process, supply and temperature without trim. With a bolometer TCR of -2 %/K, one
kelvin gives 4 mV at the input and about -80 mV at the output.

All figures below are from the schematic with estimated wire loads, from
`signoff run signoff/rebar.toml` of 2026-12-25. No block has a layout yet, so no figure is from an
extracted netlist. Where a range is given it spans the five corners.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.71 to 1.89 V |
| Temperature | -20 to 85 C |
| Reference iref | 10 uA pushed into the pin |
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
| outp, outn | output | outp - outn = G (v(bolo_act) - v(bolo_blind)) |

## Electrical characteristics

| Parameter | Conditions | tt | Range | Limit |
|---|---|---|---|---|
| Differential gain | 1 kHz, pin to pin | 25.93 dB | 25.58 to 26.22 dB | 25.5 to 26.5 dB |
| Gain with mismatch | 30 samples a corner | | 25.14 to 26.57 dB | 25.5 to 26.5 dB, missed |
| -3 dB bandwidth | from the 10 kohm sources | 3.53 MHz | 2.80 to 4.30 MHz | at least 1 MHz |
| Input noise, 1 kHz | bolometers noiseless | 24.1 nV/rtHz | 25.0 at ss_hot | at most 30 |
| Input noise, 100 kHz | bolometers noiseless | 11.29 nV/rtHz | 11.91 at ss_hot | at most 12 |
| Input offset | 3 sigma about the mean, 30 samples | -1.85 to 2.24 mV | -1.89 to 2.29 mV (ss_hot) | within 4.5 mV |
| THD | 10 kHz, 400 mVpp differential out | -48.4 dB | -50.8 to -46.2 dB | at most -46 dB |
| Step error | -2 % step of the active bolometer | 0.58 % | 0.58 to 4.59 % | 2 % at tt, 8 % |
| Bolometer current | each source | 20.00 uA | 19.92 to 20.11 uA | 19.8 to 20.2 uA |
| Supply current | bolometer current excluded | 494.7 uA | | at most 520 uA |
| Follower phase margin | 2 pF, worse of the two | 106.5 deg | 102.8 to 110.7 deg | at least 45 deg |
| Start-up | 10 us supply ramp, outputs within 1 mV | 0.24 us | 0.20 to 0.48 us | at most 50 us |
| Composite overshoot | 0.5 uA differential step at the core | 9.9 % | 6.8 to 12.9 % | at most 23 % |

The input noise at 100 kHz and ss_hot splits into 9.25 nV/rtHz from the two bolometer sources,
7.39 from the gain stage and 0.92 from each follower. The sources' share is the noise that a
bolometer bias costs in any readout, so a kelvin budget should count it apart.

## Supply current at tt

| Block | Current |
|---|---|
| rebar_bias | 25.2 uA |
| bolometer replica | 10.0 uA |
| rebar_gain | 397.6 uA |
| rebar_follower, each | 31.0 uA |
| Sum, bolometers excluded | 494.7 uA |

## Curves

![Gain from the bolometer sources at the five corners](img/ac_gain.png)

![Output for a -2 % step of the active bolometer at tt](img/step_tt.png)

## Limitations

The gain with mismatch misses its window in 15 of 150 samples, 11 of them at ff_hot. The
error is the tail current against the folding sinks, which moves the load current by about six
times its own relative size. The stretch rows (gain within 0.2 dB, 15 nV/rtHz at 1 kHz) are not
met. There is no Verilog-A model and no layout yet.
