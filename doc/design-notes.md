# Design notes

Each entry is a failure met while designing the first cut of the channel, with what caused it
and how it was mended. Figures are from the schematic with estimated wire loads, from the
bench and corner named.

## Gain stage

**Level-shift diode drawn backwards.** The first netlist had the level-shift device ML with
drain and source swapped. Its gate was then tied to its source on lsn, so it was off, and the
small sink MK pulled M2's gate far below the output. ML is now diode-connected from lsn to the
output (gate and drain on lsn, source and well on gn), so it lowers M2's gate by its own Vsg at
a constant 4 uA.

**Distortion at ss_cold.** The first thd runs gave -41.0 dB at tt and -16.4 dB at ss_cold. The
load_sweep bench, which pushes a current into gn and fits a cubic to v(gn), reproduced it
(-39.4 dB at tt, -14.4 dB at ss_cold). A transient with the inner nodes saved showed M2's drain
rising to 1.42 V on the negative half at ss_cold, so M2 went into triode, the composite stopped
taking current and the swing grew to 330 mVpp a side. Under M2 sat the NMOS diode M3 (0.78 V)
and 0.33 V of degeneration, which left M2 only 0.16 V over Vdsat at rest. We made a1 = 1, cut the
M3 and M4 degeneration to 0.16 V, and moved M3 and M4 to nfet_01v8_lvt, which gives M2 another
0.2 V. The thd figure at ss_cold went from -16.4 dB to -47 dB.

**Level-shift sink in triode.** With more overdrive on M2, M2's gate (lsn) sits only 0.34 V above
vss at ss_cold. The level-shift sink MK took vbn with 0.3 V of degeneration, so it ran in triode on
the swing and its current followed the signal. The level shift then added its own HD3 (-45 dB
between lsp and lsn). MK now mirrors a local diode with 0.1 V of degeneration, fed from a small
PMOS copy of the tail unit.

**Noise traded for headroom.** To give M2 more room we first cut the M3 and M4 degeneration to
0.11 V (5 kohm) and the M5 and M1 degeneration to 0.12 V. THD at ss_cold improved to -45.9 dB, but
noise_100k at ss_hot rose to 12.06 nV/rtHz, because the composite's mirrors then added about 11 % of the
output noise power instead of about 6 %. We put 0.21 V back on M5 and M1, whose drains have room, set M3
and M4 to 0.16 V and doubled their width for a lower Vgs. The low-threshold NMOS under
M2 then gave the headroom that the resistors could not. noise_100k is 11.91 nV/rtHz at ss_hot.

**HD3 against gain tracking.** The remaining HD3 is the square law of M2, about
(0.1 V x gm/ID)^2 / 32 with a few dB more in simulation. It is worst at the cold corners, where
M2's gm/ID is highest. A lower gm/ID helps HD3 but moves M2 away from MD's inversion level, and
then the gain no longer tracks over process. M2 at W/L = 6/4 gave -46.2 dB at ff_cold with the
gain spread over 0.64 dB; M2 at 1.625/1 or 0.9/0.5 gave better HD3 but a gain spread of 1.2 dB;
6.5/4 kept the spread at 0.5 dB but gave -45.4 dB at ff_cold. We kept 6/4. One run with ML at
5/4 gave -52 dB everywhere, but only because M1 was in triode and shared the load with a resistor,
so we widened ML to 12/4 to give M1 0.1 V of margin at ss_cold.

**Gain with mismatch.** The gain_mismatch row (30 samples at every corner) fails. At ff_hot the
gain's sigma is 0.21 dB, and a regression over the samples puts 99 % of it on the tail current
against the folding sinks. The tail's sigma is 0.63 %, the sinks' 0.23 %, and the load current,
their difference, moves by about 33 dB per unit of tail error, or 0.33 dB per percent. We tried
three fixes.

1. Bias units of larger area, on the first gain stage. The tail's sigma fell from 0.7 % to 0.4 %, but the gain's sigma
   stayed at 0.21 dB, because the wider units moved the operating point of the mirrors.
2. The reference devices of rebar_bias at 16 times the area, with the resistors four times as
   wide. At 10 uA the wider references sit in weak inversion, their Vgs drops, and the tail fell
   from 255 uA to 102 uA. Matching the current density needs 16 times the reference current,
   which the supply row has no room for.
3. A loop on the load current. Two sense devices copied M3's current at 1/8 into a node fed by
   a PMOS copy of the reference, and that node drove a small trim sink beside each folding sink.
   The gain's sigma at ff_hot fell to 0.049 dB. But the loop held I2 constant over the corners,
   where the open-loop stage lets I2 rise at the slow and cold corners and so follows the
   changing gm/ID ratio of MD and M2. The corner spread grew from 0.64 dB to 0.94 dB, the gain
   row failed at ss_cold (26.59 dB) and THD at ff_cold (-45.0 dB).

The design keeps the open-loop stage. A fix needs a load-current reference that follows the
gm/ID ratio of MD and M2 over process and temperature, and the row stays open until then.

## Bias and bolometer sources

**Replica sink in triode at ss_cold.** The ibolo pin sits at only 0.27 to 0.29 V at ss_cold.
A sink taken from vbn, with the 0.3 V degeneration of the folding sinks, had no Vds left, so
the first cut gave it its own low-degeneration mirror.

**Bolometer currents off by 2 %.** The new bolometer-current rows read 19.63 uA at ss_cold and
20.26 uA at ff_hot. Three causes added up. The replica device XM1 ran without a cascode, so it
saw its own Vsg as Vds while the output devices saw about 0.17 V. The sink was a single NMOS
whose current moved by 1.5 % as the pin went from 0.27 V (ss_cold) to 0.96 V (ff_hot). And the
sink was fed from vbp and vbpc, whose PMOS reference reads 0.8 % low at ss_cold and has a
device in triode at ff_hot. The replica now carries a half-size cascode, and the sink is a
cascoded half-current copy of the NMOS reference turned round twice, with matched Vds in every
mirror. The currents now stay within -0.38 % and +0.53 % over the corners.

**Weak-inversion source devices.** Pushing the bolometer source devices into weak inversion
(L = 1, W/L = 400) gave the most room for the degeneration resistor, but at ff_hot the replica
cascode was left at about 0.09 V of Vsg, 8 mV above Vdsat. A cascoded replica needs about
0.26 V of Vsg on the source device at ff_hot, which caps W/L near 200.

**A cascoded sink with both gates on one line.** The short NMOS cascode has a higher threshold
than the long mirror device, so with both gates on vbo the mirror device sat in triode by 30 to
80 mV. A 30 kohm resistor (XRZ) now lifts the cascode gates 0.15 V above vbo.

## Follower

**No loop gain with a 1:1 mirror.** With the mirror load of the input pair at 1:1, the loop gain
seen at sense stayed near one and the loop bench found no unity crossing. The mirror now returns
1.5 times the input device's current to the output (MPL and MO at 2:3), and the output sink takes
a quarter of the tail so that both pair devices still carry half the tail.

**Mirror length.** The mirror devices set a pole inside the loop and the output conductance. At
L = 4 a 10 mV step rang by 13 %, and at L = 1 the follower gain fell from 0.983 to 0.978.
L = 1.5 sits between them.

**Input device length.** MI at L = 3 added too much capacitance at the gain-stage outputs. It
is L = 2, W = 600, which still gives 1200 um2 against flicker.

**Flicker from the bias mirror.** With an undegenerated bias mirror, the output sink MS added
about 20 nV/rtHz at 1 kHz. Every source of the bias mirror, the tail and the sink now carries
0.2 V of poly degeneration.

**No Miller capacitor.** The plan gave the follower Miller compensation. With the loop gain at
sense near 1.5 there is no high-gain node to split, so a 5 pF capacitor at the output (XCO) damps
the step instead. The phase margin then reads above 100 deg at every corner. Because the loop
gain is so low, that figure says less than usual, and the ring and step benches are the better
check of the settling.

## Benches

**Idle current counted twice.** The idle bench splits the supply current with a second copy
of the channel that has one supply source per block. In its first version the second copy hung
from the same supply as the channel, so idd_ua read 1017 uA. It now has its own supply, and the
bench prints the sum of the blocks beside idd_ua, so that a difference between the two copies
shows.

**No max() of two values in ngspice.** The control language's max() takes one vector, so
max(a, b) in the startup bench was an error. The bench picks the later of the two settling
times with an if.
