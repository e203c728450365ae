# Frozen thermal state

## 1. Design

Every ngspice run of the benches, the characterisation and the lane takes a frozen thermal state in place of the kit's self-heating. fanburst/thermal.py makes it once per bench process and temperature. A balanced fixture holds every cell with an npn13G2 as the lane wires it: the driver at its common mode behind 50 ohm on each pad, the four bench phase pairs at their common mode, the interpolators at code 16 (mid-quadrant), the bias cell feeding every tail, and the full supplies of the corner. Its operating point with self-heating gives each device's rise, read from the kit subcircuit's thermal node t. Each device of a cell then gets the mean rise over the fixture's instances of that cell, and spice.run includes a copy of the corner's cell netlist in which every npn13G2 instance carries selft=0 and that rise as dtemp. A run that names its own netlist (the fixture itself, and the self-heating half of the comparison below) keeps it as it stands.

The bench's own cells are used, so the extracted interpolator and a planted fault are frozen as they are simulated. A cell that the fixture needs as a driver but the bench does not carry is read from cells/. The fixture, the frozen netlist and a table of rises (rises.txt) are written to a thermal_* folder of the bench's run and are not shared between benches. Every bench prints the state's largest rise difference within a pair (devices that share an emitter node in one instance) to its log, and a bench fails when the fixture leaves more than 1 K there.

The table below gives the fixture's figures in the runs made on this mechanism (2026-12-21). The largest difference fell in a sampler's clock pair each time.

| Run | Ambient | npn13G2 frozen | Hottest in the bench | Largest rise difference in a pair | Fixture CPU |
|---|---|---|---|---|---|
| lane bench at ff | -5 C | 152 | 13.14 K | 0.057 K | |
| model bench at tt | 27 C | 152 | 12.97 K | 0.040 K | 11.0 s |
| model bench at tt, cold end | -5 C | 152 | 13.25 K | 0.049 K | 8.1 s |
| model bench at tt, hot end | 105 C | 152 | 12.25 K | 0.022 K | 17.9 s |
| ctle bench at ss | 105 C | 30 | 12.39 K | 0.020 K | |
| laff bench at tt, nominal | 27 C | 44 | 5.84 K | 0.040 K | 8.9 s |
| divider bench at ss | 105 C | 60 | 3.51 K | 0.020 K | 12.3 s |
| divider bench at ss, cold end | -5 C | 60 | 3.64 K | 0.047 K | 4.4 s |
| bias bench at tt | 27 C | 2 | 5.28 K | 0.040 K | 6.6 s |
| thermal check at ff | -5 C | 82 | 13.14 K | 0.057 K | |

Every bench pays the fixture's operating point once for each temperature that it runs (the first three runs above predate the printed CPU figure). The block benches run on it gave these results: the ctle bench at ss met its four rows (boost -4.97 to 14.77 dB, largest step 4.04 dB, 40 CPU seconds), the laff bench at tt without mismatch samples gave no errors in 128 bits with no retries (36.6 CPU seconds), the divider bench at ss gave no errors at either end (58.3 CPU seconds), and the bias bench at tt gave a bias error of 0.39 % (8.5 CPU seconds). At tt without mismatch samples the term, demux, c2c, deser and stress benches met their rows: return loss 17.7 dB (13.8 CPU seconds), no demux, c2c or deser errors (69.4, 68.5 and 57.4 CPU seconds), clock c2c duty cycle 49.6 %, and largest collector-emitter, base-collector and sg13_lv voltages of 1.408, 0.330 and 1.263 V (176 CPU seconds). The pi bench at tt without mismatch samples, whose script is unchanged, ran on the frozen extracted interpolator with 128 monotonic codes, an INL of 0.055 UI and 2.63 codes of carry displacement against the 2 allowed, the failure that stands pending (662 CPU seconds). The fixture took 9.0 to 15.5 CPU seconds of each.

## 2. Latches in the fixture

The first fixture left each sampler latched to one side, with 4.3 K between the devices of a sampler's hold pair and 1.1 K against 0 K in the demux inputs behind it (fixture at tt, 2026-12-21). With both clock halves equal a latch's hold pair has a loop gain above one, so gmin stepping leaves it on either side of the balanced solution. The fixture now puts 1 ohm across the collectors of every cross-coupled pair (balanced_latches). At the balanced solution it carries no current, so it only makes that solution unique. The largest pair difference fell to 0.040 K at tt.

## 3. The dtemp route

The kit's npn13G2 subcircuit passes its dtemp parameter to the VBIC instance, and the frozen netlist sets it on each instance line. The thermal check (`make thermal-check`, below) proves on one device that this moves the device. An Nx=1 device at 1 mA and VCE near 1.7 V at ff rises 19.08 K with self-heating. The table below gives its VBE in four runs.

| Probe run at ff, -5 C | VBE |
|---|---|
| self-heating | 881.035 mV |
| selft=0, dtemp=19.081 through the frozen netlist | 881.430 mV |
| selft=0, dtemp=0 | 896.094 mV |
| selft=0, dtemp=0, ambient raised by 19.081 K | 881.430 mV |

The frozen device sits exactly where a raised ambient puts it. It moves 97.4 % as far as self-heating moves it. The 2.6 % residual grows linearly with the rise (0.10 mV at 4.6 K, 0.39 mV at 19.1 K, 0.81 mV at 38.8 K in scratch runs of the same probe at ff), so the VBIC model of ngspice-45 maps slightly less of its temperature dependence to the thermal node than to dtemp. It is common to both devices of a pair.

## 4. Frozen against full self-heating

`make thermal-check` runs benches/thermal.py through `signoff sim benches/thermal.toml thermal --corner ff` (outside CI). The CTLE at code 4 drives the real LA, loaded by its fan-out wiring and the charge-equivalent capacitance of eight sampler inputs, from the far-end driver at 800 mVppd behind 50 ohm and the pad capacitance. The inputs stand balanced for 0.3 ns and then carry 150 bits of PRBS7 (15.3 ns, three thermal time constants). The deck runs once on the frozen netlist and once on the corner's own netlist with full self-heating, whose operating point is then the same balanced one. Crossings are compared from 0.5 ns on, and gain is the ratio of the two RMS levels.

The table below gives the figures of the run of 2026-12-21 (ff, build/runs/thermal_check, 128 CPU seconds in all).

| Figure | CTLE output | LA output | Criterion |
|---|---|---|---|
| largest crossing shift, self-heating minus frozen | 0.092 ps | 0.133 ps | within 0.5 ps |
| gain change, self-heating against frozen | +0.081 % | -0.009 % | within 0.5 % |

The self-heating run started within 0.0004 K of the frozen rises. The transient took 52 CPU seconds frozen and 54 with self-heating, and the self-heating run kept its step on this short deck.

## 5. What the frozen state leaves out

A pair that switches fully carries its tail in the on device at the low collector level, so its mean dissipation is below that of the balanced pair, and each device cools once the data start. The self-heating run of the thermal check shows it. Averaged over its last 5 ns, the CTLE devices ran 0.7 to 1.5 K and the LA's last stage 1.1 to 1.6 K below their frozen rises, and the swings of single devices reached 2.1 K. The two devices of a pair differed by up to 0.5 K over that span, which is the thermal tail of the pattern's run lengths. These moved crossings by at most 0.13 ps and gain by at most 0.08 %, as given in section 4. The frozen state therefore holds the HBTs about 1 to 2 K warmer than switching data would, and it carries no pattern-dependent drift.

Each device of a cell carries the mean of its rises over the fixture's instances of that cell, and the instances agree within 0.003 K except in the interpolator. There the sign and weight pairs steer the tail by code, and at the fixture's codes (16 for two interpolators, 48 for the other two) the same device differs by up to 4.9 K between instances (the cascode xqcin, lane fixture at ff). An interpolator in a run at a fixed code therefore holds its on pairs up to about 2.4 K cooler, and its off pairs warmer, than that code alone would make them. Both devices of a pair share the error, so it adds no offset within the pair.

## 6. Small-signal runs below the thermal pole

An AC run with self-heating includes the device's thermal feedback below about 30 MHz, and a frozen run does not. The CTLE bench reads its DC gain at 1 MHz, so its boost figures moved when the bench was frozen. At ss, code 7, the AC gain at 1 MHz was -12.33 dB with self-heating and -12.08 dB frozen, while at 100 MHz the two were -11.98 and -11.96 dB and at 5 GHz 2.674 and 2.678 dB (the ctle bench deck of code 7 from the ss run of 2026-12-21, rerun in a scratch folder on the corner's own netlist). The boost at ss (code 7) therefore reads 14.77 dB frozen where it read about 0.25 dB more with self-heating. The frozen figure is the gain that data well above 30 MHz see.
