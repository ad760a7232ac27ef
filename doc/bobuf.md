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

W- is a two-stage loop. Its first stage is two matched PMOS pairs that share one NMOS mirror. The input pair (tail MPT2) compares IN with VCM through M6 and M5, and the feedback pair (tail MPT3) compares WN with VCM through M8 and M7. The sides at VCM (M5, M7) drain into the diode M9, and the sides at IN and WN (M6, M8) drain into the high-impedance node N, where M10 returns the current of M9. At balance the two pairs carry equal and opposite signal currents, so WN - VCM = -(IN - VCM) for any odd transfer that the pairs share, and the stage keeps its gain of -1 by loop gain, not by a matched output conductance. M10's gate G10 sits behind two rppd segments (RF1, RF2) on its own gate capacitance, so above a few MHz only the sides at N carry the signal, while the mirror still sets the balance at DC.

The second stage is a PMOS source follower, M11, from GF to WN, with its well on WN and the tail MPT4 as its load. A level shift joins N to GF. MSH, a PMOS with its gate on VSS and its well on N, carries the 1 uA of the unit sink MNS, which holds N about one V_SG above VSS (1.0 to 1.3 V), so M10 and the pairs keep their V_DS while GF moves with WN. MPS feeds N the same 1 uA, and the MIM CS (16 um × 16 um) joins N and GF above a few MHz. Because N barely moves, MSH also acts as a cascode on the first stage, which gives a loop gain of about 60 dB at tt.

Every PMOS pair has its bulk on its own tail node, so the pairs see no body effect. Each pair and mirror device is split into two halves (A and B) for the common-centroid layout.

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
| MNS | nmos | 2.9/8 | 2 | level-shift sink at GF | 1 uA |
| MPB | pmos | 2.4/4 | 1 | PB diode, one unit | 0.5 uA |
| MPT1 | pmos | 50.4/4 | 21 | W+ tail | 10.5 uA |
| MPT2, MPT3 | pmos | 38.4/4 each | 16 | W- pair tails | 8 uA each |
| MPS | pmos | 4.8/4 | 2 | level-shift source into N | 1 uA |
| MPT4 | pmos | 96/4 | 40 | W- follower tail | 20 uA |
| M1A, M1B, M2A, M2B | pmos | 25.65/0.5 each | 3 | W+ pair | 2.625 uA each |
| M3A, M3B, M4A, M4B | nmos | 1.05/4 each | 1 | W+ mirror | 2.625 uA each |
| M5A ... M8B | pmos | 7/2.5 each | 1 | W- pairs | 2 uA each |
| M9A, M9B, M10A, M10B | nmos | 20/10 each | 2 | W- mirror | 4 uA each |
| RF1, RF2 | rppd | 0.5/24 each | | filter into G10 | |
| MSH | pmos | 1/2 | 1 | level shift, gate on VSS | 1 uA |
| CS | cap_cmim | 16 × 16 | | joins N and GF | |
| M11A, M11B | pmos | 25/0.45 each | 4 | W- output follower | 10 uA each |

## Sizing

The buffer is sized at the specification's slow, hot corner (ss_hot: ss, 3.0 V, 125 °C), where gm/ID and µCox are lowest.

W+ needs the transconductance gm = 2π f C of its bandwidth row, 75.4 uS for 12 MHz into 1 pF. Its pair runs at gm/ID = 15, so each side needs gm/15, and the tail is rounded up to whole units of 0.5 uA (21 units, 10.5 uA). The pair width comes from the square law, W/L = gm² / (2 µCox I), with the ss_hot µp Cox of 18.61 uA/V², times a correction that the table gives, 3.239 at L = 0.5 um, because the pair sits in weak inversion, where the square law asks far too little width. The tail and reference units run at gm/ID 6 at ss_hot (L = 4 um PMOS, L = 8 um NMOS). The W+ mirror is sized for V_GS = 1.05 V at tt at L = 4 um.

W- is sized from its rows and its loop.

| Part | Rule | Result |
|---|---|---|
| pair tails | 16 units each, a design value that sets the loop's crossover against the capacitance of N and GF | 8 uA each |
| pairs | W/L = 2 I_T / (µCox V²), so that a pair steers its whole tail at V = 0.9 × 0.3 V with the highest µp Cox of the corners (39.11 uA/V² at ff_cold) | W/L 5.61, 7 um halves at L = 2.5 um |
| mirror | 0.2 uA/um at L = 10 um, long and wide for matching | 20 um halves, two fingers each |
| filter | two rppd segments of 0.5 × 24 um, about 25 kΩ on the 1.1 pF of M10's gates | pole near 4 MHz |
| level shift | two units each side, MSH 1/2 um, CS 16 × 16 um | 1 uA |
| follower | gm = 1.7 × 131.9 uS (the largest W- row, 30 MHz into 0.7 pF) at the table's gm/ID of 11.37 at 0.4 uA/um, L = 0.45 um | 40 units, 20 uA, 25 um halves |

The factor 0.9 under 1 is deliberate. In the square law a pair at V = 0.27 V would be fully steered by the 0.3 V step at ff_cold, but in moderate inversion it steers more gradually, and the DC sweep of tests/swing.test finds the W- gain halved only at 0.39 V at ff_cold and 0.48 V at tt. The wider pair buys back the bandwidth that the wiring of N takes after extraction (section W- gain error). The follower runs at 0.4 uA/um rather than in weak inversion, because its gate loads GF and costs the loop its phase. The supply comes to 48 uA by the branch sum, 49.23 uA simulated at ff_cold.

The size step refuses a design whose devices keep less than V_DS,sat + 50 mV at any lock corner with IN at VCM ± 0.3 V. It checks each tail with its whole current in one side under the pair's lower gate, the sides that drive a mirror diode, the input side M6 over N at the lowest input, M10 on N, MPS, MNS at the output's lowest level and MPT4 at its highest. The tightest device is MNS at tt, 0.426 V against 0.281 V, and at ss_hot 0.473 V against 0.325 V. The step also prints the input step at which the W- pairs steer fully in the square law, the least over the corners, 0.270 V at ff_cold.

## Predictions against the schematic

`bin/cisizer size` predicts each figure at tt from the tables. W+ is taken at the current density that its role was sized for, rather than at its drawn width, so that a width that misses its density shows as an error. W- is taken at the drawn sizes, because its widths do not come from a density. `bin/cisizer check` (run by `make check`) simulates the schematic at tt, and the supply at ff_cold, and compares. The figures below are from `make check` on the sizes above.

| Figure | Predicted | Schematic | Error | Limit |
|---|---|---|---|---|
| W+ gain | 0.9948 | 0.9954 | -0.1 % | 2 % |
| W- gain | -0.9993 | -0.9992 | +0.0 % | 2 % |
| W+ pair gm (M1A + M1B) | 101.7 uS | 102.4 uS | -0.6 % | 15 % |
| W- feedback pair gm (M8A + M8B) | 33.62 uS | 32.42 uS | +3.7 % | 15 % |
| W+ bandwidth into 1 pF | 17.42 MHz | 17.94 MHz | -2.9 % | 15 % |
| W- bandwidth into 1 pF | 45.54 MHz | 47.02 MHz | -3.1 % | 15 % |
| W- bandwidth into 0.7 pF | 51.89 MHz | 55.50 MHz | -6.5 % | 15 % |
| W+ offset from VCM | -1.81 mV | -1.64 mV | | not compared |
| W- offset from VCM | -1.15 mV | -0.18 mV | | not compared |
| supply at ff_cold | 48.0 uA | 49.23 uA | -2.5 % | 10 % |

### W+

The open-loop gain is A = gm1 / (gds2 + gds4) and the follower gives A / (1 + A). The half of each pair's current that reaches the output through the NMOS mirror lags by the mirror pole p = gm3 / (C_gg3 + C_gg4), so the response is v(out) / v(in) = G(s) / (G(s) + g_loss + s C) with G(s) = (gm / 2)(1 + p / (s + p)), and the prediction solves it for the -3 dB frequency, with the load plus half the gate capacitance of M2. The offset comes from the output sink and the pair side at VCM against their mirror partners at the diode voltage, -(λn + λp)(VCM - V_D) / (gm/ID).

### W- model

The W- model of lib/cisizer/cells/bobuf.tcl (wn_model and wn_terms) writes the two node equations of the loop at one frequency.

- The pairs give G(s), the current into N per volt of WN (or IN). The side at N carries gm / 2 at low frequency and gm once the tail node, with its capacitance C_T, is held. The VCM side reaches N through D2, the filter and M10, which carry it only below their poles. G is gm at DC.
- N and GF are taken as one node of conductance g1 and capacitance C1, joined by CS. g1 is MNS's gds plus N's conductance divided by MSH's intrinsic gain.
- The follower gives gm_f (V(GF) - V(WN)) into WN, and its gate capacitance couples GF to WN, whose own capacitance is the load plus MPT4's drain and half of M8's gates.

The tables hold gm, gds and cgg but no drain capacitance, so C1, C_T and the capacitance on WN take 0.6 fF per um of drawn width of the devices on each node, besides the gate capacitances. This value was set once, so that the predicted W- bandwidth into 0.7 pF at tt met the schematic's for a sizing with narrower pairs (steer 1.25). Above its bandwidth the model's peaking is lower than the schematic's (1.9 dB against 4.4 dB for that sizing), so it is only approximate there. The mirror at L = 10 um lies beyond the tables' longest L of 8 um, so it is read at 8 um and its cgg scaled by 10/8. The DC gain is 1 / (1 + g1 (gm_f + g_o) / (gm_f gm)), -0.9993 at tt.

The offset is the current that M10, at V_DS = V(N), sinks over M9 at V(D2), with the lower output current of the sides at N, over gm: -1.15 mV at tt against -0.18 mV simulated, so the model overstates it. Mismatch sets the offset rows in any case.

The inductor model of the size step uses the same terms, W- as a drive and an output admittance. Its largest stable drive at code 15 and ff_cold is 14.7 kΩ against the size step's floor of 12.5 kΩ. `scripts/bobuf_dda/kick.sh cell cell RS` runs the check's kick at that corner and code with the schematic: it decays with 10, 12.5 and 15 kΩ.

## Budget of the cell on the schematic

`signoff sim signoff/bobuf.toml BENCH --schematic`, for each of bw, gain, offset, lin and supply, judged every row on the schematic at tt, ss_hot, ff_cold and ss_cold (mismatch rows with 30 samples at tt). Each figure is the worst case that signoff names. The same rows on the extracted netlist are given in the section Layout.

| Row | Limit | Schematic | At |
|---|---|---|---|
| W+ bandwidth into 1 pF | at least 12 MHz | 13.79 | ss_hot |
| W- bandwidth into 1 pF | at least 12 MHz | 38.23 | ss_hot |
| W- bandwidth into 0.7 pF | at least 30 MHz | 45.06 | ss_hot |
| W+ gain | 0.98 to 1.01 | 0.9949 to 0.9956 | |
| W- gain, 3 sigma of 30 samples | -1.02 to -0.98 | -1.0075 to -0.9909 | tt |
| W+ offset, 3 sigma of 30 samples | ±10 mV | -6.63 to 4.03 | tt |
| W- offset, 3 sigma of 30 samples | ±10 mV | -5.80 to 6.45 | tt |
| W- gain error at ±0.3 V | ±2 % | -1.05 to +0.22 | ss_cold |
| supply | at most 50 uA | 49.23 | ff_cold |

On the schematic W- peaks by 6.6 dB (ss_hot) to 7.9 dB (ff_cold) into 0.7 pF, and a 20 mV step overshoots by 46 % to 54 % (`scripts/bobuf_dda/run_all.sh` with SIZINGS=cell, build/studies/bobuf_dda/results.txt). No row limits either. The extracted netlist, whose wiring loads N, GF and WN, peaks by 2.9 to 3.9 dB into 0.7 pF (section Extracted against the schematic).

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
| 5 | two-stage W- stage with a source-follower output and a level shift, sized by `bin/cisizer size` and now the cell | -1.05 % (ss_cold, +0.3 V); extracted -1.44 % (ff_cold, +0.3 V) with the wire resistance, -1.05 % without it | every row met on the schematic and on the extracted netlist (SIGNOFF PASS) | `signoff run signoff/bobuf.toml` |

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

### Source-follower W- stage

Attempt 5 keeps attempt 4's first stage and replaces its common-source output, whose Miller compensation left it under-damped without a load, by a PMOS source follower (section Circuit). The loop's second pole is then gm_f / C_L, which rises as the load falls, so the stage is at its most stable without a load: the cell peaks by 1.0 to 2.3 dB with 1 fF on WN, against 4.6 to 15.2 dB for attempt 4. The study netlists are scripts/bobuf_dda/bobuf_sf.spice (sizing sf1, the cell's sizes) and bobuf_sf_plain.spice (sizing sf_plain, the same without the level shift), run with `SIZINGS="sf1 sf_plain cell" scripts/bobuf_dda/run_all.sh`.

The level shift and the filtered mirror are what hold the gain error. Without the shift, N sits one V_SG of the follower under WN, 0.3 V at WN = 1.1 V and ss_cold, and M10 loses its V_DS there: sf_plain misses the row with -4.16 % at ss_cold and -2.90 % at ff_cold, where sf1 gives -1.08 % and -0.99 %. With MSH holding N near 1.0 to 1.3 V, the drains at N barely move, which also removes the change of M10's current with WN. Without the filter, the mirror's own pole (M9 and M10 at L = 10 um, about 1.1 pF of gate each) falls near the crossover and the loop loses 20 to 30 degrees of phase.

Three choices were settled against the extracted netlist and the inductor, each run with the value edited in lib/cisizer/cells/bobuf.tcl, then `make sizes netlists layout` and `signoff run signoff/bobuf.toml --only drc,lvs,pex,spec`.

| Pairs, steer | Follower density | W- into 0.7 pF at ss_hot, extracted | W- gain error, worst | Inductor model's drive at code 15, ff_cold |
|---|---|---|---|---|
| 1.25 | 0.4 uA/um | 26.46 MHz, a miss | -0.50 % | 13.0 kΩ |
| 1.0 | 0.4 uA/um | 30.83 MHz | -0.77 % | |
| 0.9 | 0.4 uA/um | 32.69 MHz | -1.05 % | 14.7 kΩ |
| 1.25 | 0.3125 uA/um | | | 12.27 kΩ, refused |

The figures of the extracted column are those of the first drawing (commit 38a30ab), not of the present layout, whose figures are in the section Layout. The wiring of that drawing added about 54 fF to N, 28 fF to GF and 106 fF to WN, against about 50 fF of device capacitance on N and GF, so the extracted loop crosses over at a lower frequency than the schematic's. The steer of 0.9 gives the pairs 29 % more gm than 1.0 and holds the 0.7 pF row with 9 % to spare, for a gain error that stays under half its limit. The narrower follower (0.4 against 0.3125 uA/um, the same 20 uA) loads GF less: with it the schematic inductor settled with 15 kΩ at code 15 and ff_cold (`scripts/bobuf_dda/kick.sh cell cell 15k`), where the wider one rang, and the size step's drive rose over its floor of 12.5 kΩ.

### Outcome

Attempt 5 is the cell. It meets every row of signoff/bobuf.limits.toml on the extracted netlist within the 50 uA supply row, and the size step predicts it and the check holds the predictions within their limits. The class-A stage needed 56 uA for the same rows, attempt 4 made the inductor ring on the schematic, and attempt 3 drew up to 203 uA at full swing.

The stage has two costs that the rows of the cell do not show. It peaks on the schematic, by 6.6 to 7.9 dB into 0.7 pF, and by 3.0 to 4.0 dB once the wiring loads N (section Layout). And it is slower after extraction than on the schematic, which matters to the grounded inductor: with extracted buffers and schematic cores in both blocks the kick at code 15 and ff_cold settles with 12.5 kΩ and rings with 15 kΩ (section Layout).

## Layout

layout/bobuf.tcl draws the cell with the shared procedures of layout/lib, as the core is drawn: rows.tcl places the groups and their rows, rings.tcl draws the rings and taps, routing.tcl the channels and trunks, and passives.tcl the MIM and the rppd segments. The cell is 72.4 um wide and 158.3 um tall, 11,460 um² (figure bobuf.area_um2 of `signoff run signoff/bobuf.toml`). The first drawing of attempt 5 (commit 38a30ab) took 11,529 um². With the core's 8,497 um² the two cells take 19,957 um², twice the block's stretch area of 10,000 um² (section Area below).

![Layout of bobuf](bobuf_layout.png)

The picture is build/gds/bobuf.gds drawn by `$PYTHON_EXE scripts/layout_picture.py build/gds/bobuf.gds doc/bobuf_layout.png` with the kit's layer colours; it is a generated file. The long red lines are the Metal3 trunks of the ports, which end at the top edge; the two wide hatched ones are VDD, left, and VSS, right. The cell has five tiers, from the top:

| Tier | Group | Arrangement |
|---|---|---|
| 1 | W- follower tail | MPT4 in 8 parts of 5 fingers over four rows, each row split by an N+ tap, with MPS in the last row; rows 2 and 4 are mirrored, so that two rows share each channel |
| 2 | W+ pair | M1 and M2 crossed over two rows (M1A M2A over M2B M1B) |
| 2 | W- pairs | M7A M8A M8B M7B over M5A M6A M6B M5B, each pair common-centroid in its own row |
| 2 | follower and level shift | M11A M11B in one row, with MSH alone in the row below it; the MIM CS below them against the right side |
| 3 | W+ mirror | M3 and M4 crossed over two rows |
| 3 | IBUF reference | MNRA_1 MNB MNRB_1 over MNS over MNRB_2 MNRA_2, the two diodes crossed about the row of MNS |
| 4 | W- mirror | M9A_1 M10A M9A_2 over M9B_1 M10B M9B_2, M10 in the middle of each row, the first row mirrored |
| 5 | tails | MPT1 in 7 parts, MPT2 and MPT3 in 8 parts each, and MPB, over five rows, each split by an N+ tap; rows 2 and 4 are mirrored |
| below | filter | RF1 and RF2 in one row of rppd segments along the bottom edge |

Every row has a dummy at each end, except the row of MSH, which is not matched to any device. A dummy beside MSH would put its drain junction on N, the node whose capacitance sets the loop's crossover. Each group of tier 2 sits in its own ring, and each pair group in an N-well tied to its tail node (the follower's well on WN). The PMOS groups sit in N-wells inside N+ rings tied to VDD, and the NMOS groups inside P+ rings tied to VSS. The N+ taps that split the tail rows keep every P+ in the well within 20 um of a tie (LU.a). The tails are spread so that each of MPT1, MPT2 and MPT3 has parts in every row, and the W- mirror, 800 um² of gate at L = 10 um, sits between the loads and the tails, so that the D2 and N trunks do not cross the tail array.

N, GF and WN are routed as critical nets: routing.tcl leaves three free columns on each side of their trunks, and no other net runs in the channel tracks beside them. The first drawing had no such guard and shared no channels between rows. The extracted netlist of `signoff run signoff/bobuf.toml` gives the wiring capacitance of each net as the sum of its Cw elements, which add up to the 655.04 fF that signoff reports as bobuf.wiring_fF:

| Net | Now (fF) | First drawing (fF) |
|---|---|---|
| N | 24.0 | 54 |
| GF | 18.8 | 28 |
| WN | 47.6 | 106 |
| D2 | 85.9 | |
| IN | 34.3 | |
| WP | 20.9 | |

VDD and VSS are power nets: routing.tcl plans them after the critical nets and draws their Metal3 trunks 2.8 um wide, one channel pitch on each side of the 0.4 um of a signal trunk (`rows::power` and `rows::spread` in layout/bobuf.tcl). The first layout of this drawing had 0.4 um trunks for them too, and its wire resistance cost the W- gain error 0.86 points at ff_cold (section Wire resistance below); the wide trunks add 10.6 fF to the wiring of the cell (655.04 against 644.46 fF).

Every port is labelled on its Metal3 trunk at the top edge: WP at x = 9.3 um, VDD 11.1, VCM 30.3, IBUF 47.7, WN 52.5, VSS 59.7 and IN 71.1 um, the rightmost. With the buffer placed left of the core, IN faces the core's Z, whose label sits on the core's top edge 30.9 um from its left edge, and WN can be reached on Metal3 from above.

### Extracted against the schematic

`signoff run signoff/bobuf.toml` (verdict SIGNOFF PASS: the lock comparison, DRC, LVS, extraction, the rebuilt check, the spec rows and the gain_ratio fault) gave the extracted column. That run did not check antennas, which signoff does not check on any cell, or density, which it checks only on a finished tile. Its extraction gives the wiring capacitance and the wire resistance, because signoff/bobuf.toml sets parasitics = "rc"; the default of signoff, "c", gives the capacitance only (section Wire resistance below). The schematic column is the budget above (`signoff sim signoff/bobuf.toml BENCH --schematic`). Each figure is the worst case over tt, ss_hot, ff_cold and ss_cold, and the mismatch rows give the 3 sigma range of 30 samples at tt.

| Row | Limit | Schematic | Extracted | Worst at |
|---|---|---|---|---|
| W+ bandwidth into 1 pF | at least 12 MHz | 13.79 | 14.01 | ss_hot |
| W- bandwidth into 1 pF | at least 12 MHz | 38.23 | 35.67 | ss_hot |
| W- bandwidth into 0.7 pF | at least 30 MHz | 45.06 | 41.33 | ss_hot |
| W+ gain | 0.98 to 1.01 | 0.9949 to 0.9956 | 0.9949 to 0.9956 | |
| W- gain, 3 sigma | -1.02 to -0.98 | -1.0075 to -0.9909 | -1.0049 to -0.9932 | tt |
| W+ offset, 3 sigma | ±10 mV | -6.63 to 4.03 | -5.92 to 3.79 | tt |
| W- offset, 3 sigma | ±10 mV | -5.80 to 6.45 | -4.59 to 5.23 | tt |
| W- gain error at ±0.3 V | ±2 % | -1.05 to +0.22 | -1.44 to +0.47 | ff_cold, +0.3 V |
| supply | at most 50 uA | 49.23 | 49.28 | ff_cold |

The W- bandwidth into 0.7 pF keeps 11.3 MHz over its row after extraction; the first drawing kept 2.7 MHz (32.69 MHz). The mismatch rows draw new samples for the split devices, so their ranges move by a few tenths of a mV between netlists. The wire resistance drops a few hundred uV along the supply trunks, which moves the W- gain error and the supply current (section Wire resistance); the W+ gain does not move at the digits shown.

`SIZINGS="cell extracted" BENCHES="bw_0p7 bw_1p bw_noload delay step_20mv" scripts/bobuf_dda/run_all.sh` runs the study's decks on cells/bobuf.spice and on the netlist that the signoff run extracted (build/studies/bobuf_dda/results.txt). It gives the same bandwidths at ss_hot as signoff (45.06 and 41.33 MHz into 0.7 pF, 38.23 and 35.67 MHz into 1 pF), a second simulation of those rows, and the figures that no row limits:

| Figure | Schematic | Extracted |
|---|---|---|
| W- peak into 0.7 pF | 6.64 to 7.85 dB | 2.93 to 3.91 dB |
| W- peak into 1 pF | 7.88 to 8.99 dB | 4.07 to 4.99 dB |
| W- peak with 1 fF | 1.03 to 2.27 dB | 0.46 to 0.53 dB |
| W- overshoot, 20 mV step into 0.7 pF | 46.2 to 54.3 % | 27.5 to 35.2 % |
| W- delay at 10 MHz into 0.7 pF | 2.62 to 4.13 ns | 4.05 to 6.66 ns |

The peaks into a load and the overshoot are least at ss_hot and greatest at ff_cold in both columns; the delay runs the other way, least at ff_cold and greatest at ss_hot. Without a load the extracted peak is least at ss_cold (0.46 dB). The wiring on N, GF and WN slows the loop, which damps it and costs it 1.4 to 2.5 ns of delay at 10 MHz.

### The grounded inductor with the extracted buffer

`scripts/bobuf_dda/kick.sh FIRST SECOND RS` runs the check's kick at code 15 and ff_cold with the signed-off cores on the schematic. With the extracted buffer in both blocks, its netlist with the wire resistance, the kick decays with 10 kΩ (ring ratio 2.1e-8) and 12.5 kΩ (5.1e-8) and rings with 15 kΩ (1.00). With the schematic buffer in both blocks it decays with 15 kΩ (2.2e-6). The extracted buffer therefore moves the largest stable drive from over 15 kΩ to between 12.5 and 15 kΩ, still over the size step's floor of 12.5 kΩ with schematic cores; with the cores extracted too, a 12.5 kΩ drive rings (CCCII+ core design note, section Prediction of the phase and the drive). The hand calculation of the CCCII+ core design note (section Prediction of the phase and the drive) gives 13.5 kΩ with the schematic buffer, against 15 to 22 kΩ from the kick. The extracted buffer lags by 1.43 ns more at 10 MHz and ff_cold (4.05 against 2.62 ns, table above), which adds 1.43 ns / 56.6 uH = 25 uS of negative conductance, so the same calculation gives 1 / (114 uS + 25 uS - 40 uS) = 10.1 kΩ, against 12.5 to 15 kΩ from the kick. It lies under the kick by about the same fraction in both cases. The inductor model of the size step takes the buffer on the schematic, so it does not see this loss, and the first drawing, whose W- was slower still, rang with 10 kΩ. The block's settle row is judged on the block, which does not exist yet.

### Wire resistance

signoff extracts wire resistance only where a configuration sets parasitics = "rc"; its default, "c", gives the wiring capacitance alone. signoff/bobuf.toml sets "rc" since the runs below, so its extracted rows include the resistance of every wire. The core and the DAC are still signed off with "c".

Four runs compare the two extractions on two versions of the drawing: the present one, whose VDD and VSS trunks are 2.8 um wide, and the same drawing with 0.4 um supply trunks (`rows::power` left empty in layout/bobuf.tcl). Each run is `make all` and `signoff run signoff/bobuf.toml` with the parasitics line of the column: the RC run of the 0.4 um drawing ran in a copy of the project (`rsync -a --exclude .git --exclude build`) with the line added, the others in the project. Each gave SIGNOFF PASS. The RC run of the present drawing is the sign-off run of section Extracted against the schematic.

| Row | Limit | 0.4 um, C | 0.4 um, RC | 2.8 um, C | 2.8 um, RC |
|---|---|---|---|---|---|
| W+ bandwidth into 1 pF (MHz) | at least 12 | 14.03 | 14.00 | 14.04 | 14.01 |
| W- bandwidth into 1 pF (MHz) | at least 12 | 35.94 | 35.96 | 35.73 | 35.67 |
| W- bandwidth into 0.7 pF (MHz) | at least 30 | 41.66 | 41.69 | 41.40 | 41.33 |
| W+ offset, 3 sigma (mV) | ±10 | -5.96 to 3.76 | -5.92 to 3.80 | -5.96 to 3.76 | -5.92 to 3.79 |
| W- offset, 3 sigma (mV) | ±10 | -4.92 to 4.89 | -4.33 to 5.50 | -4.91 to 4.89 | -4.59 to 5.23 |
| W- gain error at ±0.3 V (%) | ±2 | -1.05 to +0.22 | -1.88 to +0.84 | -1.05 to +0.22 | -1.44 to +0.47 |
| supply (uA) | at most 50 | 49.23 | 49.52 | 49.23 | 49.28 |

The worst gain error of the C runs is at ss_cold and +0.3 V, that of the RC runs at ff_cold and +0.3 V. The bandwidths move by 0.2 % or less, so the resistance of the wiring does not slow the loop; it is the DC drop along the supply trunks that moves the W- rows.

To find the wires that move the gain error, the ff_cold, +0.3 V deck of each RC run (build/signoff/bobuf/spec/lin/ff_cold_swing_0.3/run.sp) was run again with the wire resistors of chosen nets scaled by 1e-3, a probe made in a run folder and not kept in the project. With all of them scaled the deck gives -1.020 % (0.4 um) and -1.019 % (2.8 um), the figure of the C netlist at that corner (-1.019 %), so the scaling removes the resistance without changing anything else.

| Resistors scaled by 1e-3 | 0.4 um trunks (%) | 2.8 um trunks (%) |
|---|---|---|
| none | -1.877 | -1.436 |
| all | -1.020 | -1.019 |
| VDD | -1.190 | -1.196 |
| VSS | -1.785 | -1.194 |
| D2 | -1.798 | -1.213 |
| T2 | -1.853 | -1.411 |
| T3 | -1.904 | -1.463 |
| PB | -1.872 | -1.430 |
| VDD and VSS | | -1.102 |
| VDD, VSS and D2 | | -1.026 |

With the 0.4 um trunks the VDD wiring alone took 0.69 of the 0.86 points. The operating point at IN = VCM showed why: the sources of MPT1 to MPT3 and of MPB sat 1.74 mV under the VDD pin, but those of MPT4, in tier 1 next to the pins at the top edge, only 0.32 mV under it. MPT4 thus had 1.44 mV more source-gate voltage than MPB, its reference in tier 5, and ran about 0.3 uA over its share, which moves the large-signal gain of W-. The 0.4 um Metal3 trunk is about 90 Ω from the pin to tier 5. With the 2.8 um trunks the sources of MPT1 to MPT3 sit 0.38 to 0.39 mV under the pin, that of MPB 0.41 mV and those of MPT4 0.16 mV (the mean over its parts), a difference of 0.25 mV. The 0.42 points that remain are shared by VDD, VSS and D2: scaling any one of them gives back 0.22 to 0.24 points, the three together 0.41; the shares do not add, and the probe did not go further.

The RC gain error of -1.44 % leaves 0.56 points to its ±2 % limit, against 0.95 points on the C netlist. Of the other rows the W- offset moves most, by 0.34 mV at its upper bound, 4.8 mV inside its limit. The core, whose supply trunks are 0.4 um wide, and the DAC were each run once with parasitics = "rc" in a copy of the project, and both passed; their figures are in the CCCII+ core design note and the Bias DAC design note, each in its section Wire resistance.

### Area

The gate area alone is 1,722 um² for the two groups at long L: 922 um² of PMOS tails and sources at L = 4 um (MPT1 to MPT4, MPB, MPS) and 800 um² for the W- mirror at L = 10 um, kept long for the offset rows (section W- gain error). The follower tail MPT4, which the source-follower output needs, takes tier 1 on its own. The rest of the area is rings, taps, dummies and routing channels, with the guard columns of N, GF and WN. An earlier study of the class-A buffer found the tails at L = 2 um saved 19 % of that cell's area; it was not repeated for this cell.
