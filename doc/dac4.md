# Bias DAC design note

The cell `dac4` takes one reference current, IREF (1 uA pushed into the pin), and makes from it the core's I0, the 5 uA that is pushed into the core's IS pin and the buffer's 2 uA IBUF bias. I0 = I_base + code × I_lsb, with I_base = I_lsb = 1.0 uA and code 0 to 15 from B3..B0. `bin/cisizer size` sizes the cell from the specification's `dac` block and writes it into build/sizes.tcl with the other cells. The netlist cells/dac4.spice and the benches benches/dac4_*.sp are generated from that file by `bin/cisizer netlist` and `bin/cisizer bench`, and the layout build/gds/dac4.gds by layout/dac4.tcl (`make layout`).

## Circuit

| Port | Use |
|---|---|
| VDD, VSS | 3.3 V supply |
| IREF | reference current, 1 uA pushed into the pin |
| B0, B1, B2, B3 | code bits at VDD levels, B3 the most significant |
| I0 | I_base + code × I_lsb pushed into the core's IB pin |
| IS | 5 uA pushed into the core's IS pin |
| IBUF | 2 uA pushed into the buffer's IBUF pin |

IREF enters a cascoded NMOS diode, the stack MNR1 to MNR3 under the cascode MNRC. The stack MNS1 to MNS3 with its cascode MNSC copies the current 1:1 and pulls it out of the PMOS reference, MPR under its cascode MPRC, whose gate line PB feeds every unit leg. MNB and MNBC copy IREF a second time into the diode MPB, whose gate line PC biases every PMOS cascode.

The outputs are built from 23 PMOS unit legs, each the same device as MPR (4.05/6 um) under a cascode (6/1.5 um), so every leg carries one unit of 1 uA:

| Legs | Units | Drain of the cascodes |
|---|---|---|
| MP0 | 1 | I0, the I_base leg |
| MP1 | 1 | C0, steered by B0 |
| MP2, MP3 | 2 | C1, steered by B1 |
| MP4 to MP7 | 4 | C2, steered by B2 |
| MP8 to MP15 | 8 | C3, steered by B3 |
| MPS1 to MPS5 | 5 | IS |
| MPF1, MPF2 | 2 | IBUF |

Each steered node Ck has two PMOS switches at L = 0.5 um. MSkO passes the current to I0 when Bk is high, because its gate is the inverted bit Nk from MIkP and MIkN. MSkD passes it to the dump node when Bk is low. The leg gates stay on PB at every code, so a code step does not pull the bias line, and every leg runs at all times, so the supply does not depend on the code.

### Dump stack

The dumped current sinks into MND and MNDS, a copy of the core's IB diode stack (the sizes of the core's NMOS cascode and bias roles). The dump node therefore sits a little below the I0 pin, and a steered node moves little when its bit changes. At tt with code 7, DUMP is at 1.64 V with 8 uA in it and C3 at 1.74 V (operating points of `scripts/dac4_points.sh`), against 2.01 V once B3 passes the current to I0 held at 1.95 V. A dump to VSS through the switch alone would leave C3 about one V_SG above ground, so C3 would swing much further at each step.

### Series reference

The NMOS reference runs at 1 uA with 0.38 V of overdrive, which takes W/L = 1/6. A single device of that ratio at L = 8 um would be 1.33 um wide and would carry the largest V_T mismatch of the chain. Each reference is therefore three devices of 4/8 um in series, with W/L = 4/24 in all and three times the gate area, and every part stays inside the kit's L range of 10 um. MNB keeps the same W/L at one device of 1/6 um, because only the cascode bias depends on it.

## Devices

The table is that of build/sizes.tcl as written by `bin/cisizer size -spec spec/cccfoa.spec`. Every device has one finger except the dump stack, and every PMOS has its bulk on VDD.

| Devices | Type | W/L (um) | ng | Role | Current at tt |
|---|---|---|---|---|---|
| MNR1 to MNR3, MNS1 to MNS3 | nmos | 4/8 each | 1 | reference stacks in series | 1 uA |
| MNRC, MNSC | nmos | 2.9/2 each | 1 | reference cascodes | 1 uA |
| MNB | nmos | 1/6 | 1 | cascode bias sink | 1 uA |
| MNBC | nmos | 2.9/2 | 1 | its cascode | 1 uA |
| MPR | pmos | 4.05/6 | 1 | PMOS reference, gate line PB | 1 uA |
| MPRC | pmos | 6/1.5 | 1 | its cascode | 1 uA |
| MPB | pmos | 0.85/8 | 1 | cascode bias diode, gate line PC | 1 uA |
| MP0 to MP15, MPS1 to MPS5, MPF1, MPF2 | pmos | 4.05/6 each | 1 | unit legs | 1 uA each |
| MP0C to MP15C, MPS1C to MPS5C, MPF1C, MPF2C | pmos | 6/1.5 each | 1 | leg cascodes | 1 uA each |
| MS0O, MS0D, MS1O, MS1D | pmos | 0.5/0.5 each | 1 | B0 and B1 switches | 1 or 2 uA when on |
| MS2O, MS2D | pmos | 1/0.5 each | 1 | B2 switches | 4 uA when on |
| MS3O, MS3D | pmos | 2/0.5 each | 1 | B3 switches | 8 uA when on |
| MI0P to MI3P | pmos | 0.5/0.5 each | 1 | bit inverters | none at rest |
| MI0N to MI3N | nmos | 0.5/0.5 each | 1 | bit inverters | none at rest |
| MND | nmos | 9.2/1 | 8 | dump cascode diode | (15 - code) uA |
| MNDS | nmos | 10.8/2 | 8 | dump diode | (15 - code) uA |

## Hand calculation

### I0

The unit current is IREF times the two mirror ratios:

I_unit = IREF × (W/L of MNS1..3) / (W/L of MNR1..3) × (W/L of a leg) / (W/L of MPR) = 1 uA × 1 × 1 = 1 uA

so I0 = (1 + code) uA, I_s = 5 uA and IBUF = 2 uA. MNRC and MNSC carry equal currents at equal size from the same gate, so NR and NS sit at the same voltage. MPRC and every leg cascode share the gate line PC and carry equal currents, so each leg sees the V_SD of MPR. The systematic error is then set only by the output conductance of the cascodes, and `signoff sim signoff/dac4.toml dc --schematic` gives +0.0012 % at tt and at most +0.0033 % (ff_cold, code 0) over the 16 codes and four corners.

### I0 under mismatch

The kit gives each device a V_T spread of A_VT / √(WL), with A_VT = 4.5 mV um for the PMOS and 7.0 mV um for the NMOS, and a current-factor spread of 0.4 % um and 0.5 % um over √(WL). Each series stack acts as one device of W = 4 um and L = 24 um. The gm/I of each device comes from the operating point of the schematic at tt that `scripts/dac4_points.sh` prints (MPR 5.77 /V, and 5.48 /V for the stack, from the shift of NR with a 1 % step of IREF).

| Device | WL (um²) | σ(V_T) | gm/I | σ(I)/I, one device |
|---|---|---|---|---|
| MPR or one leg | 24.3 | 0.91 mV | 5.77 /V | 0.53 % |
| one NMOS stack | 96 | 0.71 mV | 5.48 /V | 0.39 % |

At code 0, I0 is one leg against MPR, and MPR's current is one NMOS stack against the other, so σ(I0)/I0 = √(2 × 0.39² + 2 × 0.53²) % = 0.94 %. At code 15 the 16 legs average their own spread, so σ(I0)/I0 = √(2 × 0.39² + 0.53² × (1 + 1/16)) % = 0.78 %. The cascodes add little, because they only move the drain voltages of devices with a high output resistance.

| Code | Hand σ | Hand 3σ | Schematic σ, 30 samples | Schematic 3σ range | Extracted 3σ range |
|---|---|---|---|---|---|
| 0 | 0.94 % | ±2.81 % | 0.954 % | -2.88 to +2.84 % | -3.13 to +2.84 % |
| 15 | 0.78 % | ±2.35 % | 0.699 % | -2.13 to +2.07 % | -2.82 to +2.57 % |

The schematic figures are from `signoff sim signoff/dac4.toml dc --schematic --samples 30` at tt, which prints σ per code and the row's 3σ range over both codes. The code-15 range is the mean ± 3σ of that run's 30 samples, read from its run folder. The extracted figures are from the whole signoff run described in the section Layout. Note that the extracted netlist names and orders its devices differently, so it draws other samples, and the two ranges differ by more than the wiring would explain. The budget is ±5 %.

### Settling of the 7-to-8 step

At code 8 the eight B3 legs reach I0 through MS3O. Its gate is at 0 V and its drain is held at 1.95 V, so it runs in triode with V_SD = 57 mV, and the node C3 sees the switch's channel conductance more than its gm. The operating point at tt from the same script gives

| Term | Value |
|---|---|
| g_ds + g_m + g_mb of MS3O at 8 uA | 133.2 + 8.1 + 3.3 = 144.6 uS |
| drain capacitance of the eight cascodes (C_dg + C_db, 9.5 fF each) | 75.9 fF |
| source capacitance of MS3O | 1.8 fF |
| τ = C / g | 78 fF / 144.6 uS = 0.54 ns |
| 1 % settling, ln(100) τ | 2.5 ns |

The settle bench takes its time from the clock edge of the register model. In the schematic run at tt, which the script repeats with two measures added, B3 crosses VDD/2 4.2 ns after that edge (the latency of the XSPICE register and its bridges), and I0 stays within 1 % from 5.04 ns, 0.84 ns after the bit. The hand figure of 4.2 + 2.5 = 6.7 ns is therefore pessimistic. C3 starts at 1.74 V, below the held output, so most of its charge comes from the output through the fully-on switch, and I0 briefly reverses to -6.9 uA, 4.3 ns after the edge. The budget of 2 us leaves a margin of more than 200 times.

| Step | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| 7 to 8, schematic | 5.04 ns | 5.35 ns | 5.00 ns | 4.85 ns |
| 7 to 8, extracted | 6.85 ns | 7.68 ns | 6.67 ns | 6.37 ns |
| 0 to 15, schematic | 4.87 ns | 4.94 ns | 5.33 ns | 5.04 ns |
| 0 to 15, extracted | 11.34 ns | 10.04 ns | 15.68 ns | 10.22 ns |

The schematic figures are from `signoff sim signoff/dac4.toml settle --schematic`, and the extracted ones from the whole signoff run. The extraction adds wiring capacitance (626 fF over all nets) but no wire resistance, and the cause of the larger rise of the 0-to-15 step has not been traced. The size step predicts 7.4 ns from a saturated switch with the table's gm of 43.9 uS and 70.3 fF on the node, and `bin/cisizer check` does not compare it.

The same bench prints the dip of I0 below I_base after the edge and the largest move of the leg gate line PB. On the schematic the dip is 0.5 to 19.2 uA for the 7-to-8 step and 25.1 to 46.2 uA for the 0-to-15 step, and PB moves by at most 0.07 mV. On the extracted netlist, which adds the wiring capacitance, the dip is 1.9 to 14.4 uA and 13.7 to 36.6 uA, and PB moves by up to 1.32 mV. In the schematic run of the 7-to-8 step at tt the spike is over within 1 ns. No row of the budget judges the dip or the move of PB.

### Supply

Every leg runs at every code, and MPR and MPB carry one unit each, so the cell draws 23 + 2 = 25 uA from VDD, IREF aside. The supply bench gives 24.88 to 24.92 uA over codes 0 and 15 and the four corners, against a row of at most 30 uA.

## Layout

layout/dac4.tcl draws the cell with the shared row builder of layout/lib (rows.tcl, rings.tcl and routing.tcl), as the core and the buffer are drawn. The cell is 116.9 um wide and 102.7 um tall, 11,998 um² (figure dac4.area_um2 of signoff).

The cell is drawn in three tiers, each group in its own ring, with a dummy at both ends of every row.

| Tier | Group | Arrangement |
|---|---|---|
| top | unit legs | MPR and the 23 legs in an array of 4 rows by 6, split by a tap column |
| middle | leg cascodes | MPRC and the 23 cascodes in 2 rows of 12, split by a tap column |
| middle | switches | the four O switches in one row, the four D switches in the next |
| middle | inverters and PC diode | MI0P to MI3P in one row, MPB in the next |
| bottom | NMOS reference | MNR1 MNS1 MNR2 MNS2 in one row, MNS3 MNR3 MNB in the next |
| bottom | NMOS cascodes | MNRC MNSC MNBC |
| bottom | inverters | MI0N to MI3N |
| bottom | dump stack | MND over MNDS |

The unit array is point-symmetric about its centre, where MPR and the base leg MP0 face each other across the tap. Every bit, I_s and IBUF keep their centroid there (B3 in four mirrored pairs, B2 in two, B1 and IBUF in one, I_s in two with MPS5 at the centre). The PMOS groups sit in N-wells inside N+ rings tied to VDD, and the NMOS groups in P+ rings tied to VSS. A tap to VDD splits every row of the unit and cascode arrays, because no P+ in the well may lie more than 20 um from a tie (LU.a). The switches and inverters at L = 0.5 um take their gate contacts out to the routing tracks on Metal1, which keeps the contact pads above the minimum Metal1 area.

Every port is labelled on its Metal3 trunk at the top edge (y = 102.5 um). The trunks stand at these distances from the left edge:

| Port | x (um) |
|---|---|
| VSS | 12.27 |
| IS | 26.67 |
| I0 | 29.07 |
| IBUF | 32.07 |
| VDD | 32.67 |
| IREF | 62.67 |
| B0, B1, B2, B3 | 79.47, 81.27, 83.07, 84.87 |

### Extracted figures

The figures below are from `signoff run signoff/dac4.toml` on the extracted netlist (verdict SIGNOFF PASS, every check passed, with DRC clean, 77 devices and 10 ports matched by LVS and the swapped_b2_b3 fault caught by the step row), against the schematic runs of `signoff sim signoff/dac4.toml BENCH --schematic`. Each is the worst case over tt, ss_hot, ff_cold and ss_cold, and the mismatch row gives the 3σ range of 30 samples at tt.

| Row | Limit | Schematic | Extracted | Worst at |
|---|---|---|---|---|
| I0 against I_base + code × I_lsb | ±3 % | +0.0033 % | +0.0033 % | ff_cold, code 0 |
| step between adjacent codes | 0.5 to 1.5 I_lsb | 0.99995 to 1.0001 | 0.99995 to 1.0001 | ff_cold, code 13 |
| I0 under mismatch, codes 0 and 15 | ±5 % | -2.88 to +2.84 % | -3.13 to +2.84 % | tt, code 0 |
| I_s output | 4.75 to 5.25 uA | 5.0002 uA | 5.0002 uA | ff_cold |
| settling of the 7-to-8 step | at most 2 us | 5.35 ns | 7.68 ns | ss_hot |
| settling of the 0-to-15 step (stretch) | at most 2 us | 5.33 ns | 15.68 ns | ff_cold |
| supply | at most 30 uA | 24.92 uA | 24.92 uA | ss_hot, code 0 |

The extraction adds capacitance only, so the DC rows are the same on both netlists.

### Wire resistance

signoff/dac4.toml keeps signoff's default extraction, parasitics = "c", which gives the wiring capacitance only. One run with parasitics = "rc" added, `make all` and `signoff run signoff/dac4.toml` in a copy of the project, gave SIGNOFF PASS:

| Row | Limit | C | RC | Worst at, RC |
|---|---|---|---|---|
| I0 against I_base + code × I_lsb | ±3 % | +0.0033 % | +0.0121 % | ff_cold, code 4 |
| step between adjacent codes | 0.5 to 1.5 I_lsb | 0.99995 to 1.0001 | 0.99967 to 1.0003 | ff_cold, code 15 |
| I0 under mismatch, codes 0 and 15 | ±5 % | -3.13 to +2.84 % | -3.13 to +2.84 % | tt, code 0 |
| I_s output | 4.75 to 5.25 uA | 5.0002 uA | 5.0002 uA | ff_cold |
| settling of the 7-to-8 step | at most 2 us | 7.68 ns | 7.81 ns | ss_hot |
| settling of the 0-to-15 step (stretch) | at most 2 us | 15.68 ns | 13.84 ns | ff_cold |
| supply | at most 30 uA | 24.92 uA | 24.92 uA | ss_hot, code 0 |

The wire resistance moves I0 by about 0.01 % and the step by 0.0003 I_lsb, far inside their limits; which wires cause it was not looked for. In the RC run signoff printed a note that an operating point of the supply bench converged only by ngspice's transient fallback, so a node may float or be unsettled; the C run printed no such note. The row passed with the same figure, and the cause was not looked into.

The unit legs at L = 6 um take 24 × 24.3 = 583 um² of gate, and their 8 dummies another 194 um². The bottom tier, with the NMOS reference at L = 8 um beside the cascodes, the inverters and the dump stack, sets the width of the cell. With the core's 8,497 um² and the buffer's 11,460 um², one of each cell takes 31,955 um².
