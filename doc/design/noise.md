# Noise

The loop's random jitter is estimated by the cyclostationary method of "Low Noise Oscillator in ADPLL toward Direct-to-RF All-digital Polar Transmitter" (Section 3.2, Phase Noise Sources and Conversion Mechanisms). Each ring device's noise reaches the phase through its node's impulse sensitivity function (ISF) times its noise modulation function (NMF), the rms of that product setting the 1/f² phase noise and its mean the up-converted flicker (1/f³). The ISF comes from charge kicks in one ngspice transient, and the device densities from `.noise` with the ring held at the bias points of its cycle. The regulator's output noise reaches the ring as tail noise reaches an LC tank: `.noise` gives it at the rail with the rail capacitor and the ring's load, and the rail's gain converts it to phase. The pump, buffer, divider and reference complete the sources. The loop model (`coctile.loopmodel.jitter`) weights them by the s-domain transfer functions of Section 4.2 of the same thesis, adds the filter resistor's thermal noise, and integrates from 10 kHz to 100 MHz at 3.0 GHz.

ngspice devices are silent in transient and ngspice has no periodic noise analysis, so every phase-noise and jitter figure here is an estimate from simulated sensitivities and device noise, never a measured random jitter.

## Benches

`benches.noise.measure(corner)` runs the decks below at the 3.0 GHz lock point of the corner and returns plain numbers, and `coctile.noise.sources(results)` turns them into the model's sources. `python3 -m benches.noise --corner ss` prints the figures (make target `noise-bench`, which also writes `doc/plots/isf_ss.png`). Each deck is a plain ngspice file with its own title line and default parameters, and the script places the corner's header and the block subcircuits after the title and sets the lock point through the deck's `.param` lines. The band and level of the lock point are recorded in `benches/noise.py` for each corner and temperature; before the impulse run the bench runs the impulse deck alone up to its first kick and measures the ring's period there, and where that lies more than 0.2% from 3.0 GHz it moves the level by a secant over 4 mV and measures again, so the kicks step through the cycle of the ring as it is (see the wire-load study's note on the noise runs' lock point). At ss 125 °C the recorded level gave 2.9974 GHz and was kept; with twice the wire load in the ring, divider and detector the level moved to 3.0 GHz took two more probe runs (2.99987 GHz, `python3 -m benches.noise --corner ss` in a copy with those loads doubled, schematic).

| deck | circuit | analysis |
|---|---|---|
| `benches/isf_ring.sp` | regulator, ring, buffer with the tile clock load and a copy of the divider's clock input, VCTRL held through 100 Ω as in the ring bench | one transient, trap integration, 1.65 ps largest step (202 steps a 3.0 GHz cycle) |
| `benches/noise_ring.sp` | the ring with all eight stage outputs and the rail held at one phase of the cycle | op, `.ac` of each held node, `.noise` of the current in the sources at `p2` and `n2` with each device's contribution |
| `benches/noise_reg.sp` | the regulator with its rail capacitor, VCTRL from a noiseless 100 Ω source, the ring as its mean current and incremental conductance (noiseless) | `.noise` at VREG |
| `benches/noise_cp.sp` | the pump at the lock level and pump code, up and dn both on, VCTRL held | `.noise` of the held source's current |
| `benches/noise_buf.sp` | the buffer with both inputs held, its tile and divider loads | op and `.noise` at the first stage's output, integrated from 1 MHz to 100 GHz |

The noise decks keep ngspice's default sparse solver, because KLU breaks `.noise`.

### Lock point

| corner | temperature | band | VCTRL | pump code | reset pulse | static offset |
|---|---|---|---|---|---|---|
| ss | 125 °C | 0 | 0.392 V | 9 | 76.3 ps | 14.6 ps |
| tt | 25 °C | 1 | 0.399 V | 8 | 55.9 ps | 5.3 ps |
| ff | −40 °C | 2 | 0.385 V | 8 | 42.9 ps | not recorded |

Band and level are the ring bench's 3.0 GHz points, the ss and tt pump codes the loop bench's, and the reset pulses the pfd bench's on the pump's switches (`doc/design/pfd.md`). The spectra and the jitter below were taken with the pulses of the detector's first design on its stand-in load, 73.6, 54.0 and 41.5 ps, and were not run again; at ss the new pulse raises the pump's density by the on-time's ratio, (76.3 + 14.6) / (73.6 + 14.6), 3%. The static offsets are those of the settling run. `benches/noise.py` also holds the other temperature ends, with pump codes from the pump rule for 7.5 MHz and the ring bench's Kvco. A run that lands more than 10% from 3.0 GHz stops the bench, because the recorded lock point then no longer stands for the locked ring. Within that tolerance the ring's phase noise is scaled to 3.0 GHz by the square of the frequency ratio.

### Kicks

After 5 ns of settling the transient carries four sweeps of current pulses, each of 1 ps rise, 1 ps top and 1 ps fall. A sweep's kicks lie spacing + 1/count cycles apart, so their phases step through one cycle.

| sweep | node | kicks | charge | spacing | read from |
|---|---|---|---|---|---|
| ISF, p side | `p2` | 20 | 300 aC (about 3% of qmax) | 4 cycles | 2 periods after each kick against 2 clean periods either side |
| ISF, n side | `n2` | 20 | 300 aC | 4 cycles | the same |
| linearity | `p2` | 4 pairs: 300 aC, then 600 aC four cycles later | | 8 cycles a pair | the same |
| rail | VREG | 6 | 60 fC | 10 cycles | 8 periods after each kick |
| rail gain | VCTRL | one 4 mV step | | | frequency and VREG 4 ns after the step against the 3 cycles before it |

The phase reference is the rising crossing of `outp` at half the mean rail. Each kick's edge shift is the sum, over the periods that hold the kick and the one after, of the period less a line through the clean periods before and after it, so the ring's slow frequency drift after start-up drops out. Shifts had settled within the first period after a kick in the first runs (2, 3 and 4 affected periods gave the same shifts within 0.1 mrad). The ring is symmetric, so one output of each polarity serves, `p2` for the four `p` outputs and `n2` for the four `n` outputs, each other output carrying the same ISF shifted by its place in the ring. The kick source currents are saved with the run, and the bench takes every kick's time and charge from them.

qmax of a node is its capacitance times its swing. The capacitance is the imaginary part of the held node's AC current at 10 GHz with every other node held, at each of the 16 bias points, which is the capacitance an instantaneous kick sees, and its mean over the cycle is used. The jump that a kick left on its node was tried first and spread from 17 to 39 fF, because the node's own devices pull it back within the 3 ps of the pulse. The phase noise uses the phase shift per coulomb directly, so qmax only normalises the ISF figures.

## Results

Every figure in this section is from the schematic at ss, 0.665 V, 125 °C, run by `python3 -m benches.noise --corner ss`, with the rail at 0.389 V and the ring at 2.997 GHz.

### Impulse sensitivity

| node kind | ISF rms | ISF dc | ISF peak | capacitance (mean, range) | swing | qmax |
|---|---|---|---|---|---|---|
| stage output, p side (`p2`) | 0.223 | 0.018 | 0.499 | 21.8 fF (17.7 to 23.7) | 0.411 V | 8.96 fC |
| stage output, n side (`n2`) | 0.223 | 0.017 | 0.502 | 21.8 fF (17.7 to 23.7) | 0.411 V | 8.97 fC |

The ISF is negative through the falling edge of the node and positive through its rising edge, and the two polarities agree to within 1% in rms and peak, as the ring's symmetry asks. Its small dc value keeps the flicker up-conversion low.

Twice the charge gave 2.020 times the phase shift: the least-squares ratio of the doubled kicks' shifts to twice the single shifts is 1.010 over the four pairs, and the pairs where the ISF exceeds a quarter of its peak lie within 1.5% of it. The single kick's shift is moved onto its double's phase along the measured ISF.

The rail's gain from the 4 mV control step is 10.01 GHz/V, and the six rail kicks give 10.07 GHz/V on average, spread by 7.0% with no trend over their phase, because the rail capacitor averages the kick over many cycles. The step's figure converts the regulator's noise.

### Device noise and effective ISF

Each device's white density is its total less its flicker part at 10 GHz, and its flicker density is `K / f` (the fitted exponent is 1.00 for every device at every phase). The NMF is the rms current at each phase over its largest, and the table gives Γeff = Γ · NMF with the white NMF for the rms and the flicker NMF for the dc, at node `p2` (node `n2` agrees within 3% in rms and 10% in dc).

| device kind | white density, mean over the cycle | largest | Γeff rms | Γeff dc |
|---|---|---|---|---|
| main inverter, nmos | 2.38e-23 A²/Hz | 6.43e-23 A²/Hz | 0.091 | −0.043 |
| main inverter, pmos | 1.34e-23 A²/Hz | 3.21e-23 A²/Hz | 0.156 | 0.063 |
| latch, nmos | 1.57e-23 A²/Hz | 4.05e-23 A²/Hz | 0.105 | 0.026 |
| latch, pmos | 8.83e-24 A²/Hz | 2.06e-23 A²/Hz | 0.142 | 0.020 |

The NMF of each device is near one while it conducts and falls to a few percent while it is off, so the effective ISF keeps the half of the ISF where the device is on. The main pmos conducts through the node's rising edge, where the ISF peaks, and it has the largest Γeff.

### Phase noise by source

| source | method | L at 1 MHz | model kind |
|---|---|---|---|
| ring devices | Σ over the eight outputs and four devices of Γeff rms² · i² / (qmax² · (2π f)²), plus Γeff dc² with the flicker density | −85.5 dBc/Hz (flicker alone −103.6) | `vco` |
| regulator | VREG density from `.noise`, 2.75e-17 V²/Hz at 1 MHz and 7.4e-16 V²/Hz at 1 kHz, times (10.01 GHz/V)² / f² | −88.6 dBc/Hz | `vco` |
| buffer | noise at the first stage's trip point (7.6 mV rms from 1 MHz to 100 GHz) over its edge slope (29.7 mV/ps), 0.256 ps on each rising edge | −141.1 dBc/Hz, flat | `vco` |
| pump | output density with up and dn on (7.1e-23 A²/Hz at 1 MHz) times the on-time, (73.6 + 14.6) ps / 4 ns | 1.57e-24 A²/Hz | `pump` |
| divider | three stages each bounded by the buffer's first stage, 0.443 ps on each 250 MHz edge | −147.1 dBc/Hz at the PFD input | `divider` |
| reference | stated input: −140 dBc/Hz at 10 kHz, falling 10 dB a decade onto a −155 dBc/Hz floor | −153.8 dBc/Hz at the PFD input | `reference` |

The ring's 1/f² noise gives a figure of merit of 164 dB at 0.128 mW from the rail, in the usual range of ring oscillators. The buffer and divider bounds are conservative, because the first stage's noise at its trip point is taken at the full gain of that point and the faster later stages are counted as noisy as it.

### Jitter by source

`coctile.loopmodel.jitter` at N = 12, band 0 and pump code 9, with the loop parameters of the logic's ss case (`tests/cases/logic/ring-table-ss.json`) and the sources above, from 10 kHz to 100 MHz at 3.0 GHz (model estimate). The model bench prints the signed-off figure from its own block runs. Its clean run at ss, 125 °C (`python3 -m benches.model --corner ss`, on a copy of the tree) gave `jitter_rms_ps = 3.328`, with R1 1.970, ring 2.079, regulator 1.400, pump 0.936, divider 0.172, reference 0.074 and buffer 0.072 ps.

| source | rms jitter |
|---|---|
| filter resistor R1 (the model's own) | 2.55 ps |
| ring devices | 2.12 ps (white 2.11, flicker 0.10) |
| regulator | 1.43 ps |
| pump | 1.21 ps |
| divider | 0.18 ps |
| reference | 0.08 ps |
| buffer | 0.07 ps |
| total | 3.81 ps |

The total lies under the specification's 5 ps and the 4 ps stretch row. The pump's share is above the architecture's 0.5 ps line, because its on-time includes the 14.6 ps static offset and the reset pulse is near the top of its range at ss.

## Run time

| run | CPU time at ss, 125 °C |
|---|---|
| whole bench, 32 kicks a side and 8 pairs | 7.4 minutes, of which the 141 ns impulse transient 7.2 (about 3 s of CPU a simulated ns) |
| whole bench, 20 kicks a side and 4 pairs | 5.3 minutes, with a 98 ns impulse transient |
| 16 ring noise points, regulator, pump and buffer noise | 15 s |

Both rows are the bench's own runs (`python3 -m benches.noise --corner ss`), side by side on the shared machine. The sweeps first took 32 kicks a side and 8 pairs. With 20 and 4, the counts now in `benches/isf_ring.sp`, the ISF rms moves by 1.2% (p side) and 2.0% (n side), its dc by 0.001, every Γeff by 2% at most and the linearity by 1.7%, and the transient is 30% shorter; the figures above are from the shorter run. The bench is held at ss alone in the sign-off, where the `model` bench calls it at ss and at ss_temp_125, and again in the jitter fault's run; in the sign-off before the cut its noise part took 357 to 370 s of those points' 680 s of simulation, and 414 s of the fault's 782 s. `make noise-corners` runs tt, ss and ff at their own temperatures.

## Fault aimed at the jitter row

`tests/faults/jitter_regulator_tail.patch` types the regulator's tail with 2 fins instead of 24, a dropped digit. The amplifier then runs on 10 µA instead of 120 µA, its transconductance in weak inversion falls with its current, and the rail noise of its input pair and mirror, which set the regulator's output noise, rises about fourteenfold in power. The rail still follows VCTRL closely enough for the ring to run near 3.0 GHz. Smaller slips of the tail either stayed under 5 ps or stopped the model bench in its regulator fit (see the note on that fault).

The slips first considered did not reach the row. The ring's main devices at the minimum length raise only the flicker part, which is 0.11 ps here, and they move the ring far off 3.0 GHz at the recorded level. A rail capacitor of 15 pF instead of 150 pF moves the regulator's closed-loop poles, but its output noise is flat well beyond 100 MHz with either capacitor, so the integrated jitter barely moves (by analysis, not run).

The patch was applied to a copy of the tree. The noise bench and `coctile.loopmodel.jitter` with the logic's ss case were run there as above, and so was the whole model bench, `python3 -m benches.model --corner ss` (schematic block runs, model estimate).

| figure at ss, 125 °C | clean | with the patch |
|---|---|---|
| ring frequency at the recorded level | 2.997 GHz | 2.855 GHz |
| rail gain | 10.01 GHz/V | 10.14 GHz/V |
| regulator jitter, logic's ss case | 1.48 ps | 5.79 ps |
| total jitter, logic's ss case | 3.95 ps | 6.90 ps |
| `model.jitter_rms_ps`, model bench | 3.328 ps (regulator 1.400 ps) | 6.614 ps (regulator 5.755 ps) |

The two model bench runs were made on copies of the tree taken 25 minutes apart. The two rows from the logic's ss case were run before that case took pump code 9 and before the pump's present bias, both for the clean and the patched tree, so they differ from the table of jitter by source above. The total moves above the specification's 5 ps in both, so the sign-off's `[[fault]]` entry holds it with `fails = "spec:jitter"`. In the patched run the kick pairs land away from the ISF's peak, because the ring runs 5% slow against the kicks' spacing, and the linearity ratio reads 0.91. It is a figure of the method, not of a row.

## Not run

The noise bench was not run at tt or ff, nor at the other temperature ends. The reference clock is a stated input, not a measurement. Mismatch and the ring's bank switches (off in band 0) were not included; the jitter with the ring's, divider's and detector's wire doubled is in `doc/design/wire-load.md` (3.195 ps at ss, model estimate). The pump's noise is taken with up and dn both on through the whole on-time, which overstates the part of the static offset where only one of them conducts.
