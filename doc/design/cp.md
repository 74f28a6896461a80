# Charge pump

The charge pump is a current-steering pump of 31 binary-weighted cells of 2 µA. Each cell has an RVT PMOS source and an RVT NMOS sink of length 42 nm, and each of them is steered by a pair of SLVT switches either into VCTRL or into a dump node. A two-stage follower holds the dump node at VCTRL, so the sources and sinks never leave saturation and no charge is shared when the current changes path. A replica of two cells with both switches on sits at the dump voltage, and a trim loop sets the PMOS bias so that the replica's PMOS current equals its NMOS current at that voltage. The NMOS current is the absolute reference, taken from the 10 µA `ibias` input, and the PMOS side follows it at whatever voltage VCTRL holds.

## Ports

| port | direction | polarity and level |
|---|---|---|
| `up` | in | full-supply logic, high sources the pump current into VCTRL |
| `upb` | in | complement of `up`, low while `up` is high |
| `dn` | in | full-supply logic, high sinks the pump current from VCTRL |
| `dnb` | in | complement of `dn`, low while `dn` is high |
| `vctrl` | in/out | pump output, on the loop filter |
| `ibias` | in | 10 µA pushed into the pin from the IP's edge; it flows through the enable gate into the `vbn` diode and to `vss` |
| `icp0`..`icp4` | in | pump code, `icp0` the LSB, high selects a cell group; Icp = 2 µA × code |
| `en` | in | high on; low only in standby, which turns off the pump, its bias, the follower and `vbn` |
| `vbn` | out | gate voltage of the diode `Nbd` (nmos_lvt, nfin=2, l=42n) that carries exactly the `ibias` current; gate loads only |
| `vdd`, `vss` | supply | 0.70 V ±5% and ground |

With `up` and `dn` both low the source and sink both run into the dump node, which is the state in standby, in reset and between PFD pulses. Code 0 gives no current. The `ibias` pin sits near 0.40 V at tt with the source connected. In standby `ibias` is taken to `vss` by `Nbo`, and `vbn` is pulled to `vss` by `Nbf`.

## Circuit

### Bias

The `ibias` current runs through a 2 kΩ line resistor into the `vbn` diode `Nbd`, so `vbn` is the diode that carries the input current itself (5 µA a fin, VGS 0.37 V at tt, tables/gmid_tt.csv). `vbn` carries 0.25 pF of decoupling, which with the diode's 6 kΩ filters the pin above about 80 MHz. The regulator mirrors `vbn` with nmos_lvt l=42n devices of 2k fins for k × 10 µA, and its bias does not follow temperature. Inside the pump, `Nrm` copies 10 µA into a PMOS diode `Nrp` (`vbpr`, 0.5 µA a fin), which feeds the core's start-up and the fixed share below.

The NMOS pump diode `Nnd` (nmos_rvt, 11 fins) sets `vbnp`, which biases every sink, the replica sink, the trim tail, the follower tail and the follower's output sink at 1 µA a fin. Its current follows the ring's gain over temperature. The ring's rail sits near the zero-temperature-coefficient point of its devices, so its frequency holds over temperature while its gain follows mobility, and Kvco at 3.0 GHz in one band is 1.9 to 2.0 times higher at −40 °C than at 125 °C. Since the loop's bandwidth goes with Icp·Kvco, the pump current must rise by the same factor.

The current comes from a beta-multiplier core (`Nkp`, `Nkq`, `Nkn`, `Nkw`, `Rcore`) in weak inversion. Its diode and the eight-times device differ in VGS by n·UT·ln 8, about 64 mV at 25 °C, across the 12.8 kΩ resistor, so the core carries about 5 µA in proportion to absolute temperature. This rises by 1.72 from −40 to 125 °C at tt, ss and ff alike, a little short of the ring's factor, and a constant-gm core in stronger inversion did not rise faster in these models (the note on a pump current that follows the ring's gain). `Nrc` therefore sources 2.5 times the core's current into the pump diode while `Nshare_sink` takes a fixed 2 µA of `ibias` from it, and the difference rises by 1.90 to 1.98. The share's size sets the slope and `Nrc`'s fin count the scale, 2 µA a code at mid-window at tt 25 °C. A 0.5 µA copy of `ibias` into the core's diode (`Nks`) keeps the core off its zero-current state, so the operating point and the wake from standby need no start-up circuit of their own. Because the core's current goes nearly as one over its resistor, Icp·R1 spreads little with `rscale`.

| corner | core, −40 / 125 °C | unit current a code, −40 / 25 / 125 °C | Icp rise | Kvco fall, band at 3.0 GHz |
|---|---|---|---|---|
| tt | 1.73 | 1.47 / 1.98 / 2.86 µA | 1.95 | 1.93 (band 1), 1.99 (band 0) |
| ss | 1.72 | 1.15 / 1.56 / 2.28 µA | 1.98 | 1.96 (band 0) |
| ff | 1.73 | 1.97 / 2.62 / 3.74 µA | 1.90 | 1.98 (band 1), 1.94 (band 2) |

The core's column is from a deck of the core alone with a 0.3 µA start current (an operating point at each end), and the unit current is code 14 or 16 held at VCTRL = 0.39 V from operating points (`python3 -m benches.cp --currents`, and the gain run below), from the schematic.

### Cells

A cell group of weight w has a source of 4w fins (0.5 µA a fin) and a sink of 2w fins (1 µA a fin). The code does not switch in series with the current. It selects the gate instead: a transmission gate passes `vbp` or `vbnp` to the group's gate line, and a small device holds the line at the rail when the group is off. This keeps the whole headroom for the source and sink, which at ss with VCTRL = 0.46 V leaves the PMOS about 0.2 V of source-drain voltage. There the RVT source at 0.5 µA a fin has gds/ID of 0.65 /V (tables/gmid_ss.csv), against 0.25 /V at 0.35 V. RVT was chosen over LVT for the sources and sinks because the unused cells share the steering lines, and the leakage of LVT off cells (about 2 nA a PMOS fin at 125 °C) added 10% to the code-1 current. The steering switches are SLVT of 2w fins. The PMOS switch has its worst gate drive at low VCTRL and the NMOS switch at high VCTRL, which is where the source or sink beside it has the most headroom to spare.

### Replica trim

The replica (`Nrs`, `Nrsw`, `Nrnw`, `Nrn`) is two cells with the VCTRL switches held on, meeting at node `rep`. The PMOS bias `vbp` is the diode `Npd` (28 fins), whose current is a fixed 10 µA from `Npf` plus one side of the trim pair `Ncn`/`Ncr` (8 µA tail, ±4 µA range). When `rep` rises above the dump node, the pair draws less from `Npd`, `vbp` rises and the PMOS current falls. The pair compares against the dump node rather than VCTRL, so VCTRL carries only the follower's input gate. `Crep` (40 fF) sets the dominant pole of the loop. The loop's gain is about ten, so it leaves 3 to 15 mV between `rep` and the dump node, and what remains of the UP/DN mismatch in the results is mostly this residue at the window ends.

### Dump follower

The follower is a two-stage Miller amplifier in unity gain. The first stage is an SLVT NMOS pair (8 fins each, 0.6 µA a fin) with a 10 µA RVT tail and an LVT PMOS mirror. The output stage is an LVT PMOS of 112 fins against a fixed 70 µA RVT sink, so it can sink the full 62 µA UP current and source the DN current plus its own bias with 0.2 V of source-drain voltage. `Cc` = 1 pF with `Rz` = 5 kΩ compensates it. It was sized for the state in which the output PMOS carries only a few microamperes (full-scale UP current dumped), where its transconductance is smallest. `Cdump` = 300 fF holds the dump node through switching edges. After a step of VCTRL the follower settles with a time constant of about 10 ns at tt and 20 ns at ss, and it slews at about 10 mV/ns.

### Standby

With `en` low `ibias` and `vbn` are pulled to `vss`, `vbpr` and `vbp` are pulled to `vdd`, `vbnp` to `vss`, the follower's first-stage output to `vdd` and the replica node to `vss`. The dump node is tied to VCTRL by a small transmission gate. Holding the dump node low instead lengthened the wake-up of the smallest codes beyond 50 ns, and leaving it to float let it drift towards the supply, so that the off VCTRL switches leaked up to 0.57 µA from VCTRL at ss. Holding the tail nodes low was also tried and removed, because with the input gates floating it drew about 70 µA in standby.

## Sizing summary

| device | model | nfin | l | current | reason |
|---|---|---|---|---|---|
| `Nbd` | nmos_lvt | 2 | 42n | 10 µA | `vbn` interface |
| `Nsrc` (w) | pmos_rvt | 4w | 42n | 2w µA | source, 0.5 µA a fin |
| `Nsnk` (w) | nmos_rvt | 2w | 42n | 2w µA | sink, 1 µA a fin |
| `Nupo`, `Nupd` (w) | pmos_slvt | 2w | 21n | switch | steering |
| `Ndno`, `Ndnd` (w) | nmos_slvt | 2w | 21n | switch | steering |
| `Nnd` | nmos_rvt | 11 | 42n | 10.5 µA | NMOS pump diode |
| `Npd` | pmos_rvt | 28 | 42n | 14 µA | PMOS pump diode, trimmed |
| `Nfa`, `Nfb` | nmos_slvt | 8 | 42n | 5 µA | follower pair |
| `Nfo` | pmos_lvt | 112 | 42n | 70 µA idle | follower output |
| `Nfs` | nmos_rvt | 70 | 42n | 70 µA | follower sink |

## Results

All figures below come from the schematic (transistor simulation in ngspice 45 with the ASAP7 models, ideal R and C scaled by the corner, `cwire` on every local net). The pump was driven by kit inverters (`INVx2_ASAP7_75t_R` for static levels and `en`, `INVx4_ASAP7_75t_R` for the pulses), fed with 10 µA into `ibias`, and its `vbn` was loaded by a copy of an 8-fin regulator tail. Every run starts in standby and raises `en` at 1 ns.

### Control window

Run by `make bench-cp` (`python3 -m benches.cp --window --corner tt --corner ss --corner ff`) at tt 25 °C, ss 125 °C and ff −40 °C. For each code and for UP or DN held on, VCTRL is held by a source at 0.32 V for 60 ns, then at 0.35, 0.39, 0.43 and 0.46 V for 40 ns each, and the current into that source is averaged over the last 5 ns of each level. Deviation is taken against the same direction at 0.39 V, mismatch is (|UP| − |DN|) over their mean at each level, and the worst of either is the largest magnitude over the codes 1, 2, 4, 8, 14, 16 and 31 and the five levels.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| Icp, code 14, UP at 0.39 V (µA) | 27.85 | 28.04 | 28.18 | about 28 |
| Icp, code 14, DN at 0.39 V (µA) | 28.00 | 28.27 | 28.31 | about 28 |
| worst deviation from mid-window (%) | −1.83 | −1.79 | −1.98 | within ±10 |
| worst UP/DN mismatch over the window (%) | −1.09 | −2.39 | −0.86 | within ±5 |
| worst dump − VCTRL, plateau mean (mV) | −6.9 | −17.8 | −1.4 | a few mV |
| start-up from `en` rising (ns) | 48.8 | 51.1 | 41.1 | |
| supply power, code 14, UP or DN held (mW) | 0.132 | 0.126 | 0.139 | about 0.15 |
| supply power, code 31, UP or DN held (mW) | 0.179 | 0.172 | 0.190 | |

The worst deviation is at code 1 with VCTRL at 0.32 V at every corner, and the worst mismatch at code 31 with VCTRL at 0.46 V. The supply power includes the 10 µA taken from the supply by the `ibias` source and the follower's extra output current while one direction is held on. The current a unit is the same within 0.1% over the codes, so the codes not run lie on the line of the table below.

Icp at tt, VCTRL = 0.39 V, from the same run:

| code | 1 | 2 | 4 | 8 | 14 | 16 | 31 |
|---|---|---|---|---|---|---|---|
| UP (µA) | 1.990 | 3.979 | 7.957 | 15.91 | 27.85 | 31.82 | 61.66 |
| DN (µA) | 2.000 | 4.000 | 7.999 | 16.00 | 28.00 | 31.99 | 62.01 |
| mismatch over the window (%) | −1.04 | −1.04 | −1.05 | −1.06 | −1.07 | −1.07 | −1.09 |

The dump figures are plateau means, and they include the follower's settling after each 30 to 40 mV step of VCTRL in 2 ns. At ss the follower settles with a tail of about 20 ns and is still 6 to 8 mV from VCTRL at the end of a 40 ns plateau; the −17.8 mV is on the first plateau at code 31 with UP held, right after the start. The start-up time is measured from `en` rising until the held current stays within 1% and the dump node within 5 mV of their settled values. It is set by the follower's slew on wake (the first-stage output starts at the supply and the 10 µA tail moves the 1 pF Miller capacitor), so the pump must be enabled at the start of a preset, which lasts 60 ns.

### Reset pulses on the filter

Run by `make pulse-cp` (`python3 -m benches.cp --pulse --corner tt --corner ss --corner ff`). The pump at code 14 drives the real `lf` from VCTRL = `vc1` = 0.39 V. In the locked case UP and DN both pulse for 60 ps every 4 ns, and in the error case UP starts 500 ps earlier. The net charge is taken from the change of C1 and C2 over cycles 12 to 24, and the ripple is the peak-to-peak of VCTRL over the last cycle.

| figure | tt | ss | ff |
|---|---|---|---|
| net charge a cycle, locked (fC) | −0.028 | −0.074 | −0.013 |
| VCTRL ripple, locked (mV peak to peak) | 0.175 | 0.197 | 0.187 |
| dump − VCTRL, locked, mean and peak (mV) | −2.1, −8.0 | −6.3, −17.2 | −0.3, −1.7 |
| supply power, locked (mW) | 0.112 | 0.107 | 0.119 |
| net charge a cycle, 500 ps error (fC) | 13.46 | 13.51 | 13.64 |
| VCTRL ripple, 500 ps error (mV peak to peak) | 10.9 | 9.2 | 13.6 |
| dump − VCTRL, 500 ps error, mean and peak (mV) | −2.9, −23.5 | −7.8, −35.6 | −0.8, −17.2 |

In lock the net charge is below 0.1 fC a cycle at every corner, which is the charge of Icp = 28 µA for less than 3 ps. With a 500 ps phase error the pump delivers 13.5 to 13.6 fC a cycle against 14.0 fC for 28 µA over 500 ps. The measured cycles start 47 ns after `en` rose, so at ss the mean dump offset still holds part of the follower's wake-up tail. During the 500 ps of UP alone the follower must supply the whole DN current, and the dump node sags by up to 36 mV (ss) before the follower catches it. The 500 ps figures lie 3 to 4% below Icp times 500 ps, which includes the finite pulse edges and the charge shared through this sag.

### Standby

Run by `make standby-cp` (`python3 -m benches.cp --standby --corner tt --corner ss --corner ff`) with `en` low, UP and DN low, code 14 and VCTRL held at 0.39 V.

| figure | tt | ss | ff |
|---|---|---|---|
| supply power (µW) | 7.01 | 6.89 | 7.35 |
| current into VCTRL from the pump (nA) | 4.8 | 258.9 | −0.2 |
| `vbn` (mV) | 0.005 | 0.085 | 0.0003 |

In standby the dump node is tied to VCTRL (`Nsn`, `Nsp`), so the off VCTRL switches see no drain-source voltage, and the remaining VCTRL current is the off-state leakage of the sources and of the follower's output PMOS into the dump node. The supply figure includes the 7 µW of the `ibias` source, which the pump takes to ground in standby. At ss the 259 nA would move the 45 pF of the filter by about 0.5 V in 100 µs, so VCTRL is not held through a long standby at the hot corner, and the wake sequence must preset it from the captured code, as the architecture does.

## What was not run

No mismatch run with `delvtrand` was made, so the mismatch figures above are for nominal devices only. The follower's stability was checked only in the time domain (steady held currents at every code, direction and corner, and the pulse runs), not by an AC loop-gain analysis. The pump was driven by kit inverters, not by the PFD block, and the wire-load study with doubled `cwire` was not run.
