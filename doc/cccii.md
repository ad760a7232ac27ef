# CCCII+ core design note

The cell `cccii` is the current conveyor of the BO-CCCFOA. It follows the reference paper (Herencsár, "Balanced-Output CCCFOA and Its Utilization in Grounded Inductance Simulator with Various Orders", section II) with a mixed translinear input loop, moved to one 3.3 V supply on the SG13G2 thick-oxide devices. `bin/cisizer size` sizes the core from the specification and the gm/ID tables and writes build/sizes.tcl, which the netlist step and the layout script read. The sizes below are those of that file, and the hand calculation below is made for them. The datasheet (CCCII+ core datasheet) gives the tool's own predictions against the simulation, and the unit tests hold its square-law figures against the R_X section below.

## Circuit

A bias current I0 enters pin IB and a standing current I_s enters pin IS. Each pin feeds a stack of two NMOS diodes. The lower diode sets the gates of the current sources, and the upper one sets the gates of their cascodes, so every reference leg has the drain voltage of its diode.

| Port | Use |
|---|---|
| VDD, VSS | 3.3 V supply |
| Y | high-impedance voltage input, held at VCM = 1.40 V in the benches |
| X | low-impedance input, R_X set by I0 |
| Z | current output, i_Z = α i_X |
| IB | I0 input, 1.0 uA to 16 uA in steps of 1.0 uA, flowing into the pin |
| IS | I_s input, 5 uA, flowing into the pin |

The input loop works as follows. MPS pushes I0 into the diode M1 and MNS pulls I0 out of the diode M2, so Y carries no current at balance. M3 and M4 repeat the gate voltages of M1 and M2 at X. The drain current of M3 enters the PMOS mirror MPXI/MPXO, and the drain current of M4 enters the NMOS mirror MNXI/MNXO. Both mirror outputs reach Z through cascodes (MPXC, MNXC), so i_Z = i_X.

The standing current keeps the mirrors out of weak inversion at low I0. MNIS pulls I_s out of the PMOS mirror input, and MPIS pushes I_s into the NMOS mirror input, each through a cascode. Both mirrors then carry I0 + I_s, and the two copies of I_s cancel at Z, so no removal source is needed there. The cascode gates VBP and VBN come from diode stacks that run at (I0 + I_s)/8 in devices of 1/8 width, so the mirror outputs see the drain voltage of their inputs at every code.

A feedforward branch from Z to Y gives the output a phase lead that cancels the lag of the internal nodes (see Phase below). It is a MIM capacitor CFF from Z to node FF0 in series with R_FF, four rppd segments from FF0 through FF1, FF2 and FF3 to Y. The branch acts as a capacitor up to 1/(2π R_FF C_FF) = 9.3 MHz. R_FF is there for the stability of the grounded inductor at code 15 (see Grounded inductor below) and costs the core's own phase almost nothing.

The cascodes of the reference legs (MNBC, MNPC, MNIRC, MNISC, MNIPC) take their gates from the upper input diodes, not from VBN. VBN is fed from PB and PI, and a first version that biased these cascodes from VBN had a second operating point with no current in the loop. The R_X bench found it at ss, 3.0 V and -40 °C with X open.

## Devices

The transistors are sg13_hv_nmos or sg13_hv_pmos, the capacitor is a cap_cmim and the resistors are rppd with their bulk on VSS. W is the total width of one instance, and ng is its number of fingers. Currents are given for I0 from 1 uA to 16 uA and I_s = 5 uA. The table is that of build/sizes.tcl as written by `bin/cisizer size -spec spec/cccfoa.spec`. The specification's rx_high_code_kohm of 3.14 kΩ at 16 uA gives back the quad that was built for the previous top current of 23.5 uA, so the quad is unchanged, and the size step resizes the mirrors, cascodes and bias legs for 16 uA.

| Devices | Type | W/L (um) | ng | Role | Current |
|---|---|---|---|---|---|
| M1A, M1B, M3A, M3B | nmos | 3.6/1 each | 1 | translinear quad, n side | I0/2 each |
| M2A, M2B, M4A, M4B | pmos | 7.1/0.5 each | 2 | translinear quad, p side, bulk on source | I0/2 each |
| MPXIA, MPXIB, MPXOA, MPXOB | pmos | 5.0/1.5 each | 4 | X-branch PMOS mirror | (I0 + I_s)/2 each |
| MPXC | pmos | 20/1 | 8 | Z cascode, p side | I0 + I_s |
| MNXIA, MNXIB, MNXOA, MNXOB | nmos | 5.2/4 each | 4 | X-branch NMOS mirror | (I0 + I_s)/2 each |
| MNXC | nmos | 9.2/1 | 8 | Z cascode, n side | I0 + I_s |
| MNB, MNS, MNP | nmos | 10.8/2 | 8 | I0 diode, Y-branch sink, leg to PB | I0 |
| MNBC, MNPC | nmos | 9.2/1 | 8 | input diode cascode, leg cascode | I0 |
| MPB, MPS | pmos | 13.6/0.5 | 8 | PB diode, Y-branch source | I0 |
| MNIR, MNIS | nmos | 4/8 | 4 | I_s diode, I_s sink at PD | I_s |
| MNIP | nmos | 2/8 | 2 | leg to PI | I_s/2 |
| MNIRC, MNISC, MNIPC | nmos | 4.6/1, 4.6/1, 2.3/1 | 4, 4, 2 | cascodes of the I_s legs | I_s, I_s, I_s/2 |
| MPIR, MPIS | pmos | 4/4, 8/4 | 1, 2 | PI diode, I_s source at ND | I_s/2, I_s |
| MPISC | pmos | 10/1 | 4 | cascode of MPIS | I_s |
| MNCB, MNCI | nmos | 1.35/2, 0.5/8 | 1 | VBP stack sinks | I0/8, I_s/8 |
| MPCB, MPCI | pmos | 1.7/0.5, 1/4 | 1 | VBN stack sources | I0/8, I_s/8 |
| MPC1, MPC2 | pmos | 1.25/1.5, 2.5/1 | 1 | VBP stack | (I0 + I_s)/8 |
| MNC1, MNC2 | nmos | 1.3/4, 1.15/1 | 1 | VBN stack | (I0 + I_s)/8 |
| CFF | cap_cmim | 15.1 × 15.1 | | feedforward from Z to FF0, 342 fF | |
| RFF1, RFF2, RFF3, RFF4 | rppd | 0.5/24.34 each | | R_FF from FF0 to Y, 50 kΩ in all | |

The layout places the rppd segments in a strip beside the capacitor and covers 8,496.8 um² (cccii.area_um2 of `signoff run signoff/cccii.toml`).

## Hand calculation

The square-law figures are those of the tt process file (data/gmid/process.tcl, from `make characterize`): µn Cox = 113 uA/V², µp Cox = 28.58 uA/V² and η3 = gmb/gm = 0.189 for M3 at V_SB = 1.4 V, with U_T = 25.85 mV and a slope factor n = 1.3 at 27 °C. Simulated figures are from `signoff sim signoff/cccii.toml BENCH --schematic` on the schematic at tt, 3.3 V and 27 °C unless a corner is named, run on the sizes above. Mismatch figures use the 30 fixed-seed samples of that command. `signoff run signoff/cccii.toml` measures the same rows on the extracted core, and its figure is given too where it differs from the schematic.

### Quad

The quad is sized for equal K on both sides.

K_n = µn Cox (W/L)_1,3 = 113 uA/V² × 7.2 = 813.6 uA/V²

K_p = µp Cox (W/L)_2,4 = 28.58 uA/V² × 28.4 = 811.7 uA/V²

### R_X

In square law each half has gm = √(2 K I0), and the n half gains the body effect.

R_X = 1 / (gm3 (1 + η3) + gm4)

| I0 | gm3 (1 + η3) | gm4 | R_X, hand | R_X, simulated | error of the hand figure |
|---|---|---|---|---|---|
| 16 uA | 191.9 uS | 161.2 uS | 2.833 kΩ | 3.257 kΩ | -13.0 % |
| 1.0 uA, square law | 48.0 uS | 40.3 uS | 11.33 kΩ | 20.11 kΩ | -43.6 % |
| 1.0 uA, moderate inversion | 26.2 uS | 20.1 uS | 21.61 kΩ | 20.11 kΩ | +7.5 % |

The simulated column is rx_high_kohm and rx_low_kohm of `signoff sim signoff/cccii.toml rx --schematic` at tt. Without the body effect the paper's formula (8 I0 K)^-1/2 gives 3.099 kΩ at 16 uA. Because the quad is unchanged, its square-law R_X at the previous top current of 23.5 uA is still 2.338 kΩ, which is the figure the unit tests hold.

At 1.0 uA the quad runs at an inversion coefficient IC = I0 / I_spec of 0.71, with I_spec = 2 n µCox U_T² W/L = 1.41 uA on both sides, so square law does not hold there. The moderate-inversion row uses gm = I0 / (n U_T) × 2 / (1 + √(1 + 4 IC)) and gm + gmb = n gm for M3. At 16 uA the quad is at IC = 11.3, close enough to strong inversion for square law, which reads R_X 13 % low there.

The hand ratio R_X(1.0 uA) / R_X(16 uA) is 21.61 / 2.833 = 7.63. The same rx run gives 6.17 at tt and 5.70 at ff_cold, the least of its four corners, against a budget of at least 5. The hand ratio is high because its numerator is 7.5 % high and its denominator 13.0 % low.

### Alpha

The systematic part of alpha is set by the drain voltages of the mirrors. The VBP and VBN stacks copy the mirror input and the cascode at 1/8 of their current and width, so each mirror output runs at the drain voltage of its input and the hand figure is alpha = 1. `bin/cisizer check` gives 0.9965 at 1.0 uA and 0.9960 at 16 uA at tt without mismatch (build/check/results.tcl).

The random part comes from the mirrors. For a mirror pair with σ(ΔV_T) = A_VT √2 / √(WL) per device pair, the small-signal gain error is σ(a) ≈ σ(ΔV_T) (gm / I) / 2. alpha averages the two mirrors, so σ(α) ≈ ½ √(σ(a_p)² + σ(a_n)²). At code 0 both mirrors carry I0 + I_s = 6 uA.

| Mirror | W/L, A and B together | IC | gm/I | σ(ΔV_T) | σ(a) |
|---|---|---|---|---|---|
| PMOS | 10.0/1.5 | 18.1 | 6.2 /V | 1.64 mV | 0.51 % |
| NMOS | 10.4/4 | 11.8 | 7.5 /V | 1.54 mV | 0.58 % |

σ(ΔV_T) takes A_VT as 4.5 mV um for the PMOS and 7.0 mV um for the NMOS. The hand figure is σ(α) = 0.39 %, so alpha lies within 1 ± 0.012 at 3 sigma. `signoff sim signoff/cccii.toml alpha --schematic` gives σ(α) = 0.43 % at 1.0 uA and 0.26 % at 16 uA over 30 samples, and a 3-sigma range of 0.985 to 1.010 at 1.0 uA. The signoff run gives 0.978 to 1.012 at 1.0 uA on the extracted core. The budget is 0.96 to 1.04.

### DC current at Z

A mismatch between the two mirrors multiplies the whole mirror current, I0 + I_s, and leaves a DC current at Z with X unloaded. In the grounded inductor the first block cancels it with an offset of I_Zdc R_X1 at its input, which then pulls a current through the 10 kΩ drive out of the second block's X. The current mismatch of a mirror is ε = σ(ΔV_T) gm / I, which gives 1.02 % for the PMOS mirror and 1.15 % for the NMOS mirror at 6 uA. The I_s path adds the mismatch of MNIS against MPIS, about 1.5 % of I_s.

σ(I_Zdc) = √(((I0 + I_s) ε_p)² + ((I0 + I_s) ε_n)² + (0.015 I_s)²) = √(0.061² + 0.069² + 0.075²) uA = 0.119 uA

At code 0 this is 0.36 I0 at 3 sigma. `signoff sim signoff/cccii.toml offset --schematic` gives σ = 0.11 I0 and a 3-sigma range of -0.32 to +0.35 I0 at 1.0 uA, against the budget of ±0.5 I0. The signoff run gives -0.43 to +0.31 I0 on the extracted core, nearer the limit. The NMOS mirror runs at L = 4 um for this row, and a larger I_s would help alpha but raise this figure.

### Headroom at 3.0 V, ss, -40 °C

The hand figures take V_GS1 = 1.25 V and V_SG2 = 0.95 V from the plan, which gives V_GS1 for the previous top current of 23.5 uA. Both fall with I0, so the first two rows are lower bounds at 16 uA. For the mirror inputs they take V_T = 0.7 V plus the square-law overdrive at I0 + I_s = 21 uA with the tt µCox (0.47 V for the PMOS mirror, 0.38 V for the NMOS mirror). The simulated figures are from `signoff sim signoff/cccii.toml headroom --schematic` at 16 uA and the corner ss_cold of the core's budget.

| Device | Drain-source voltage | Hand | Simulated |
|---|---|---|---|
| MPS | VDD - VCM - V_GS1 = 3.0 - 1.40 - 1.25 | 0.35 V | 0.402 V |
| MNS | VCM - V_SG2 = 1.40 - 0.95 | 0.45 V | 0.507 V |
| M3 | VDD - V_SG,PXI - VCM = 3.0 - 1.17 - 1.40 | 0.43 V | 0.451 V |
| M4 | VCM - V_GS,NXI = 1.40 - 1.08 | 0.32 V | 0.329 V |
| MNXC | VCM - V_GS,NXI | 0.32 V | 0.321 V |
| MPXC | VDD - V_SG,PXI - VCM | 0.43 V | 0.436 V |

The budget asks at least 0.3 V, and MNXC sets the row. The size step lists its three tightest devices over every corner (`bin/cisizer size`), and puts M4 and MNXC at ss_hot and 16 uA with V_DS,sat of 0.208 V and 0.252 V. The headroom run gives them 0.354 V and 0.349 V there.

### Supply at I0 = 16 uA

| Branch | Current |
|---|---|
| leg from MNP into the PB diode | I0 = 16 uA |
| Y branch, MPS through M1 and M2 to MNS | I0 = 16 uA |
| X branch, PMOS mirror input at I0 + I_s and MPIS at I_s | I0 + 2 I_s = 26 uA |
| Z, PMOS mirror output | I0 + I_s = 21 uA |
| PI diode | I_s/2 = 2.5 uA |
| VBP stack | (I0 + I_s)/8 = 2.62 uA |
| VBN stack, from MPCB and MPCI | (I0 + I_s)/8 = 2.62 uA |
| Total | 86.75 uA |

This is the table that `bin/cisizer size` prints. The input currents at IB and IS come from the bench and are not counted. `signoff sim signoff/cccii.toml supply --schematic` gives 85.7 uA at tt, 83.5 uA at ss_hot, 88.2 uA at ff_cold and 82.0 uA at ss_cold, against a budget of 130 uA.

## Phase

Without compensation, the phase of I_Z / V_Y moves by 1.24 degrees from 10 kHz to 500 kHz at 1.0 uA and ss_hot on the schematic, against a budget of 1 degree (`tclsh scripts/phase_without_cff.tcl`, which runs the built phase bench once with and once without XCFF, and so with R_FF left open at FF0). At 1.0 uA the quad gate nodes G1 and G2 run at gm of 20 uS to 30 uS, and the mirror gate nodes PD and ND carry I0 + I_s. The pole list of `bin/cisizer size` puts ND lowest, at 27.7 MHz at code 0 and ss_hot, so the mirrors set most of the lag. The mirrors are kept large for alpha and for the DC current at Z, so their lag is paid for with a lead.

The feedforward branch adds a current V_Y jωC_FF / (1 + jωR_FF C_FF) to the output, whose main part is V_Y / R_X. Its phase lead is

φ_FF = ω C_FF R_X / (1 + (ω R_FF C_FF)²)

At 500 kHz, ω R_FF C_FF is 0.054, so R_FF takes 0.3 % off the lead, and the branch is a capacitor for the core. With C_FF = 342 fF and R_X = 26.4 kΩ (1.0 uA, ss_hot, from the rx run) the lead is 1.62 degrees at 500 kHz and 0.03 degrees at 10 kHz. At ss_hot the cap_wcs models put the MIM 10 % above its nominal value, which the table below includes. For the lag, the hand figure is 360° f τ over the same band, with the core delay τ of the size step's pole list (5.53 ns at code 0 and 2.58 ns at code 15, ss_hot).

| I0 at ss_hot | Lag without the branch, hand | Simulated | Lead of the branch, hand | Simulated | Net, hand | Net, simulated |
|---|---|---|---|---|---|---|
| 1.0 uA | 0.98° | 1.24° | 1.75° | 1.79° | 0.77° lead | 0.55° lead |
| 16 uA | 0.46° | 0.56° | 0.27° | 0.28° | 0.18° lag | 0.27° lag |

The simulated figures are the phase change from 10 kHz to 500 kHz on the schematic, from the deck of `signoff sim signoff/cccii.toml phase --schematic --corner ss_hot` run with ngspice on the cell as built and on the cell without XCFF and RFF1 to RFF4. The net column is the phase row, which the phase run gives as 0.548 degrees at 1.0 uA and 0.275 degrees at 16 uA. The same deck with RFF1 to RFF4 shorted gives 0.558 degrees at 1.0 uA, so R_FF costs 0.01 degrees of lead at the worst point.

The lead falls with R_X, 6.4 times from 1.0 uA to 16 uA at ss_hot, but the lag falls only 2.2 times because the mirror nodes carry I_s as well. The branch therefore leads at code 0 and leaves a lag at code 15, and both stay well inside 1 degree. The worst point over the four corners and both biases is 0.548 degrees at 1.0 uA and ss_hot (`signoff sim signoff/cccii.toml phase --schematic`). The lead does not act on the path from X to Z, so alpha and the output resistance keep their values.

Extraction adds wiring capacitance to G1, G2, PD and ND and so adds lag. Run on the extracted netlist of the signoff run with the capacitor and the rppd segments taken out, the same deck moves by 1.41 degrees at 1.0 uA and ss_hot, against 1.24 degrees on the schematic. Because the schematic leads at code 0, the extracted figure there is smaller, and the signoff run gives 0.391 degrees at 1.0 uA and ss_hot, its worst point, and 0.334 degrees at 16 uA. The signed-off figure is the extracted one.

In the grounded inductor, each block's feedforward branch runs from its Z to its Y, so the input node sees two of them (once from Y1 and once from Z2). Above 9.3 MHz each branch looks like R_FF rather than C_FF, and the next section gives its effect on the inductor at code 15.

## Runs outside CI

These runs are not part of CI. They were made on the extracted netlist of `signoff run signoff/cccii.toml` (SIGNOFF PASS) for the present core, at 1.0 uA and 16 uA.

The crossing corners of the plan were run with `tclsh scripts/crossings.tcl`, which runs every bench without mismatch at tt, ff at 3.0 V and 125 °C, ss at 3.0 V and 125 °C with res and cap bcs, and ff at 3.6 V and -40 °C with res and cap wcs. The script ends with `crossings: PASS` only when every bench printed at least one row, every row was met, and no row line was unread. The crossing of ss at 3.0 V and -40 °C is a corner of the core's budget (ss_cold) and runs in CI. Every row held, and the script ended with `crossings: PASS`.

| Row | Worst crossing | Figure | Limit |
|---|---|---|---|
| rx_ratio | ff_cold_wcs | 5.70 | at least 5 |
| zout | ss_hot_bcs, 16 uA | 72.1 MΩ | at least 15 MΩ |
| phase | ss_hot_bcs, 16 uA | 0.385 degrees | at most 1 degree |
| supply | ff_cold_wcs, 16 uA | 88.2 uA | at most 130 uA |
| headroom | ss_hot_bcs, 16 uA | 0.349 V | at least 0.3 V |

The mismatch rows were run with 300 samples at tt by `signoff sim signoff/cccii.toml alpha --samples 300` and `signoff sim signoff/cccii.toml offset --samples 300`.

| Row | Bias | σ | Range of the 300 samples |
|---|---|---|---|
| alpha | 1.0 uA | 0.54 % | 0.980 to 1.013 |
| alpha | 16 uA | 0.31 % | 0.987 to 1.005 |
| offset | 1.0 uA | 2.28 mV | -5.79 mV to 7.23 mV |
| offset | 16 uA | 2.29 mV | -6.01 mV to 6.98 mV |
| zdc | 1.0 uA | 0.121 I0 | -0.331 I0 to 0.291 I0 |
| zdc | 16 uA | 0.014 I0 | -0.042 I0 to 0.035 I0 |

The worst 3-sigma bound of each row over both biases is 0.980 for alpha (limit 0.96 to 1.04), 7.43 mV for the offset (limit ±12 mV) and -0.379 I0 for zdc (limit ±0.5 I0), each at 1.0 uA.

### Wire resistance

signoff/cccii.toml keeps signoff's default extraction, parasitics = "c", which gives the wiring capacitance only. One run with parasitics = "rc" added, `make all` and `signoff run signoff/cccii.toml` in a copy of the project, gave SIGNOFF PASS with every row within 2 % of the signed-off figure (worst cases over the four corners, both biases and 30 mismatch samples, as in the datasheet):

| Row | Limit | C | RC | Worst at |
|---|---|---|---|---|
| rx_ratio | at least 5 | 5.697 | 5.657 | ff_cold |
| offset, 3 sigma | ±12 mV | 6.666 mV | 6.672 mV | tt, 1.0 uA |
| alpha, 3 sigma | 0.96 to 1.04 | 0.97841 | 0.97844 | tt, 1.0 uA |
| zout | at least 15 MΩ | 72.13 MΩ | 70.84 MΩ | ss_hot, 16 uA |
| phase | at most 1 degree | 0.391 | 0.390 | ss_hot, 1.0 uA |
| supply | at most 130 uA | 88.20 uA | 88.26 uA | ff_cold, 16 uA |
| zdc, 3 sigma | ±0.5 I0 | -0.429 I0 | -0.428 I0 | tt, 1.0 uA |
| headroom | at least 0.3 V | 0.3213 V | 0.3198 V | ss_cold, 16 uA |

The headroom row loses 1.5 mV of its 21 mV margin to the drop along the 0.4 um supply trunks. The balanced buffer, whose W- gain error moved by 0.86 points with 0.4 um supply trunks and by 0.42 points with 2.8 um ones, is signed off with "rc" (balanced buffer design note, section Wire resistance).

## Grounded inductor

Two cores, two buffers and one 8 pF cap_cmim make the grounded inductor, driven from VCM through 10 kΩ: the input drives Y1, Z1 carries C and feeds buffer 1, W- of buffer 1 drives Y2, and Z2 returns to the input. X1 and X2 sit on VCM, which carries the inductor's whole current, so VCM must come from a source whose impedance is far below the inductor's own at the top code and the lowest frequency. Every bench holds it with an ideal 1.40 V source. L = (C + C_FF) R_X1 R_X2. The inductor must hold its phase within 87 to 93 degrees from 50 kHz to 500 kHz and settle after a kick at codes 0 and 15, and the tool refuses a design whose predicted code-0 phase leaves 88 to 92 degrees or whose largest stable drive at code 15 is under 12.5 kΩ. The project's goal for the drive is 15 kΩ at every lock corner.

Three quantities set both rows: C_FF, R_FF in series with it, and the W- transconductance, which sets the W- pole inside the inductor. C_FF centres the code-0 phase, because its loss term C_FF / (C' R_X2) lags by about ω C_FF R_X1 and cancels the lead of the loop's delays. Above 1 / (R_FF C_FF) each CFF branch becomes a resistor of R_FF to a node that is nearly grounded at those frequencies (Z1 behind 8 pF, and W-), and damps the input node where code 15 rings. A bare CFF leaves it undamped.

### Attempts

Each attempt ran two cores sized at the 1.0 uA step with the given branch and two buffers, with ideal bias currents and no mismatch, at codes 0, 8 and 15 at every lock corner: the phase (worst over 50 kHz to 500 kHz) and L at 100 kHz, and a kick of 1 uA for 100 ns at codes 0 and 15 with drives of 10, 12.5, 15 and 22 kΩ at code 15. Every attempt ran from scripts/inductor_attempts (see its README) with `python3 study.py NAME --cff SIDE --rff-l LENGTH --rff-w 0.5 --buffer bobuf_wnMHZ --sweep-rs 10,12.5,15,22`, and `./reproduce.sh` reruns attempt A1. CFF is given as the side of its MIM, R_FF as its typical value, W- as the bandwidth into 0.7 pF that the buffer is sized for. The phase columns are tt / ss_hot / ff_cold.

| # | CFF | R_FF | W- | Phase, code 0 (deg) | Phase, code 15 (deg) | Largest stable drive, code 15 (kΩ) |
|---|---|---|---|---|---|---|
| A1 | 15 um | 50 kΩ | 30 MHz | 91.13 / 91.04 / 91.23 | 91.12 / 91.36 / 90.96 | 20 / ≥22 / 15 |
| A2 | 15 um | none | 30 MHz | 91.31 / 91.34 / 91.34 | 91.24 / 91.50 / 91.06 | 10 / 15 / under 10 |
| A3 | 18 um | 50 kΩ | 30 MHz | 90.54 / 90.18 / 90.83 | 91.06 / 91.29 / 90.91 | ≥22 / ≥22 / 15 |
| A4 | 15 um | 100 kΩ | 30 MHz | 90.96 / 90.75 / 91.11 | 91.01 / 91.22 / 90.87 | 20 / ≥22 / 15 |
| A5 | 15 um | 25 kΩ | 30 MHz | 91.22 / 91.19 / 91.28 | 91.18 / 91.43 / 91.01 | 17.5 / ≥22 / 12.5 |
| A6 | 15 um | 50 kΩ | 20 MHz | 91.35 / 91.36 / 91.39 | 91.34 / 91.66 / 91.13 | 15 / ≥22 / 12.5 |
| A7 | 20 um | 50 kΩ | 30 MHz | 90.09 / 89.29 / 90.49 | 90.98 / 91.21 / 90.84 | ≥22 / ≥22 / 15 |
| A8 | 18 um | 100 kΩ | 30 MHz | 90.21 / 89.53 / 90.59 | 90.82 / 91.00 / 90.72 | 20 / ≥22 / 15 |
| A9 | 18 um | 50 kΩ | 25 MHz | 90.65 / 90.31 / 90.91 | 91.17 / 91.45 / 90.99 | 20 / ≥22 / 15 |
| A10 | 20 um | 25 kΩ | 30 MHz | 90.31 / 89.77 / 90.67 | 91.16 / 91.43 / 90.99 | ≥22 / ≥22 / 17 |
| A11 | 22 um | 25 kΩ | 30 MHz | 89.83 / 88.98 / 90.35 | 91.13 / 91.41 / 90.96 | ≥22 / ≥22 / 17.5 |

The worst phase of every attempt is at code 8, up to 91.86 degrees (A6), which the lock's row does not judge. A10 centres the code-0 phase best and holds 17 kΩ at ff_cold, but its 600 fF of C_FF over-compensates the core's own phase: with `feedforward {c_ff 600 r_kohm 25}` in the specification, `make all` and `signoff run signoff/cccii.toml` gave 1.74 degrees at ss_hot and 1.0 uA against the phase row's 1 degree. The core's row therefore bounds C_FF near 400 fF, and A3, A7, A8, A10 and A11 are out. Of the others, A1 and A4 hold 15 kΩ at every corner, and A1 is chosen for its shorter resistor (four rppd segments of 0.5/24.34 um against eight). The specification holds `feedforward {c_ff 340 r_kohm 50}` and `wn_inductor {mhz 30 load_pf 0.7}`, and the tool sizes CFF as a 15.1 um MIM (342 fF) and R_FF as four 12.5 kΩ segments.

### The design as sized

`tclsh scripts/inductor_study.tcl` runs the built inductor decks of `bin/cisizer bench` on the sized netlists at every lock corner. It gave:

| Corner | Phase at code 0, 50 / 500 kHz (deg) | Phase at code 15, 50 / 500 kHz (deg) | L at 100 kHz, codes 0 / 15 (uH) | Settles at code 15 with |
|---|---|---|---|---|
| tt | 90.06 / 91.11 | 89.91 / 91.12 | 3592 / 96.2 | 10, 12.5 and 15 kΩ, not 22 kΩ |
| ss_hot | 90.07 / 91.01 | 89.85 / 91.36 | 6705 / 174 | 10, 12.5, 15 and 22 kΩ |
| ff_cold | 90.06 / 91.21 | 89.88 / 90.96 | 2015 / 62.3 | 10, 12.5 and 15 kΩ, not 22 kΩ |

Z1 stays within 11 mV of VCM in every run, and code 0 settles with 10 kΩ at every corner.

### Prediction of the phase and the drive

`bin/cisizer size` predicts both figures from its model of the input admittance (cisizer user guide, section Sizing). With the two-stage W- of the balanced buffer it predicts 90.26 degrees at 500 kHz, code 0 and ss_hot, against 90.55 degrees simulated (`make check`), and a largest stable drive at code 15 of 20.4 kΩ (tt), 30.9 kΩ (ss_hot) and 14.7 kΩ (ff_cold). These are schematic figures. With all three cells extracted (two blocks of extracted cccii, bobuf and dac4 with one 8 pF cap_cmim from Z1 to VSS), the settle row's kick at code 15 and ff_cold decays with a 10 kΩ drive and rings with 12.5 kΩ. That kick ran outside the project, and no script in the project runs the inductor with extracted cores; the model and `scripts/bobuf_dda/kick.sh` take schematic cores. `tclsh scripts/inductor_study.tcl 1` on the schematic settled at code 15 with 15 kΩ at every lock corner and with 22 kΩ at tt and ss_hot, and rang with 22 kΩ at ff_cold, with the phase within 89.82 to 91.13 degrees over codes 0, 8 and 15. The class-A buffer before it gave 90.97 degrees predicted and 91.01 simulated, and drives of 19.9, 25.1 and 15.9 kΩ. With the 600 fF of A10 the phase error grew to -0.40 degrees (89.37 predicted, 89.77 simulated, `make check` with the class-A buffer), so the model overstates the lag of a larger C_FF. The first-order figure L / τ of the plan, with τ the sum of the delays, gives only 8.9 kΩ at ff_cold, because it leaves out the damping of the CFF branches.

A hand calculation at code 15 and ff_cold checks the order of both figures. The tables give R_X = 2.746 kΩ, so L = (C + C_FF) R_X² = (7.2 pF + 0.308 pF) × 2.746² kΩ² = 56.6 uH with the MIMs 10 % low at cap bcs. The loop's delay is τ = 2 × 1.91 ns for the cores plus 1 / (2π × 60.5 MHz) = 2.63 ns for W-, 6.45 ns, so the input node carries a conductance of -τ / L = -114 uS, and each CFF branch adds 1 / R_FF = 20 uS above 10 MHz, 40 uS for both. The net -74 uS holds with any drive under 1 / 74 uS = 13.5 kΩ, against 14.7 kΩ from the model, which keeps the poles apart and the frequency dependence of both terms, and 15 to 22 kΩ simulated. At code 0 and ss_hot the phase at 500 kHz is 90 + ω τ - ω C_FF R_X1 in degrees, with τ = 14.85 ns and C_FF R_X1 = 0.376 pF × 26.59 kΩ = 10.0 ns, which gives 90 + 180/π × 2π × 500 kHz × 4.85 ns = 90.87 degrees, against 90.26 degrees from the model and 90.55 degrees simulated. The W- delay of the two-stage loop is not a single pole, which is why the hand figure lies further off than with the class-A buffer.
