# Balanced buffer design note

The cell `bobuf` turns the core's Z voltage into the two outputs of the BO-CCCFOA. W+ follows IN with a gain of +1, and W- mirrors IN around VCM with a gain of -1. `bin/cisizer size` sizes the cell from the specification's `buffer` block and the gm/ID tables, and writes it into build/sizes.tcl beside the core. The netlist cells/bobuf.spice and the benches benches/bobuf_*.sp are generated from that file by `bin/cisizer netlist` and `bin/cisizer bench`, and the layout build/gds/bobuf.gds by layout/bobuf.tcl (`make layout`).

## Circuit

| Port | Use |
|---|---|
| VDD, VSS | 3.3 V supply |
| IN | input, driven by Z, about VCM |
| VCM | reference, carries no current |
| WP | W+, follows IN, gain +1 |
| WN | W-, inverting around VCM, gain -1 |
| IBUF | bias current pushed into the pin, 2 uA |

IBUF enters two NMOS diodes (MNRA, MNRB) of four unit legs in all. One unit leg, MNB, copies 0.5 uA into the PMOS diode MPB, whose gate PB drives every tail. The tails are made of the same PMOS unit, so their currents are whole multiples of 0.5 uA.

W+ is a five-transistor OTA with its output tied back to its inverting input. The PMOS pair M1 (gate IN) and M2 (gate and drain WP) shares the tail MPT1, and the NMOS mirror M3/M4 returns the current of M1 to WP.

W- is made of two matched PMOS transconductors that share one NMOS mirror. The input transconductor (tail MPT2) compares IN with VCM through M6 and M5. The feedback transconductor (tail MPT3) compares WN with VCM through M8 and M7, with M8 diode-connected. M5 and M7 drain into the diode M9, and M10 returns their sum to WN, where M6 and M8 drain. At balance both transconductors carry the same signal current, so v(WN) - VCM = -(gm6/gm8)(v(IN) - VCM), and the gain is -1 because the two pairs are drawn alike and biased alike.

Every PMOS pair has its bulk on its own tail node, so the pairs see no body effect. Each device is split into two halves (A and B) for the common-centroid layout.

### Input pair type

The pairs are PMOS because of the headroom at ss_hot (3.0 V) with IN at VCM ± 0.3 V. The ss_hot tables give, at gm/ID 15 and L = 0.5 um, a V_SG of 0.53 V for the PMOS pair and a V_GS of 0.75 V for an NMOS pair at V_SB = 0.35 V. The tails at gm/ID 6 and L = 4 um need a V_DS,sat of 0.24 V (PMOS) or 0.27 V (NMOS), plus 50 mV.

- PMOS pair, IN = 1.7 V: the tail node sits at about 2.28 V with the whole tail in one side, and the tail keeps 0.72 V against the 0.29 V it needs. The size step prints this margin (+0.42 V for MPT1 at ss_hot).
- NMOS pair, IN = 1.1 V: the tail node sits at 1.1 - 0.75 = 0.35 V against the 0.32 V that an NMOS tail needs, a margin of 30 mV, and at tt the pair's larger V_GS (0.81 V) leaves 0.29 V, a miss.

## Devices

The table is that of build/sizes.tcl as written by `bin/cisizer size -spec spec/cccfoa.spec`. W is the total width of one instance.

| Devices | Type | W/L (um) | ng | Role | Current |
|---|---|---|---|---|---|
| MNRA, MNRB | nmos | 2.9/8 each | 2 | IBUF diode, four unit legs | 1 uA each |
| MNB | nmos | 1.45/8 | 1 | unit leg into PB | 0.5 uA |
| MPB | pmos | 2.4/4 | 1 | PB diode, one unit | 0.5 uA |
| MPT1 | pmos | 50.4/4 | 21 | W+ tail | 10.5 uA |
| MPT2, MPT3 | pmos | 86.4/4 each | 36 | W- tails | 18 uA each |
| M1A, M1B, M2A, M2B | pmos | 25.65/0.5 each | 3 | W+ pair | 2.625 uA each |
| M3A, M3B, M4A, M4B | nmos | 1.05/4 each | 1 | W+ mirror | 2.625 uA each |
| M5A ... M8B | pmos | 44/0.5 each | 5 | W- pairs | 4.5 uA each |
| M9A, M9B, M10A, M10B | nmos | 3.6/4 each | 1 | W- mirror | 9 uA each |

## Sizing

The buffer is sized at the specification's slow, hot corner (ss_hot: ss, 3.0 V, 125 °C), where gm/ID and µCox are lowest. Each output needs the transconductance gm = 2π f C of its bandwidth rows in the `buffer` block, the largest one where an output has two rows.

| Output | Rows | gm needed at ss_hot | Tail units | Tail current | gm at gm/ID 15 |
|---|---|---|---|---|---|
| W+ | 12 MHz into 1 pF | 75.4 uS | 21 | 10.5 uA | 78.8 uS |
| W- | 12 MHz into 1 pF, 30 MHz into 0.7 pF | 131.9 uS | 36 | 18 uA | 135.0 uS |

The pairs run at gm/ID = 15 at ss_hot, so each side needs gm/15, and the tail is rounded up to whole units of 0.5 uA. The pair width comes from the square law, W/L = gm² / (2 µCox I), with the ss_hot µp Cox of 18.61 uA/V², times a correction that the table gives. The correction is the table width I / (I_D/W at gm/ID 15) over the square-law width with the table's own fitted µCox, 3.239 at L = 0.5 um, because the pairs sit in weak inversion, where the square law asks far too little width. For W- this gives 27.2 um in the square law and 88.1 um after the correction, per side. The tail and reference units run at gm/ID 6 at ss_hot (L = 4 um PMOS, L = 8 um NMOS). The NMOS mirrors are sized for V_GS = 1.05 V at tt at L = 4 um, which keeps them in strong inversion for matching and leaves the pairs 0.53 V of V_DS at ss_hot.

The size step refuses a design whose tails, at the highest input with the whole tail in one side, or whose pair sides over their mirror diodes, keep less than V_DS,sat + 50 mV at any lock corner. The tightest device of the default design is M1A at ss_hot, 0.533 V against 0.195 V.

## Predictions against the schematic

`bin/cisizer size` predicts each figure at tt from the tables, at the current density that each role was sized for rather than at its drawn width, so that a width that misses its density shows as an error. `bin/cisizer check` (run by `make check`) simulates the schematic at tt, and the supply at ff_cold, and compares. The figures below are from `make check` on the sizes above.

| Figure | Predicted | Schematic | Error | Limit |
|---|---|---|---|---|
| W+ gain | 0.9948 | 0.9954 | -0.1 % | 2 % |
| W- gain | -0.9897 | -0.9904 | -0.1 % | 2 % |
| W+ pair gm (M1A + M1B) | 101.7 uS | 102.4 uS | -0.6 % | 15 % |
| W- feedback pair gm (M8A + M8B) | 174.2 uS | 178.1 uS | -2.2 % | 15 % |
| W+ bandwidth into 1 pF | 17.42 MHz | 17.90 MHz | -2.7 % | 15 % |
| W- bandwidth into 1 pF | 30.42 MHz | 30.61 MHz | -0.6 % | 15 % |
| W- bandwidth into 0.7 pF | 42.85 MHz | 42.42 MHz | +1.0 % | 15 % |
| W+ offset from VCM | -1.81 mV | -1.64 mV | +10.4 % | not compared |
| W- offset from VCM | -3.61 mV | -3.21 mV | +12.5 % | not compared |
| supply at ff_cold | 47.0 uA | 48.18 uA | -2.5 % | 10 % |

### Gains

For W+, the open-loop gain is A = gm1 / (gds2 + gds4) and the follower gives A / (1 + A). For W-, the output node sees gm8 of the diode-connected pair and the output conductances of M6, M8 and M10, so the gain is -gm6 / (gm8 + gds6 + gds8 + gds10). With gm/ID = 19.4 at tt for the pairs, gds/ID near 0.08 1/V for the pairs and 0.02 1/V for the mirror, the losses come to 1.8 uS against 174 uS, and the gain to -0.990.

### Bandwidth

A single pole gm / (2π C_L) gives 28.3 MHz for W- into 1 pF with the simulated gm, 8 % under the schematic's 30.6 MHz, and the first version of the prediction, which used it, missed the check's 15 % at both W- rows (-16.0 % and -16.4 %). An AC current driven into WN, with IN held, showed why: at 10 MHz the output admittance has a real part of 173 uS and a capacitance of only 827 fF with 1 pF on the pin. The half of each pair's current that reaches the output through the NMOS mirror lags by the mirror pole p = gm9 / (C_gg9 + C_gg10), 72 MHz from the tables, and this lag makes the output look less capacitive, by about gm / (2p). The same lag sits in the input path, so the response is

v(out) / v(in) = G(s) / (G(s) + g_loss + s C), with G(s) = (gm / 2)(1 + p / (s + p)),

and the prediction solves it for the -3 dB frequency, with the load plus half the gate capacitance of the output's diode-connected pair (its source moves by half the output's swing). The same form serves W+, whose mirror is M3/M4.

### Offset

The output sink and the pair side that drives the output sit at VCM, while their mirror partners sit at the diode voltage V_D, 1.05 V at tt, 0.35 V lower. The extra current that the higher V_DS gives must be cancelled by the pair, so the W+ offset is -(λn + λp)(VCM - V_D) / (gm/ID), with λ = gds/ID of each device. W- has the same error in both transconductors and comes out twice as large. Both are systematic figures at tt. Mismatch adds far more, and its budget is the offset rows of signoff/bobuf.limits.toml.

## Budget of the cell on the schematic

Before the layout existed, `signoff run signoff/bobuf.toml` judged every row on the schematic at tt, ss_hot, ff_cold and ss_cold (mismatch rows with 30 samples at tt). The figures below are from that run. The same rows on the extracted netlist are given in the section Layout.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| W+ bandwidth into 1 pF | at least 12 MHz | 17.90 | 13.76 | 21.96 | 21.04 |
| W- bandwidth into 1 pF | at least 12 MHz | 30.61 | 23.47 | 37.60 | 35.94 |
| W- bandwidth into 0.7 pF | at least 30 MHz | 42.42 | 32.61 | 51.82 | 49.60 |
| W+ gain | 0.98 to 1.01 | 0.9954 | 0.9949 | 0.9956 | 0.9955 |
| W- gain, 3 sigma of 30 samples | -1.02 to -0.98 | -0.9971 to -0.9831 | | | |
| W+ offset, 3 sigma of 30 samples | ±10 mV | -6.94 to 3.40 | | | |
| W- offset, 3 sigma of 30 samples | ±10 mV | -7.07 to 0.99 | | | |
| W- gain error at swing +0.3 V | ±2 % | -1.50 | -2.31 | +12.79 | -14.35 |
| W- gain error at swing -0.3 V | ±2 % | -20.48 | -13.80 | -36.66 | -32.12 |
| supply | at most 50 uA | 47.83 | 47.58 | 48.18 | 47.57 |

Every row is met on the schematic except the W- gain error, which is missed at every corner.

## W- gain error

The gain error row asks W- to hold its gain of -1 within 2 % for a step of 0.3 V at IN. Two limits of the class-A stage stand in its way.

- When IN falls by 0.3 V, WN rises by 0.3 V, so the V_DS of M6 (gate IN, drain WN) falls by twice the step. The size step computes the swing at which M6 leaves saturation, (V_SG - V_DS,sat - 50 mV) / 2, and prints it: 0.19 V at ss_hot for the design above. This is why the error is worst at -0.3 V.
- A pair in weak inversion is fully steered by about 0.1 V. Beyond that, the output current of the input transconductor no longer follows IN, and the feedback transconductor must match a current near its tail, where its own transfer is flat, so a small current error moves WN far.

A class-A pair that stays linear over ±0.3 V needs an overdrive of at least 0.3 / √2 = 0.21 V. At the same gm, its tail must then be at least 0.21 gm, 28 uA for the 131.9 uS that W- needs at ss_hot, so the two W- tails alone take 56 uA, over the cell's 50 uA supply row.

| Attempt | Change | Gain error, worst | Other rows | Made by |
|---|---|---|---|---|
| 1 | the design above, pairs at gm/ID 15 | -36.7 % (ff_cold, -0.3 V) | all met | `signoff run signoff/bobuf.toml` |
| 2 | W- pairs made narrow and long (2 × 6/2 um) to run in strong inversion at the same 18 uA tails | -1.57 % | W- bandwidth 7.1 MHz into 1 pF and 10.2 MHz into 0.7 pF at ss_hot, W- offset -12.0 mV at 3 sigma | an earlier schematic study whose scripts are no longer in the project, so its command cannot be given |
| 3 | class-AB W- stage, written by hand (scripts/bobuf_ab/bobuf_ab.spice) | -1.66 % (ff_cold, +0.3 V) | W- bandwidth 32.1 MHz into 0.7 pF at ss_hot, quiescent supply 46.9 uA, offsets within 1.8 mV without mismatch | `scripts/bobuf_ab/run_all.sh`, figures in build/studies/bobuf_ab/results.txt |
| 4 | two-stage W- stage, written by hand (scripts/bobuf_dda/bobuf_dda.spice, sizing d1) | -0.68 % (ff_cold, -0.3 V) | every row of the cell met on the schematic, but the grounded inductor rings at code 15 and ff_cold with the 10 kΩ drive | `scripts/bobuf_dda/run_all.sh`, `scripts/bobuf_dda/mismatch.sh d1` and `scripts/bobuf_dda/kick.sh d1 d1` |

In the class-AB stage each transconductor is an NMOS cross-coupled quad fed by flipped voltage followers, one per input, so its output current grows with the square of the input instead of stopping at a tail current. The transfer of each transconductor is odd, the two are drawn alike, and drain clamps hold the V_DS of the WN and D2 sides close, so the gain stays at -1 over ±0.3 V. The same script runs the class-A buffer of an earlier sizing (W+ tail of 20 units, W- halves of 50 um) with the same decks, for comparison (-38.2 % at ff_cold).

Attempt 3 meets the row on the nominal schematic with little margin (0.34 points at ff_cold), and it has weaknesses that keep it out of the cell for now:

- With IN held at VCM ± 0.3 V the buffer draws 123 to 203 uA, against the 47 uA at rest that the supply row measures.
- Nearby sizings oscillated at IN = VCM + 0.3 V (about 50 MHz at ff_cold), and the loops of the followers have not been analysed.
- The WN-side clamp runs in triode at ss_hot, and the error moves with the clamp bias (-1.94 % at ff_cold with shorter bias diodes).
- Mismatch, extraction and area have not been run, and W- grows from 16 to 35 devices.

`scripts/bobuf_dda/kick.sh class_ab class_ab` puts attempt 3 into the grounded inductor (two signed-off cores, 8 pF, code 15, ff_cold, 10 kΩ drive). ngspice stops with a time step too small 6.2 us into the run. With the class-AB buffer in the second block only, whose outputs are open in the inductor, it stops 134 ns after the kick, and with the class-AB buffer in the first block only the kick decays (ring ratio 3.2e-9). The class-AB stage has therefore not been shown stable without a load.

### Two-stage W- stage

Attempt 4 keeps the gain of -1 by loop gain instead of by a matched output conductance. Two PMOS pairs in strong inversion (M5 and M6 compare IN with VCM, M7 and M8 compare WN with VCM) drain into one NMOS mirror (M9, M10), whose output node N drives an NMOS common-source stage (M11) with a PMOS current source (MPT4) at WN. A 150 fF MIM in series with a 41 kΩ rppd from N to WN compensates the loop. At balance the two pairs carry equal and opposite signal currents, so WN - VCM = -(IN - VCM) for any odd pair transfer, and the pairs only have to stay out of full steering. Each pair is sized so that, in the square law, it is fully steered at 0.3 V at ff_cold, where µp Cox is highest (W/L = 2 I_T / (µp Cox × 0.09 V²) = 4.55 at a tail I_T of 8 uA). The first-stage tails take 16 units each and the output stage 37 units (8 and 18.5 uA). The sizing is scripts/bobuf_dda/sizings/d1.inc, and the W+ follower and the bias are those of the cell.

The table gives the schematic figures of `scripts/bobuf_dda/run_all.sh` (build/studies/bobuf_dda/results.txt) for the cell and for attempt 4, at every corner of the budget. The delay is the phase lag of W- at 10 MHz into 0.7 pF, over 2π × 10 MHz.

| Figure | Limit | Cell, worst | Attempt 4, worst | Attempt 4, at |
|---|---|---|---|---|
| W- gain error at ±0.3 V | ±2 % | -36.59 % | -0.68 % | ff_cold |
| W- bandwidth into 0.7 pF | at least 30 MHz | 32.61 | 35.36 | ss_hot |
| W- bandwidth into 1 pF | at least 12 MHz | 23.47 | 30.32 | ss_hot |
| W- peak into 0.7 pF | none | 0.0 dB | 1.74 dB | ff_cold |
| W- peak with no load | none | 1.46 dB | 15.2 dB | ss_cold |
| W- overshoot, 20 mV step into 0.7 pF | none | 1.9 % | 22.7 % | ff_cold |
| W- delay at 10 MHz | none | 3.86 to 6.08 ns | 5.19 to 10.43 ns | ff_cold to ss_hot |
| supply | at most 50 uA | 48.18 | 46.66 | ff_cold |

`scripts/bobuf_dda/mismatch.sh d1` runs the mismatch rows with `signoff sim signoff/bobuf.toml BENCH --schematic` in a scratch clone that holds attempt 4 as cells/bobuf.spice. The W- offset came to -7.49 to +4.63 mV and the W- gain to -1.0064 to -0.9933 at 3 sigma of 30 samples. The offset is set mostly by the NMOS mirror, whose current error is referred to the input through the pairs' overdrive, so a pair that stays linear over 0.3 V pays for it in offset. L = 10 um, the kit's largest, and a first-stage current of 8 uA per pair keep it within the row.

The inductor decides against attempt 4. `scripts/bobuf_dda/kick.sh FIRST SECOND RS` runs the check's kick deck (build/benches/inductor_kick.sp) at ff_cold and code 15 with a chosen W- in each block, and gives the ring ratio, whose limit is 0.1.

| Block 1 | Block 2 | Drive | Ring ratio |
|---|---|---|---|
| cell | cell | 10 kΩ | 9.3e-9 |
| attempt 4 | attempt 4 | 10 kΩ | 12.9, grows |
| attempt 4 | attempt 4 | 7.5 kΩ | 7.1e-9 |
| attempt 4 | cell | 10 kΩ | 4.0e-7 |
| cell | attempt 4 | 10 kΩ | 3.2e-9 |
| attempt 4, nulling resistor halved (low_rz) | the same | 10 kΩ | 0.99 |
| attempt 4 with 250 fF of MIM on WN in the cell (inner_load) | the same | 10 kΩ | 1.00 |
| attempt 4 with 12 uA tails and a 30 uA output stage, 66.7 uA in all (fast) | the same | 10 kΩ | 0.15 |
| attempt 4, fast | cell | 10 kΩ | 1.2e-8 |

With attempt 4 in both blocks, the largest stable drive at code 15 and ff_cold falls from over 10 kΩ to between 7.5 and 10 kΩ, against the 12.5 kΩ that the size step asks (DR17 of the design review). Attempt 4 lags the cell by 1.3 to 4.3 ns at 10 MHz, and without a load it peaks by 4.6 to 15.2 dB. The compensation that gives the 0.7 pF row its bandwidth at ss_hot leaves it under-damped at the cold corners and with no load. Halving the nulling resistor costs the 30 MHz row at ss_hot (23.1 MHz), and loading WN with 250 fF inside the cell leaves 30.6 MHz there. Both damp the open output (peaks of 0.7 to 1.4 dB and 0.5 to 4.8 dB), and both still ring in the inductor. More current with the same compensation (fast) cuts the delay to 3.1 ns at ff_cold, but it peaks by up to 17 dB into 0.7 pF and up to 28 dB with no load, still rings, and breaks the supply row (66.7 uA).

### Outcome

The three structures that were run each miss one row that the gain error row competes with.

- A class-A single stage whose pairs stay linear over ±0.3 V needs 56 uA in its W- tails alone, over the 50 uA supply row.
- The two-stage stage meets every row of the cell, but its delay and its peaking without a load make the grounded inductor ring at code 15 with the 10 kΩ drive, which the block's settle row forbids.
- The class-AB stage meets the row at nominal, but it draws up to 203 uA at full swing and has not been shown stable without a load.

The row therefore stays open on signoff/pending with the figure of the cell, -36.7 % at ff_cold and -0.3 V, and the cell keeps the class-A W- stage, which holds the inductor at 10 kΩ. The pending row names this section and its four attempts.

## Layout

layout/bobuf.tcl draws the cell with the shared row builder of layout/lib (rows.tcl, rings.tcl and routing.tcl), as the core is drawn. The cell is 70.2 um wide and 135.2 um tall, 9,499 um² (figure bobuf.area_um2 of signoff). With the core's 8,497 um², the two cells alone take 18,000 um² against the block's stretch area of 10,000 um².

The cell is drawn in three tiers, each group in its own ring, with a dummy at both ends of every row.

| Tier | Group | Arrangement |
|---|---|---|
| top | W+ pair | M1 and M2 crossed over two rows in the T1 well |
| top | W- pairs | M5A M6A M6B M5B in the T2 well, M8A M7A M7B M8B in the T3 well |
| middle | NMOS loads | M3 and M4 crossed over two rows, M9 and M10 crossed over two rows |
| middle | IBUF reference | MNRA and MNRB in single legs, crossed over two rows, with MNB in the row between |
| bottom | tails | MPT1, MPT2 and MPT3 in parts of three fingers (7, 12 and 12 parts) with MPB, in an array of 8 rows by 4 |

The PMOS groups sit in N-wells inside N+ rings tied to VDD, and each pair row has its own well tied to its tail node. The NMOS groups sit in P+ rings tied to VSS. The tail array is point-symmetric about its centre, except MPB and one part of MPT1, which take the two places next to it. An N+ tap to VDD splits every tail row, because no P+ in the well may lie more than 20 um from a tie (LU.a). The loads sit between the pairs and the tails, so that the WN and D2 trunks do not cross the tail array.

Every port is labelled on its Metal3 trunk at the top edge. IN takes the rightmost column (x = 69.3 um), so with the buffer placed left of the core IN faces the core's Z, whose label sits on the core's top edge 30.9 um from its left edge. WN runs on Metal3 at x = 35.1 um.

The figures below are from `signoff run signoff/bobuf.toml` on the extracted netlist (verdict SIGNOFF OPEN, with only the W- gain error open), against the schematic run above. Each is the worst case over tt, ss_hot, ff_cold and ss_cold, and the mismatch rows give the 3 sigma range of 30 samples at tt.

| Row | Limit | Schematic | Extracted | Worst at |
|---|---|---|---|---|
| W+ bandwidth into 1 pF | at least 12 MHz | 13.76 | 14.14 | ss_hot |
| W- bandwidth into 1 pF | at least 12 MHz | 23.47 | 22.82 | ss_hot |
| W- bandwidth into 0.7 pF | at least 30 MHz | 32.61 | 31.00 | ss_hot |
| W+ gain | 0.98 to 1.01 | 0.9949 to 0.9956 | 0.9949 to 0.9956 | |
| W- gain, 3 sigma | -1.02 to -0.98 | -0.9971 to -0.9831 | -0.9968 to -0.9838 | tt |
| W+ offset, 3 sigma | ±10 mV | -6.94 to 3.40 | -7.18 to 2.72 | tt |
| W- offset, 3 sigma | ±10 mV | -7.07 to 0.99 | -8.18 to 1.41 | tt |
| W- gain error | ±2 % | -36.66 | -36.66 | ff_cold, swing -0.3 V |
| supply | at most 50 uA | 48.18 | 48.18 | ff_cold |

The W- bandwidth into 0.7 pF at ss_hot keeps only 1.0 MHz over its row. Its loss of 1.6 MHz against the schematic comes from the 53 fF of wiring on WN and the 49 fF on D2, the node of the mirror pole. The mismatch rows draw new samples for the split devices, so their ranges move by a few tenths of a mV between netlists.

The tails at L = 4 um take 912 um² of gate and the bottom tier 70 um by 59 um. With the tails redrawn at L = 2 um (the same W/L and fingers) the same script gives 7,724 um², and at L = 1 um 7,429 um², 19 % and 22 % less. The IBUF reference at L = 8 um then sets the width of 61.5 um. These two layouts were drawn from edited copies of build/sizes.tcl and were not signed off.
