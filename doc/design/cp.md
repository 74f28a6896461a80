# Charge pump

The charge pump is a current-steering pump of 31 binary-weighted cells of 2 µA at tt 25 °C. Each cell has an RVT PMOS source and an RVT NMOS sink of length 42 nm, and each of them is steered by a pair of SLVT switches either into VCTRL or into a dump node. A two-stage follower holds the dump node at VCTRL, so the sources and sinks never leave saturation and no charge is shared when the current changes path. A replica of two cells with both switches on sits at the dump voltage, and a trim loop sets the PMOS bias so that the replica's PMOS current equals its NMOS current at that voltage. The NMOS current is the reference. It comes from a beta-multiplier core, less a fixed share of the 10 µA `ibias` input, so that it rises with temperature as the ring's gain falls and Icp·Kvco holds over temperature. The PMOS side follows the NMOS current at whatever voltage VCTRL holds.

## Ports

| port | direction | polarity and level |
|---|---|---|
| `up` | in | full-supply logic, high sources the pump current into VCTRL |
| `upb` | in | complement of `up`, low while `up` is high |
| `dn` | in | full-supply logic, high sinks the pump current from VCTRL |
| `dnb` | in | complement of `dn`, low while `dn` is high |
| `vctrl` | in/out | pump output, on the loop filter |
| `ibias` | in | 10 µA pushed into the pin from the IP's edge; it flows through a 2 kΩ line into the `vbn` diode and to `vss`, and sets the scale of the pump current |
| `icp0`..`icp4` | in | pump code, `icp0` the LSB, high selects a cell group; Icp = 2 µA × code at tt 25 °C, rising with temperature as below |
| `en` | in | high on; low only in standby, which turns off the pump, its bias, the follower and `vbn` |
| `vbn` | out | gate voltage of the diode `Nbd` (nmos_lvt, nfin=2, l=42n) that carries exactly the `ibias` current; gate loads only |
| `vdd`, `vss` | supply | 0.70 V ±5% and ground |

With `up` and `dn` both low the source and sink both run into the dump node, which is the state in standby, in reset and between PFD pulses. Code 0 gives no current. The `ibias` pin sits about 20 mV above `vbn` (0.37 V at tt) with the source connected. In standby `ibias` is taken to `vss` by `Nbo`, and `vbn` is pulled to `vss` by `Nbf`.

## Circuit

### Bias

The `ibias` current runs through a 2 kΩ line resistor into the `vbn` diode `Nbd`, so `vbn` is the diode that carries the input current itself (5 µA a fin, VGS 0.37 V at tt, tables/gmid_tt.csv). `vbn` carries 0.1 pF of decoupling; more would slow the wake, because the input alone charges it. The regulator mirrors `vbn` with nmos_lvt l=42n devices of 2k fins for k × 10 µA, and its bias does not follow temperature. Inside the pump, `Nrm` copies 10 µA into a PMOS diode `Nrp` (`vbpr`, 0.5 µA a fin), which feeds the core's start-up, the fixed share below and the follower's tail.

The NMOS pump diode `Nnd` (nmos_rvt, 11 fins) sets `vbnp`, which biases every sink, the replica sink, the trim tail and the follower's output sink at 1 µA a fin at tt 25 °C. Its current follows the ring's gain over temperature. The ring's rail sits near the zero-temperature-coefficient point of its devices, so its frequency holds over temperature while its gain follows mobility, and Kvco at 3.0 GHz in one band is 1.9 to 2.0 times higher at −40 °C than at 125 °C. Since the loop's bandwidth goes with Icp·Kvco, the pump current must rise by the same factor.

The current comes from a beta-multiplier core (`Nkp`, `Nkq`, `Nkn`, `Nkw`, `Rcore`) in weak inversion. Its diode and the eight-times device differ in VGS by n·UT·ln 8, about 64 mV at 25 °C, across the 12.8 kΩ resistor, so the core carries about 5 µA in proportion to absolute temperature. That rises by 1.72 from −40 to 125 °C at tt, ss and ff alike, a little short of the ring's factor, and a core in stronger inversion did not rise faster in these models (the note on a pump current that follows the ring's gain). `Nrc` therefore sources 2.5 times the core's current into the pump diode while `Nshare_sink` takes a fixed 2 µA of `ibias` from it, and the difference rises by 1.90 to 1.98. The share's size sets the slope and `Nrc`'s fin count the scale, 2 µA a code at mid-window at tt 25 °C. A 0.5 µA copy of `ibias` into the core's diode (`Nks`) keeps the core off its zero-current state, so the operating point and the wake need no start-up circuit of their own. Because the core's current goes nearly as one over its resistor, Icp·R1 spreads little with `rscale`.

| corner | core alone, 125 °C over −40 °C | unit current at 0.39 V, −40 / 125 °C | Icp, 125 °C over −40 °C | Kvco at 3.0 GHz, −40 °C over 125 °C |
|---|---|---|---|---|
| tt | 1.73 | 1.475 / 2.873 µA | 1.95 | 1.92 (band 1), 1.99 (band 0) |
| ss | 1.72 | 1.151 / 2.285 µA | 1.98 | 1.96 (band 0) |
| ff | 1.73 | 1.972 / 3.749 µA | 1.90 | 1.98 (band 1), 1.94 (band 2) |

The core's column is from operating points of the core alone with a 0.3 µA start current. The unit current is the current of code 31 over 31 at VCTRL = 0.39 V, the mean of UP and DN after a wake (`make currents-cp`), and the Kvco column is from the gain run below. All are from the schematic.

### Cells

A cell group of weight w has a source of 4w fins (0.5 µA a fin) and a sink of 2w fins (1 µA a fin). The code does not switch in series with the current. It selects the gate instead: a transmission gate passes `vbp` or `vbnp` to the group's gate line, and a small device holds the line at the rail when the group is off. This keeps the whole headroom for the source and sink, which at ss with VCTRL = 0.46 V leaves the PMOS about 0.2 V of source-drain voltage. There the RVT source at 0.5 µA a fin has gds/ID of 0.65 /V (tables/gmid_ss.csv), against 0.25 /V at 0.35 V. RVT was chosen over LVT for the sources and sinks because the unused cells share the steering lines, and the leakage of LVT off cells (about 2 nA a PMOS fin at 125 °C) added 10% to the code-1 current. The steering switches are SLVT of 2w fins. The PMOS switch has its worst gate drive at low VCTRL and the NMOS switch at high VCTRL, which is where the source or sink beside it has the most headroom to spare.

### Replica trim

The replica (`Nrs`, `Nrsw`, `Nrnw`, `Nrn`) is two cells with the VCTRL switches held on, meeting at node `rep`. The PMOS bias `vbp` is the diode `Npd` (28 fins), whose current is a fixed 10 µA from `Npf` plus one side of the trim pair `Ncn`/`Ncr` (8 µA tail, ±4 µA range). When `rep` rises above the dump node, the pair draws less from `Npd`, `vbp` rises and the PMOS current falls. The pair compares against the dump node rather than VCTRL, so VCTRL carries only the follower's input gate. `Crep` (40 fF) sets the dominant pole of the loop. The loop's gain is about ten, so it leaves 3 to 15 mV between `rep` and the dump node, and what remains of the UP/DN mismatch in the results is mostly this residue at the window ends.

### Dump follower

The follower is a two-stage Miller amplifier in unity gain. The first stage is an SLVT NMOS pair (8 fins each, 0.6 µA a fin) with a 10 µA RVT tail and an LVT PMOS mirror. The tail is a fixed copy of `ibias` (`Nfr`, `Nfd`), not of `vbnp`, so that the follower's slew on wake does not fall with the pump current when cold. The output stage is an LVT PMOS of 112 fins against a 70 µA RVT sink on `vbnp`, which follows the pump current, so it can sink the full 62 µA UP current and source the DN current plus its own bias with 0.2 V of source-drain voltage. `Cc` = 1 pF with `Rz` = 5 kΩ compensates it. It was sized for the state in which the output PMOS carries only a few microamperes (full-scale UP current dumped), where its transconductance is smallest. `Cdump` = 300 fF holds the dump node through switching edges. After a step of VCTRL the follower settles with a time constant of about 10 ns at tt and 20 ns at ss, and it slews at about 10 mV/ns.

### Standby

With `en` low `ibias` and `vbn` are pulled to `vss`, `vbpr`, `vbp` and the core's mirror gate are pulled to `vdd`, `vbnp`, the core's diode, the share diode and the fixed tail's diode to `vss`, the follower's first-stage output to `vdd` and the replica node to `vss`. The dump node is tied to VCTRL by a small transmission gate. Holding the dump node low instead lengthened the wake-up of the smallest codes beyond 50 ns, and leaving it to float let it drift towards the supply, so that the off VCTRL switches leaked up to 0.57 µA from VCTRL at ss. Holding the tail nodes low was also tried and removed, because with the input gates floating it drew about 70 µA in standby.

## Sizing summary

Currents are those at tt 25 °C.

| device | model | nfin | l | current | reason |
|---|---|---|---|---|---|
| `Nbd` | nmos_lvt | 2 | 42n | 10 µA | `vbn` interface |
| `Cvbn` | ideal | | | | 0.1 pF × `cscale`, bias-line decoupling |
| `Nsrc` (w) | pmos_rvt | 4w | 42n | 2w µA | source, 0.5 µA a fin |
| `Nsnk` (w) | nmos_rvt | 2w | 42n | 2w µA | sink, 1 µA a fin |
| `Nupo`, `Nupd` (w) | pmos_slvt | 2w | 21n | switch | steering |
| `Ndno`, `Ndnd` (w) | nmos_slvt | 2w | 21n | switch | steering |
| `Nkp`, `Nkq` | pmos_lvt | 20 | 42n | 5 µA | core mirror |
| `Nkn` | nmos_lvt | 20 | 42n | 5 µA | core diode, weak inversion |
| `Nkw` | nmos_lvt | 160 | 42n | 5 µA | eight times the diode |
| `Rcore` | ideal | | | 5 µA | 12.8 kΩ × `rscale`, 64 mV |
| `Nrc` | pmos_lvt | 50 | 42n | 12.4 µA | 2.5 times the core into the pump diode |
| `Nshare`, `Nshare_diode`, `Nshare_sink` | pmos_lvt, nmos_rvt | 4 | 42n | 2 µA | fixed share of `ibias` |
| `Nnd` | nmos_rvt | 11 | 42n | 10.4 µA | NMOS pump diode |
| `Npd` | pmos_rvt | 28 | 42n | 14 µA | PMOS pump diode, trimmed |
| `Nft`, `Nfd` | nmos_rvt | 10 | 42n | 10 µA | follower tail, fixed |
| `Nfa`, `Nfb` | nmos_slvt | 8 | 42n | 5 µA | follower pair |
| `Nfo` | pmos_lvt | 112 | 42n | 70 µA idle | follower output |
| `Nfs` | nmos_rvt | 70 | 42n | 70 µA | follower sink |

## Results

All figures below come from the schematic (transistor simulation in ngspice 45 with the ASAP7 models, ideal R and C scaled by the corner, `cwire` on every local net). The pump was driven by kit inverters (`INVx2_ASAP7_75t_R` for static levels and `en`, `INVx4_ASAP7_75t_R` for the pulses), fed with 10 µA into `ibias` from a source with 10 MΩ of output resistance and 100 fF of pin and route, and its `vbn` was loaded by a copy of a regulator tail. Every run starts in standby and raises `en` at 1 ns.

### Control window

Run by `make bench-cp` (`python3 -m benches.cp --window --corner tt --corner ss --corner ff`) at tt 25 °C, ss 125 °C and ff −40 °C, and by `python3 -m benches.cp --window --corner ss --temp -40` and `--corner ff --temp 125` at the other ends. For each code and for UP or DN held on, VCTRL is held by a source at 0.32 V for 100 ns, then at 0.35, 0.39, 0.43 and 0.46 V for 40 ns each, and the current into that source is averaged over the last 5 ns of each level. Deviation is taken against the same direction at 0.39 V, mismatch is (|UP| − |DN|) over their mean at each level, and the worst of either is the largest magnitude over the codes 1, 2, 4, 8, 14, 16 and 31 and the five levels.

| figure | tt 25 °C | ss 125 °C | ff −40 °C | ff 125 °C | budget |
|---|---|---|---|---|---|
| Icp, code 14, UP at 0.39 V (µA) | 27.77 | 31.79 | 27.55 | 52.36 | 28 at tt 25 °C |
| Icp, code 14, DN at 0.39 V (µA) | 27.92 | 32.13 | 27.68 | 52.48 | 28 at tt 25 °C |
| worst deviation from mid-window (%) | −1.83 | −1.80 | −1.98 | −1.87 | within ±10 |
| worst UP/DN mismatch over the window (%) | −1.09 | −2.81 | −0.85 | +1.52 | within ±5 |
| worst dump − VCTRL, plateau mean (mV) | −2.2 | −8.7 | 1.2 | −4.4 | a few mV |
| start-up from `en` rising (ns) | 64.1 | 77.4 | 47.4 | 47.3 | |
| supply power, code 14, UP or DN held (mW) | 0.149 | 0.159 | 0.156 | | about 0.15 |
| supply power, code 31, UP or DN held (mW) | 0.197 | 0.211 | 0.205 | | |

The worst deviation is at code 1 with VCTRL at 0.32 V at every corner, and the worst mismatch at code 31 with VCTRL at 0.46 V. The supply power includes the 10 µA taken from the supply by the `ibias` source and the follower's extra output current while one direction is held on. The current a unit is the same within 0.3% over the codes, so the codes not run lie on the line of the table below.

Icp at tt, VCTRL = 0.39 V, from the same run:

| code | 1 | 2 | 4 | 8 | 14 | 16 | 31 |
|---|---|---|---|---|---|---|---|
| UP (µA) | 1.984 | 3.967 | 7.934 | 15.87 | 27.77 | 31.73 | 61.48 |
| DN (µA) | 1.994 | 3.988 | 7.975 | 15.95 | 27.92 | 31.90 | 61.83 |
| mismatch over the window (%) | −1.03 | −1.04 | −1.04 | −1.05 | −1.06 | −1.07 | −1.09 |

The start-up time is measured from `en` rising until the held current stays within 1% and the dump node within 5 mV of their values at the end of the first plateau. It is set by the follower. On wake its first-stage output starts at the supply, so the output sink pulls the dump node some 100 to 200 mV below VCTRL before the 10 µA tail has slewed the 1 pF Miller capacitor, and the dump then returns with a time constant of about 10 ns at tt and 15 ns at ss. At tt the held current is within 1% at 51 ns and the dump within 5 mV at 64 ns. The earlier figures of 41 to 51 ns were taken against the end of a 60 ns first plateau, where the dump was still 11 to 18 mV from its settled value, and so read short.

At ss −40 °C the held currents and the dump do not settle within the first plateau, so that run stops without its figures. From its waveforms, the DN currents are within 1% 13 ns after `en`, the UP currents only at 78 to 81 ns (the trim loop follows the dump node), and the dump node is within 5 mV at 74 to 79 ns for every code but 31 with DN held, where it is still 19 mV below VCTRL at 100 ns. The design before the temperature-following bias also missed the 60 ns plateau there. The pump's wake at the cold slow corner is therefore longer than the preset, which the wake budget has to carry, and it stands open.

### Currents at both temperature ends

Run by `make currents-cp` (`python3 -m benches.cp --currents --corner tt --corner ss --corner ff`). Each point is a wake from standby with UP and DN held on in two pumps at VCTRL = 0.39 V, the last 5 ns averaged, for the codes 1, 16 and 31 at both temperature ends. `benches.cp.pump_currents`, which the ring, model and loop benches call, runs the same deck for 80 ns after the wake and again for 160 ns where the two 5 ns means before the end differ by more than 0.2%, which happens at ss −40 °C. The table was run with 150 ns at every point.

| corner | temperature | code 1, UP / DN (µA) | code 16, UP / DN (µA) | code 31, UP / DN (µA) | worst mismatch (%) |
|---|---|---|---|---|---|
| tt | −40 °C | 1.471 / 1.480 | 23.53 / 23.68 | 45.59 / 45.88 | −0.64 |
| tt | 125 °C | 2.909 / 2.883 | 45.68 / 45.96 | 88.78 / 89.34 | +0.91 |
| ss | −40 °C | 1.147 / 1.156 | 18.35 / 18.50 | 35.55 / 35.84 | −0.81 |
| ss | 125 °C | 2.310 / 2.298 | 36.26 / 36.67 | 70.42 / 71.23 | −1.13 |
| ff | −40 °C | 1.968 / 1.977 | 31.49 / 31.63 | 61.00 / 61.29 | −0.47 |
| ff | 125 °C | 3.797 / 3.756 | 59.69 / 59.87 | 116.06 / 116.40 | +1.09 |

These are at VCTRL = 0.39 V. The deviation over the window and the mismatch at its ends at the opposite temperature ends come from the window runs above (ff 125 °C) and the waveforms of the stopped ss −40 °C run, which are not tabulated. At ff 125 °C code 31 reaches 116 µA against 62 µA at tt 25 °C. The output sink of the follower scales with it, and the window run there holds its mismatch within 1.5%. That run took about 6 CPU minutes, about 20 CPU seconds a point. With the shorter first run a point takes about 12 CPU seconds, and about 36 at ss −40 °C (`benches.cp.pump_currents` at code 16, tt 25 °C and ss −40 °C, 48 CPU seconds for the two).

### Gain over temperature

Run by `make gain-cp` (`python3 -m benches.cp --gain --corner tt --corner ss --corner ff`). In each band that reaches 3.0 GHz nearest mid-window at either end (from the ring's design record), the ring's tuning at VCTRL = 0.32, 0.39 and 0.46 V comes from the ring bench's own deck (`benches.ring.curves`) at −40 and 125 °C. Kvco at 3.0 GHz is the slope of the parabola through those points where it reaches 3.0 GHz. The pump code is the calibration's rule, Icp·R1·Kvco/(2π·12) = 7.5 MHz with R1 = 2.5 kΩ × `rscale` and the unit current of code 16, applied at either end, and Icp is the mean of UP and DN held at the 3.0 GHz level at each end. The products hold within ±10% if the hot one lies within ±10% of the cold one.

| corner | band | code | 3.0 GHz level, −40 / 125 °C | Kvco, −40 / 125 °C (GHz/V) | Icp, −40 / 125 °C (µA) | Icp·Kvco, −40 / 125 °C (µA·GHz/V) | hot over cold |
|---|---|---|---|---|---|---|---|
| tt | 0 | 7 | 0.349 / 0.364 V | 21.12 / 10.59 | 10.22 / 20.00 | 215.9 / 211.8 | 0.981 |
| tt | 1 | 8 | 0.386 / 0.419 V | 18.19 / 9.47 | 11.79 / 23.04 | 214.5 / 218.3 | 1.018 |
| ss | 0 | 9 (chosen cold) | 0.366 / 0.392 V | 19.18 / 9.77 | 10.31 / 20.55 | 197.7 / 200.8 | 1.016 |
| ss | 0 | 8 (chosen hot) | 0.366 / 0.392 V | 19.18 / 9.77 | 9.16 / 18.26 | 175.8 / 178.4 | 1.015 |
| ff | 1 | 7 | 0.360 / 0.381 V | 20.24 / 10.24 | 13.71 / 26.19 | 277.4 / 268.2 | 0.967 |
| ff | 2 | 8 | 0.384 / 0.419 V | 18.07 / 9.33 | 15.76 / 30.08 | 284.7 / 280.6 | 0.986 |

The product holds within −3.3 to +1.8% between the ends at every corner, well inside the calibration's ±10%, and the code chosen at one end is the code chosen at the other except at ss, where 9 and 8 lie either side of the rounding point. At tt the code for 7.5 MHz at N = 12 is 8 in band 1 and 7 in band 0 at either end, and 8 at 25 °C as well (exactly 8.3 from the ring's 13.8 GHz/V in band 1, the ring's design record, and the unit current of 1.99 µA). The run took about 150 CPU seconds at tt, 110 at ss and 320 at ff, most of it in the ring's runs.

### Reset pulses on the filter

Run by `make pulse-cp` (`python3 -m benches.cp --pulse --corner tt --corner ss --corner ff`). The pump at code 14 drives the real `lf` from VCTRL = `vc1` = 0.39 V. In the locked case UP and DN both pulse for 60 ps every 4 ns, and in the error case UP starts 500 ps earlier. The net charge is taken from the change of C1 and C2 over cycles 12 to 24, and the ripple is the peak-to-peak of VCTRL over the last cycle.

| figure | tt | tt, earlier bias | ss, earlier bias | ff, earlier bias |
|---|---|---|---|---|
| net charge a cycle, locked (fC) | −0.039 | −0.028 | −0.074 | −0.013 |
| VCTRL ripple, locked (mV peak to peak) | 0.175 | 0.175 | 0.197 | 0.187 |
| dump − VCTRL, locked, mean and peak (mV) | −3.4, −13.6 | −2.1, −8.0 | −6.3, −17.2 | −0.3, −1.7 |
| supply power, locked (mW) | 0.130 | 0.112 | 0.107 | 0.119 |
| net charge a cycle, 500 ps error (fC) | 13.42 | 13.46 | 13.51 | 13.64 |
| VCTRL ripple, 500 ps error (mV peak to peak) | 10.9 | 10.9 | 9.2 | 13.6 |
| dump − VCTRL, 500 ps error, mean and peak (mV) | −4.3, −28.6 | −2.9, −23.5 | −7.8, −35.6 | −0.8, −17.2 |

The tt column is from the present circuit (`python3 -m benches.cp --pulse --corner tt`, 7.3 CPU minutes). The other columns were taken with the bias before the temperature-following change, a fixed 10 µA copy and a follower tail on `vbnp`, and ss and ff have not been rerun with the present one. The larger dump offsets at tt come from the follower's longer wake tail, since the measured cycles start 47 ns after `en` rose.

In lock the net charge is below 0.1 fC a cycle at every corner, which is the charge of Icp = 28 µA for less than 3 ps. With a 500 ps phase error the pump delivers 13.5 to 13.6 fC a cycle against 14.0 fC for 28 µA over 500 ps. The measured cycles start 47 ns after `en` rose, so at ss the mean dump offset still holds part of the follower's wake-up tail. During the 500 ps of UP alone the follower must supply the whole DN current, and the dump node sags by up to 36 mV (ss) before the follower catches it. The 500 ps figures lie 3 to 4% below Icp times 500 ps, which includes the finite pulse edges and the charge shared through this sag.

### Standby

Run by `make standby-cp` (`python3 -m benches.cp --standby --corner tt --corner ss --corner ff`) with `en` low, UP and DN low, code 14 and VCTRL held at 0.39 V.

| figure | tt | ss | ff |
|---|---|---|---|
| supply power (µW) | 7.06 | 7.13 | 7.40 |
| current into VCTRL from the pump (nA) | 4.8 | 258.8 | −0.2 |
| `vbn` (mV) | 14.4 | 21.1 | 10.7 |

In standby the dump node is tied to VCTRL (`Nsn`, `Nsp`), so the off VCTRL switches see no drain-source voltage, and the remaining VCTRL current is the off-state leakage of the sources and of the follower's output PMOS into the dump node. The supply figure includes the 7 µW of the `ibias` source, which the pump takes to ground in standby. `vbn` sits at 11 to 21 mV, the drop of the 10 µA input across `Nbo`, which the line resistor passes on, and the regulator's tail and the pump's core are off at that level. At ss the 259 nA would move the 45 pF of the filter by about 0.5 V in 100 µs, so VCTRL is not held through a long standby at the hot corner, and the wake sequence must preset it from the captured code, as the architecture does.

## What was not run

No mismatch run with `delvtrand` was made, so the mismatch figures above are for nominal devices only, and the core's and the share's mismatch, which move the unit current and its rise with temperature, were not simulated. The supply's effect on the core (its mirror's drain voltages differ by about 0.2 V) was not run apart from the corners' own supplies. The follower's stability was checked only in the time domain (steady held currents at every code, direction and corner, and the pulse runs), not by an AC loop-gain analysis. The pump was driven by kit inverters, not by the PFD block, and the wire-load study with doubled `cwire` was not run.
