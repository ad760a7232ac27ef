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
| IB | I0 input, 1.0 uA to 23.5 uA, flowing into the pin |
| IS | I_s input, 5 uA, flowing into the pin |

The input loop works as follows. MPS pushes I0 into the diode M1 and MNS pulls I0 out of the diode M2, so Y carries no current at balance. M3 and M4 repeat the gate voltages of M1 and M2 at X. The drain current of M3 enters the PMOS mirror MPXI/MPXO, and the drain current of M4 enters the NMOS mirror MNXI/MNXO. Both mirror outputs reach Z through cascodes (MPXC, MNXC), so i_Z = i_X.

The standing current keeps the mirrors out of weak inversion at low I0. MNIS pulls I_s out of the PMOS mirror input, and MPIS pushes I_s into the NMOS mirror input, each through a cascode. Both mirrors then carry I0 + I_s, and the two copies of I_s cancel at Z, so no removal source is needed there. The cascode gates VBP and VBN come from diode stacks that run at (I0 + I_s)/8 in devices of 1/8 width, so the mirror outputs see the drain voltage of their inputs at every code.

A MIM capacitor CFF from Y to Z gives the output a phase lead that cancels the lag of the internal nodes (see Phase below).

The cascodes of the reference legs (MNBC, MNPC, MNIRC, MNISC, MNIPC) take their gates from the upper input diodes, not from VBN. VBN is fed from PB and PI, and a first version that biased these cascodes from VBN had a second operating point with no current in the loop. The R_X bench found it at ss, 3.0 V and -40 °C with X open.

## Devices

The transistors are sg13_hv_nmos or sg13_hv_pmos and the capacitor is a cap_cmim. W is the total width of one instance, and ng is its number of fingers. Currents are at I0 = 23.5 uA and I_s = 5 uA. The table is that of build/sizes.tcl as written by `bin/cisizer size -spec spec/cccfoa.spec`.

| Devices | Type | W/L (um) | ng | Role | Current |
|---|---|---|---|---|---|
| M1A, M1B, M3A, M3B | nmos | 3.6/1 each | 1 | translinear quad, n side | I0/2 each |
| M2A, M2B, M4A, M4B | pmos | 7.1/0.5 each | 2 | translinear quad, p side, bulk on source | I0/2 each |
| MPXIA, MPXIB, MPXOA, MPXOB | pmos | 6.8/1.5 each | 4 | X-branch PMOS mirror | (I0 + I_s)/2 each |
| MPXC | pmos | 27.2/1 | 8 | Z cascode, p side | I0 + I_s |
| MNXIA, MNXIB, MNXOA, MNXOB | nmos | 7.0/4 each | 4 | X-branch NMOS mirror | (I0 + I_s)/2 each |
| MNXC | nmos | 12.8/1 | 8 | Z cascode, n side | I0 + I_s |
| MNB, MNS, MNP | nmos | 16/2 | 8 | I0 diode, Y-branch sink, leg to PB | I0 |
| MNBC, MNPC | nmos | 12.8/1 | 8 | input diode cascode, leg cascode | I0 |
| MPB, MPS | pmos | 20/0.5 | 8 | PB diode, Y-branch source | I0 |
| MNIR, MNIS | nmos | 4/8 | 4 | I_s diode, I_s sink at PD | I_s |
| MNIP | nmos | 2/8 | 2 | leg to PI | I_s/2 |
| MNIRC, MNISC, MNIPC | nmos | 6.4/1, 6.4/1, 3.2/1 | 4, 4, 2 | cascodes of the I_s legs | I_s, I_s, I_s/2 |
| MPIR, MPIS | pmos | 4/4, 8/4 | 1, 2 | PI diode, I_s source at ND | I_s/2, I_s |
| MPISC | pmos | 13.6/1 | 4 | cascode of MPIS | I_s |
| MNCB, MNCI | nmos | 2/2, 0.5/8 | 1 | VBP stack sinks | I0/8, I_s/8 |
| MPCB, MPCI | pmos | 2.5/0.5, 1/4 | 1 | VBN stack sources | I0/8, I_s/8 |
| MPC1, MPC2 | pmos | 1.7/1.5, 3.4/1 | 1 | VBP stack | (I0 + I_s)/8 |
| MNC1, MNC2 | nmos | 1.75/4, 1.6/1 | 1 | VBN stack | (I0 + I_s)/8 |
| CFF | cap_cmim | 15 × 15 | | feedforward from Y to Z, about 340 fF | |

## Hand calculation

The square-law figures are those of the tt process file (data/gmid/process.tcl, from `make characterize`): µn Cox = 113 uA/V², µp Cox = 28.58 uA/V² and η3 = gmb/gm = 0.189 for M3 at V_SB = 1.4 V, with U_T = 25.85 mV and a slope factor n = 1.3 at 27 °C. Simulated figures are from `signoff sim signoff/cccii.toml BENCH --schematic` on the schematic at tt, 3.3 V and 27 °C unless a corner is named, run on the sizes above. Mismatch figures use the 30 fixed-seed samples of that command.

### Quad

The quad is sized for equal K on both sides.

K_n = µn Cox (W/L)_1,3 = 113 uA/V² × 7.2 = 813.6 uA/V²

K_p = µp Cox (W/L)_2,4 = 28.58 uA/V² × 28.4 = 811.7 uA/V²

### R_X

In square law each half has gm = √(2 K I0), and the n half gains the body effect.

R_X = 1 / (gm3 (1 + η3) + gm4)

| I0 | gm3 (1 + η3) | gm4 | R_X, hand | R_X, simulated | error of the hand figure |
|---|---|---|---|---|---|
| 23.5 uA | 232.5 uS | 195.3 uS | 2.338 kΩ | 2.604 kΩ | -10.2 % |
| 1.0 uA, square law | 48.0 uS | 40.3 uS | 11.33 kΩ | 20.00 kΩ | -43 % |
| 1.0 uA, moderate inversion | 26.2 uS | 20.1 uS | 21.61 kΩ | 20.00 kΩ | +8.0 % |

The simulated column is rx_high_kohm and rx_low_kohm of `signoff sim signoff/cccii.toml rx --schematic` at tt. Without the body effect the paper's formula (8 I0 K)^-1/2 gives 2.557 kΩ at 23.5 uA.

At 1.0 uA the quad runs at an inversion coefficient IC = I0 / I_spec of 0.71, with I_spec = 2 n µCox U_T² W/L = 1.41 uA on both sides, so square law does not hold there. The moderate-inversion row uses gm = I0 / (n U_T) × 2 / (1 + √(1 + 4 IC)) and gm + gmb = n gm for M3. At 23.5 uA the quad is at IC = 16.6, where square law applies.

The hand ratio R_X(1.0 uA) / R_X(23.5 uA) is 21.61 / 2.338 = 9.2. The same rx run gives 7.68 at tt and 7.08 at ff_cold, against a budget of at least 5.

### Alpha

The systematic part of alpha is set by the drain voltages of the mirrors. The VBP and VBN stacks copy the mirror input and the cascode at 1/8 of their current and width, so each mirror output runs at the drain voltage of its input and the hand figure is alpha = 1. `bin/cisizer check` gives 0.9968 at 1.0 uA and 0.9962 at 23.5 uA at tt without mismatch (build/check/results.tcl).

The random part comes from the mirrors. For a mirror pair with σ(ΔV_T) = A_VT √2 / √(WL) per device pair, the small-signal gain error is σ(a) ≈ σ(ΔV_T) (gm / I) / 2. alpha averages the two mirrors, so σ(α) ≈ ½ √(σ(a_p)² + σ(a_n)²). At code 0 both mirrors carry I0 + I_s = 6 uA.

| Mirror | W/L per device | IC | gm/I | σ(ΔV_T) | σ(a) |
|---|---|---|---|---|---|
| PMOS | 13.6/1.5 | 13.3 | 7.1 /V | 1.41 mV | 0.50 % |
| NMOS | 14.0/4 | 8.7 | 8.5 /V | 1.32 mV | 0.56 % |

σ(ΔV_T) takes A_VT as 4.5 mV um for the PMOS and 7.0 mV um for the NMOS. The hand figure is σ(α) = 0.38 %, so alpha lies within 1 ± 0.011 at 3 sigma. `signoff sim signoff/cccii.toml alpha --schematic` gives σ(α) = 0.42 % at 1.0 uA and 0.23 % at 23.5 uA over 30 samples, and a 3-sigma range of 0.985 to 1.010 at 1.0 uA. The budget is 0.96 to 1.04.

### DC current at Z

A mismatch between the two mirrors multiplies the whole mirror current, I0 + I_s, and leaves a DC current at Z with X unloaded. In the grounded inductor the first block cancels it with an offset of I_Zdc R_X1 at its input, which then pulls a current through the 10 kΩ drive out of the second block's X. The current mismatch of a mirror is ε = σ(ΔV_T) gm / I, which gives 1.00 % for the PMOS mirror and 1.12 % for the NMOS mirror at 6 uA. The I_s path adds the mismatch of MNIS against MPIS, about 1.5 % of I_s.

σ(I_Zdc) = √(((I0 + I_s) ε_p)² + ((I0 + I_s) ε_n)² + (0.015 I_s)²) = √(0.060² + 0.067² + 0.075²) uA = 0.117 uA

At code 0 this is 0.35 I0 at 3 sigma. `signoff sim signoff/cccii.toml offset --schematic` gives σ = 0.11 I0 and a 3-sigma range of -0.32 to +0.34 I0 at 1.0 uA, against the budget of ±0.5 I0. The NMOS mirror runs at L = 4 um for this row, and a larger I_s would help alpha but raise this figure.

### Headroom at 3.0 V, ss, -40 °C

The hand figures take V_GS1 = 1.25 V and V_SG2 = 0.95 V from the plan, and V_T = 0.7 V plus the square-law overdrive for the mirror inputs at I0 + I_s = 28.5 uA (0.48 V for the PMOS mirror, 0.37 V for the NMOS mirror). The simulated figures are from `signoff sim signoff/cccii.toml headroom --schematic` at the corner ss_cold of the core's budget.

| Device | Drain-source voltage | Hand | Simulated |
|---|---|---|---|
| MPS | VDD - VCM - V_GS1 = 3.0 - 1.40 - 1.25 | 0.35 V | 0.361 V |
| MNS | VCM - V_SG2 = 1.40 - 0.95 | 0.45 V | 0.467 V |
| M3 | VDD - V_SG,PXI - VCM = 3.0 - 1.18 - 1.40 | 0.42 V | 0.448 V |
| M4 | VCM - V_GS,NXI = 1.40 - 1.07 | 0.33 V | 0.330 V |
| MNXC | VCM - V_GS,NXI | 0.33 V | 0.322 V |
| MPXC | VDD - V_SG,PXI - VCM | 0.42 V | 0.431 V |

Each is above the device's overdrive (about 0.2 V for MPS, MNS, M3, M4 and MNXC, and 0.3 V for MPXC).

### Supply at I0 = 23.5 uA

| Branch | Current |
|---|---|
| leg from MNP into the PB diode | I0 = 23.5 uA |
| Y branch, MPS through M1 and M2 to MNS | I0 = 23.5 uA |
| X branch, PMOS mirror input at I0 + I_s and MPIS at I_s | I0 + 2 I_s = 33.5 uA |
| Z, PMOS mirror output | I0 + I_s = 28.5 uA |
| PI diode | I_s/2 = 2.5 uA |
| VBP stack | (I0 + I_s)/8 = 3.56 uA |
| VBN stack, from MPCB and MPCI | (I0 + I_s)/8 = 3.56 uA |
| Total | 118.6 uA |

This is the table that `bin/cisizer size` prints. The input currents at IB and IS come from the bench and are not counted. `signoff sim signoff/cccii.toml supply --schematic` gives 116.8 uA at tt, 113.4 uA at ss_hot, 120.2 uA at ff_cold and 111.6 uA at ss_cold, against a budget of 130 uA.

## Phase

Without compensation, the phase of I_Z / V_Y moves by 1.41 degrees from 10 kHz to 500 kHz at 1.0 uA and ss_hot on the schematic, against a budget of 1 degree (`tclsh scripts/phase_without_cff.tcl`, which runs the built phase bench once with and once without XCFF). At 1.0 uA the quad gate nodes G1 and G2 run at gm of 20 uS to 40 uS and set about half of the lag, and the mirror gate nodes PD and ND, which carry I0 + I_s, set the rest. The mirrors are kept large for alpha and for the DC current at Z, so their lag is paid for with a lead.

The capacitor CFF from Y to Z adds a current jωC_FF V_Y to the output, whose main part is V_Y / R_X. Its phase lead is

φ_FF = ω C_FF R_X

which is 1.61 degrees at 500 kHz with C_FF = 340 fF and R_X = 26.3 kΩ (1.0 uA, ss_hot, from the rx run). The lag of the quad nodes also grows as C/gm, so lead and lag track each other over the codes and corners to first order. At 23.5 uA the lead falls to 0.2 degrees, where the lag is small too. With CFF the schematic moves by 0.35 degrees at worst (1.0 uA, ss_hot, `signoff sim signoff/cccii.toml phase --schematic`). The lead does not act on the path from X to Z, so alpha and the output resistance keep their values.

In the grounded inductor, CFF puts about 340 fF from each block's Y to its Z, so the input node sees it twice (once from Y1 and once from Z2). Extraction adds wiring capacitance to G1, G2, PD and ND, which shifts the balance towards lag, so the signed-off figure is the extracted one.

## Runs outside CI

These runs are on the extracted netlist that `make signoff` leaves for the current sizes, and they are not part of CI. The script ends with `crossings: PASS` only when every bench printed at least one row, every row was met, and no row line was unread.

The crossing corners of the plan were run with `tclsh scripts/crossings.tcl`, which runs every bench without mismatch at tt, ff at 3.0 V and 125 °C, ss at 3.0 V and 125 °C with res and cap bcs, and ff at 3.6 V and -40 °C with res and cap wcs. The crossing of ss at 3.0 V and -40 °C is a corner of the core's budget (ss_cold) and runs in CI. Every row held.

| Row | Worst crossing | Figure | Limit |
|---|---|---|---|
| rx_ratio | ff_cold_wcs | 7.08 | at least 5 |
| zout | ss_hot_bcs, 23.5 uA | 59.0 MΩ | at least 15 MΩ |
| phase | ss_hot_bcs, 23.5 uA | 0.39 degrees | at most 1 degree |
| supply | ff_cold_wcs, 23.5 uA | 120.2 uA | at most 130 uA |
| headroom | ss_hot_bcs, 23.5 uA | 0.349 V | at least 0.3 V |

The mismatch rows were run with 300 samples at tt by `signoff sim signoff/cccii.toml alpha --samples 300` and `signoff sim signoff/cccii.toml offset --samples 300`.

| Row | Bias | σ | Range of the 300 samples |
|---|---|---|---|
| alpha | 1.0 uA | 0.52 % | 0.983 to 1.009 |
| alpha | 23.5 uA | 0.26 % | 0.988 to 1.003 |
| offset | 1.0 uA | 2.51 mV | -5.86 mV to 8.61 mV |
| offset | 23.5 uA | 2.53 mV | -6.60 mV to 8.67 mV |
| zdc | 1.0 uA | 0.112 I0 | -0.312 I0 to 0.260 I0 |
| zdc | 23.5 uA | 0.010 I0 | -0.026 I0 to 0.024 I0 |

The worst 3-sigma bound of each row over both biases is 0.981 for alpha (limit 0.96 to 1.04), 8.44 mV for the offset (limit ±12 mV) and -0.337 I0 for zdc (limit ±0.5 I0), each at 1.0 uA.
