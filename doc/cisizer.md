# cisizer user guide

`bin/cisizer` is the sizing tool of the project. It reads a specification of the BO-CCCFOA and sweeps the kit's hv devices in ngspice to measure the device data that the sizing equations need. It runs with tclsh 8.6 and tcllib, and it finds its package in lib/ beside bin/, so you can call it from the project root without installing anything. PDK_ROOT must name the folder that holds the ihp-sg13g2 kit.

## Commands

| Command | What it does |
|---|---|
| `bin/cisizer spec [FILE]` | reads and checks a specification, then prints it in the form that it reads |
| `bin/cisizer characterize [-spec FILE] [-jobs N] [-out DIR]` | sweeps both hv devices at every corner and writes the gm/ID tables and the process file |
| `bin/cisizer size [-cell CELL] [-spec FILE] [-out DIR]` | sizes the cells and writes DIR/sizes.tcl and DIR/predictions.tcl |
| `bin/cisizer netlist [-cell CELL] [-spec FILE] [-sizes FILE] [-out DIR]` | writes each cell's schematic, DIR/cells/CELL.spice |
| `bin/cisizer bench [-cell CELL] [-spec FILE] [-sizes FILE] [-out DIR]` | writes each cell's ngspice benches, DIR/benches/CELL_*.sp |
| `bin/cisizer check [-cell CELL] [-spec FILE] [-sizes FILE] [-netlist FILE] [-benches DIR] [-predictions FILE] [-jobs N]` | simulates each schematic and holds the predictions against it |
| `bin/cisizer report [-cell CELL] [-spec FILE] [-predictions FILE] [-results FILE] [-signoff FILE] [-out FILE]` | writes each cell's datasheet with predicted, simulated and extracted figures |
| `make` | runs characterize when data/gmid/process.tcl is missing, then size, netlist, bench, check, report and the layout of every cell |
| `make characterize` | runs characterize on spec/cccfoa.spec into data/gmid |
| `make check-tables` | runs characterize into build/gmid and fails when any file differs from data/gmid |

The default specification is spec/cccfoa.spec, the default output folder of characterize is data/gmid and that of the other steps is build, and `-jobs` defaults to the number of cores that `nproc` reports. `make JOBS=2` passes `-jobs 2` to the check. Every error ends the command with exit status 1 and one line that starts with `cisizer:`.

The steps size, netlist, bench, check and report work on every cell that the specification names in its `cells` key, one after the other. With `-cell CELL` a step works on that cell only and leaves the files of the other cells as they are. An unknown cell is refused before anything is read or written:

```
cisizer: unknown cell 'nocell', expected one of: bobuf, cccii
```

The options that name one cell's file (`-netlist` of the check, `-signoff` and `-out` of the report) are accepted only when the step works on one cell. Without them the check reads build/cells/CELL.spice, and the report reads build/signoff/CELL/report.json and writes build/doc/datasheet_CELL.md.

## Specification

A specification is a list of keys and values, one key a line, with comments on lines that start with `#`. Nested values are written in braces. The file is read in a safe Tcl interpreter in which the keys are the only commands, so a specification cannot run anything. Every number is plain, with its unit in the key's name (`c_pf 8` is 8 pF), and suffixes such as `8p` are refused.

| Key | Contents |
|---|---|
| kit | the kit, which must be installed under PDK_ROOT |
| devices | the kit devices for the roles nmos, pmos and cap, each a subcircuit of the kit's ngspice models |
| vdd_v | nominal supply |
| cells | the cells that the tool sizes, for instance `{cccii bobuf}`, at least one, each a cell of a module (see Cells) and each named once |
| corners | one entry per lock corner: mos (tt, ss, ff, sf or fs), vdd_v, temp_c, res and cap (typ, wcs or bcs) |
| vcm_v | common-mode voltage of Y, X and Z |
| dac | bits (4), i_base_ua, i_lsb_ua, iref_ua (the reference current and the DAC's unit) and the reference pin, with I0 = i_base_ua + code × i_lsb_ua; every DAC current and I_s and ibuf_ua must be a whole number of units |
| i_s_ua | standing current of the CCCII+ mirrors |
| rx_high_code_kohm | R_X wanted at the highest code |
| feedforward | the core's feedforward branch from Z to Y: c_ff, the capacitance in fF, and r_kohm, the rppd resistor in series |
| buffer | the balanced buffer's ibuf_ua (the current pushed into IBUF, an even number of tail units), unit_ua (the tail unit) and bandwidths, one entry per row with mhz and load_pf, each named after the output it loads (wp, wn, or wp_ or wn_ and a word) |
| inductor | cap (the capacitor device), c_pf and drive_kohm |
| characterize | lengths_um, width_um, vds_v (a list), vsb_nmos_v, vsb_pmos_v, vgs_step_mv, fit_length_um and fit_overdrive_v |
| rows | the specification rows with figure, unit, min, max, samples, statistic, codes, stretch and cell, as the lock states them |

Every key must be present, except the options of a row, and no other key is accepted. This holds at the top level and inside devices, every corner, dac, feedforward, buffer, inductor, characterize and every row. A key given twice is refused at every level, and so is a corner or a row given twice, because a Tcl dict would otherwise keep the last copy without a word. You choose the names of the corners and the rows, but one corner must be named tt.

The reader runs for every command, before anything is written. An error ends the command and names the file, the key and what was expected, for example:

```
cisizer: spec/cccfoa.spec: corners.ff_cold.vdd_v: expected a supply in V from 3.0 to 3.6 (the kit's hv range), got '3.7'
```

### Values

Supplies must lie from 3.0 V to 3.6 V. The kit's model header gives 3.3 V as the largest V_DS of the hv devices, and the lock runs them at 3.0 V in ss_hot and at 3.6 V in ff_cold. A characterization length must lie within the kit's 0.45 um to 10 um, and the V_GS step within 5 mV to 100 mV, which bounds each sweep to at most 721 points. Lengths and capacitances below zero are refused.

| Rule | Keys | Reason |
|---|---|---|
| above 0 uA | dac.i_base_ua, dac.i_lsb_ua, i_s_ua | A base current of zero leaves the quad unbiased at code 0, where R_X has no finite value and the offset bench divides by I0. |
| exactly 4 | dac.bits | The block draws a 4-bit DAC. |
| mos tt, temp_c 27, vdd_v equal to the nominal vdd_v, res and cap typ | corners.tt | The size step and the check read the tt corner as the typical one. |
| settings of its own | every corner | A corner that repeats another under a new name adds runs and no coverage. Numbers are compared by value, so 3.00 repeats 3.0. |
| below vdd_v | vcm_v | Y, X and Z sit between the rails. |
| at most the highest vsb_nmos_v | vcm_v | The n half of the quad runs at V_SB = VCM and is read from the tables there. |

The committed VCM of 1.40 V sits exactly at the highest NMOS V_SB of the default sweep, so a higher VCM also needs a wider vsb_nmos_v and new tables.

### Rows

Each row's figure is written BENCH.FIGURE. A row belongs to the block, cccfoa, unless it names a cell of a module, such as `cell cccii`. For such a cell, BENCH must be one of the benches of its module and FIGURE one of the vectors that the bench prints. For the core these are the decks that `bin/cisizer bench` writes (rx, offset, alpha, zout, phase, supply and headroom), for instance `headroom.min_v` or `offset.zdc_ratio`, and for the buffer bw, gain, offset, lin and supply. The block's benches are not written yet, so the reader takes the benches of signoff/cccfoa.toml with the figures that the lock names: rx.ratio, offset.vos_mv, gain.alpha, buffer.bw_mhz, supply.idd_ua, inductor.phase_deg and kick.ring_ratio. The cell's own name stands for its layout, whose only figure is area_um2. This list is `block_benches` in lib/cisizer/spec.tcl, and it must be extended when a block bench prints a new figure. A row must also have a min, a max or both, with min at most max.

### Checks against the tables

The gm/ID tables and the process file are checked by `cisizer::spec::check_tables SPEC FILE DIR ?CELLS?`, which the size step calls on data/gmid before it sizes anything. It checks the grid of the tables and the process file, and then calls the `check_tables` proc of each cell, so the current, quad and headroom checks below are those of the core's module. Characterize does not call it, because it writes the tables, so you can always sweep a specification that the current tables do not cover.

For every corner and both devices, DIR must hold DEVICE_CORNER.tbl, for instance sg13_hv_nmos_ss_hot.tbl. Its header must give the kit, the device, the corner's mos and temp_c, and the width_um of the specification. Its rows must hold every length of lengths_um, every V_SB of vsb_nmos_v or vsb_pmos_v and every V_DS of vds_v, and its V_GS sweep must step by vgs_step_mv up to the corner's supply. The tables may hold more values than the specification asks for. The process file must be fitted at the specification's width_um, highest V_DS, fit_length_um and fit_overdrive_v, and it must hold both devices at tt. Any difference names the key and the table, and tells you to run characterize again.

The bias currents must stay inside what the tables can size. Each role of the size step gets a width equal to its current over the tt table's I_D/W at its length, V_SB = 0, the highest V_DS and its overdrive above V_T. That width must be at least 8 × 0.3 um, because every role also feeds one-finger legs at an eighth of its width (the cascode bias stacks and the I_s copies), and at most its finger count × 10 um. Each current thus has a range, which the error states with the role at the violated end. With the committed tables the ranges are:

| Current | Range | Low end | High end |
|---|---|---|---|
| top-code I0, i_base_ua + 15 i_lsb_ua | 3.54 uA to 94.4 uA | bias_n | bias_p |
| top-code I0 + I_s | 5.43 uA to 80 uA | cascode_n | mirror_n |
| I_s | 3.05 uA to 12.5 uA | stand_n | stand_p |

The widths are compared before they snap to the 0.05 um grid, so an edge can be up to one snap step stricter than the netlist step. The quad is then sized as the size step sizes it, and each half's finger must lie within 0.3 um to 10 um, otherwise rx_high_code_kohm is refused. At the committed currents this allows R_X from about 1.7 kΩ upward, and at the committed R_X of 2.5 kΩ a top-code I0 below about 12 uA fails here.

Finally, VCM must leave the 0.3 V of the core's headroom row on the Y-branch source and sink, M3, M4 and both Z cascodes at every corner of the specification, with the ports at VCM and I0 at the top code. The gate voltages are read from that corner's tables at the widths that the size step draws at tt, each diode at its own V_DS.

| Devices | Headroom |
|---|---|
| MPS | VDD - VCM - V_GS1 |
| MNS | VCM - V_SG2 |
| M3, MPXC | VDD - V_SG,PXI - VCM |
| M4, MNXC | VCM - V_GS,NXI |

VDD is the corner's own supply. With the committed specification the tightest corner is ss_hot, where VCM may lie from about 1.345 V to 1.49 V. The error gives the window at the failing corner, or says that it is empty when the currents or R_X leave no VCM that works:

```
cisizer: spec/cccfoa.spec: vcm_v: expected a VCM that leaves 0.3 V across M4 and MNXC at corner ss_hot (VCM - V_GS,NXI with V_GS,NXI 1.045 V from data/gmid/sg13_hv_nmos_ss_hot.tbl), got '1.34', which leaves 0.295 V; the window at this corner is about 1.345 to 1.489 V
```

This check uses only the lock's corners. The ss_cold corner of the core's own budget is narrower (the CCCII+ core design note, section Headroom at 3.0 V, ss, -40 °C), and the signoff headroom row covers it.

## Characterization

Each device is swept alone, as one instance of width_um with one finger, at every V_DS of vds_v and V_GS from 0 V to the corner's supply in steps of vgs_step_mv. The NMOS is swept at every V_SB of vsb_nmos_v and the PMOS at every V_SB of vsb_pmos_v, each with its source at the reference and its bulk beyond it. The default specification sweeps V_DS at 0.3 V, 0.5 V and 1.65 V, because the Z cascodes and several cascodes of the bias legs run at 0.3 V to 0.6 V, and V_SB at 0, 0.7 V and 1.4 V for both devices, because MPXC, MPISC and MPC2 sit near 1 V above their bulk. This makes 324 runs (162 per device), which take about 5 s on 8 cores.

Every run gets its own folder under build/runs/characterize, named after the device, L, V_SB and corner, with the kit's .spiceinit copied in and PDK set to the kit for the run. The deck sets one ngspice thread, a fixed seed and limits on the iteration counts, and a run that still hangs is stopped after 300 s. The operating-point values are saved from the PSP device inside the kit subcircuit (for instance `@n.xm1.nsg13_hv_nmos[gm]`) during the DC sweep, and they equal those of an `op` analysis at the same bias.

A run fails the whole command, with the run folder named, when ngspice exits with a non-zero status, prints a line with "error" in its log, writes fewer or more points than were swept, or writes a line that is not a row of numbers. A point with no positive drain current also fails. No table is written in any of these cases, and the files already in the output folder are replaced only when every run and fit has passed.

You follow the runs in lines such as:

```
characterize: 12/324 sg13_hv_nmos L=1 VSB=0.7 VDS=0.5 tt
```

## Tables

There is one table per device and corner, for instance data/gmid/sg13_hv_nmos_tt.tbl. The first line names the command that made it, and the second line holds the kit, the device, the corner, the width, the list of V_DS and the number of rows. The third line names the columns. Each row is one point, with every value rounded to four significant digits, so that the tables regenerate byte for byte on a machine with the same kit and ngspice.

| Column | Contents |
|---|---|
| l_um | drawn length |
| vsb_v | source-bulk voltage |
| vds_v | drain-source voltage |
| vgs_v | gate-source voltage |
| id_w_ua_um | drain current per width in uA/um |
| gm_id_1_v | gm/ID in 1/V |
| gds_id_1_v | gds/ID in 1/V |
| gmb_gm | gmb/gm |
| cgg_w_ff_um | total gate capacitance per width in fF/um |
| vt_v | threshold voltage that the model reports |
| vdsat_v | drain saturation voltage that the model reports (PSP's vdss) |

PMOS values are magnitudes, so vgs_v holds V_SG. Near V_GS = 0 at ff_cold the PMOS carries well under 1 fA, and the model's gm there is negative. Such points are model noise, and you should read no figure below about 1 pA/um.

From Tcl you load a table with `cisizer::gmid::load FILE` and read a column with `cisizer::gmid::lookup TABLE COLUMN L VSB VGS ?VDS?`, which interpolates linearly in L, V_SB and V_GS. Between two V_DS it interpolates gds/ID as its reciprocal, the Early voltage, which is close to linear in V_DS, and every other column linearly. Without VDS the highest swept V_DS is taken. A point outside the swept range in any of them is an error, never an extrapolation. `cisizer::gmid::at_gm_id TABLE COLUMN L VSB GM_ID ?VDS?` searches down from the top of the V_GS sweep for the given gm/ID and returns that V_GS and the column there, for instance the I_D/W of a device that is to run at 15 /V. A table with a garbled line, a missing block or fewer rows than its header states fails to load with the file and line named.

## Process file

data/gmid/process.tcl holds the figures that the square-law equations use, per device and corner. µCox and V_T come from a fit of I_D/W = µCox / (2 L) (V_GS - V_T)² at fit_length_um, V_SB = 0 and the highest V_DS, over the overdrive window fit_overdrive_v above the fitted V_T. The window moves with the fit until it holds the same points twice running.

| Key | Contents |
|---|---|
| ucox_ua_v2 | µCox in uA/V² |
| vt_v | V_T at V_SB = 0 from the fit |
| fit_points, fit_residual_pct | points in the window, and the RMS error of the fitted current in percent |
| vt_by_vsb_v | V_T from the same fit at each V_SB |
| gmb_gm | gmb/gm averaged over the window at each V_SB, the η of the body effect |
| lambda_1_v | gds/ID averaged over the window at each L and V_SB = 0 |
| gmb_gm_residual_pct, lambda_residual_pct | RMS spread of each average in percent |

The λ figures hold in strong inversion only. gds/ID rises at low overdrive, and their residuals of 15 % to 30 % on the NMOS show how far a single λ is from the table, so the sizing step reads gds/ID from the tables where it matters. The unit tests compare the tt µn Cox and µp Cox with the values of the first hand calculation of the core (117 uA/V² and 28 uA/V²) within 10 %, and require their ratio to be above 3.

## Sizing

`bin/cisizer size` sizes each cell for the specification and writes build/sizes.tcl and build/predictions.tcl, with one entry per cell. A run of one cell keeps the entries of the other cells in both files. The rest of this section describes the CCCII+ core. Every device is first sized in square law with the tt µCox of the process file, and then from the tt gm/ID tables, and the table's width is the one drawn. Widths snap to 0.05 um per finger.

| Role | Devices | L (um) | Sized for |
|---|---|---|---|
| quad | M1, M3 (nmos), M2, M4 (pmos) | 1, 0.5 | R_X at the top code equal to `rx_high_code_kohm`, with K_n = K_p |
| X mirrors | MPXI, MPXO, MNXI, MNXO | 1.5, 4 | 0.40 V and 0.43 V over the table's V_T at I0 + I_s of the top code |
| Z cascodes | MPXC, MNXC | 1 | 0.22 V and 0.20 V at I0 + I_s |
| I0 legs | MNB, MNS, MNP, MPB, MPS | 2, 0.5 | 0.25 V and 0.15 V at the top I0 |
| standing current | MNIR, MNIS, MPIS | 8, 4 | 0.49 V and 0.39 V at I_s |

The other devices follow as fractions of these (the cascode bias stacks at 1/8, the legs of the standing current at 1/2 and 1/8). For the quad, the square law gives K = 1 / (2 I0 R_X² (2 + η)²), and K is then scaled until the table's gm (1 + gmb/gm) of the n half plus the table's gm of the p half give the R_X wanted. The step prints each role's square-law and table widths, the predicted R_X and R_Z at each code, and the supply table of the core at the top code. The supply table is the sum of the branch currents that the design sets, which holds at any corner.

The predictions are made per half of the R_X loop at codes 0, 8 and 15. Each device is first given its operating point at each code: the gate voltages of the diodes come from the tables, the node voltages follow from them and from VCM, and each device then has its own V_DS and V_SB. Each half is the square-law gm from K = µCox W/L, with the process file's µCox and the drawn W/L, times a correction factor: the table's gm over the square-law gm of the table's own fit at the same W/L and I_D, read at the device's own V_DS and V_SB. The n half gains the table's gmb/gm.

Before it writes anything, the step finds the operating point of every device at every corner of the specification, at the lowest and the highest code, from that corner's tables, with Y, X and Z at VCM. Every device that is meant to be saturated and is not a diode must have a V_DS of at least its V_DS,sat plus 50 mV, and the six devices of the core's headroom row (MPS, MNS, M3, M4, MNXC and MPXC) at least 0.3 V. V_DS,sat is the model's own, read from the tables. The step prints the three devices with the least margin and refuses a design that misses, naming the device, the corner and the code:

```
size: the three tightest devices over every corner at codes 0 and 15
size:   M4    ss_hot  code 15  V_DS 0.355 V  V_DS,sat 0.232 V  needs 0.300 V  margin +0.055 V
cisizer: size: MPS at ss_hot, code 15: V_DS 0.149 V is under the 0.300 V it needs (V_DS,sat 0.211 V plus 50 mV, or the headroom row's 0.3 V); no sizes written
```

The second line is from the committed specification, and the error from the same specification with R_X of 4.0 kΩ at the highest code. The predicted V_DS of the six headroom devices lies within 10 % of the headroom bench at ss_hot (test size-4.4).

The predictions file also holds alpha (1, because the mirror outputs run at the drain voltage of their inputs), the supply table, and the Z output resistance at each code. R_Z is the parallel of the two cascoded outputs, each r_o,mirror (1 + (gm + gmb) r_o,cascode) with gm, gmb and gds of every device read at its own V_DS and V_SB.

### Grounded inductor

When the specification names both cccii and bobuf and the step sizes both, it also predicts the grounded inductor: two cores, two buffers, the capacitor C of `inductor c_pf` on Z1 and the drive of `inductor drive_kohm` from VCM. The step refuses a design that misses a limit below, before it writes anything, with one line that names the figure, the corner and the code.

- Pole list. For each lock corner and for codes 0 and 15, the core's operating point gives gm, gmb and the gate capacitance of every device from that corner's tables. Each signal node (G1, PD and PC on the n half, G2, ND and NC on the p half) has the pole g / C of the devices that load it and of the gates on it. The W- stage of the buffer is taken at the same corner with its load inside the inductor (`buffer bandwidths wn_inductor`), as the two-stage loop of the balanced buffer design note (section W- model): a drive and an output admittance at each frequency.
- Input admittance. Core 1 drives Z1, which carries C, R_Z1 and the CFF branch of core 1 back to the input. W- drives Y2 through its own output impedance, and the CFF branch of core 2 runs from the input into that node. Core 2 returns V(Y2) / R_X2 to the input. Each core's transfer passes each half through the poles of its own nodes, and each CFF branch is C_FF in series with R_FF. At low frequency this gives Z_in = s (C + C_FF) R_X1 R_X2 with the loss term C_FF / (C' R_X2) and 2 C_FF at the input, as in the plan's Phase budget.
- Phase. The phase of Z_in at 50 kHz and 500 kHz at code 0 must lie within 88 to 92 degrees at every lock corner.
- Largest stable drive. Where the input admittance turns from inductive to capacitive, its real part must stay above -1 / Rs. The largest Rs that holds at code 15 must be at least 12.5 kΩ at every lock corner. The model takes the schematic cells, so the 12.5 kΩ gate does not cover the layout's parasitics (CCCII+ core design note, section Prediction of the phase and the drive). The step also prints the first-order figure L / τ of the plan, with τ the sum of the loop's delays, which comes out about half as large, because it leaves out the CFF branches, which damp the input node above 1 / (R_FF C_FF).
- R_X ratio and supply. R_X at code 0 over R_X at code 15 must be at least 5.25 at every lock corner, and the block supply at code 15 at most 180 uA. The supply table adds the core's branches, the DAC legs (I0 of the top code), I_s, an estimate of 4 uA for IREF and the DAC's reference diodes from the plan's supply budget, and the buffer with its IBUF. The DAC is not sized yet, so its two rows are estimates.

The step prints the pole list, the inductor's figures, the supply table and a table of DAC steps from 0.75 uA to 1.5 uA with the sized design held, which shows the R_X ratio and the largest stable drive that each step would give:

```
size:   corner  code  R_X kOhm      L uH  R_Z MOhm   loss uS   50k deg  500k deg  drive kOhm  L/tau kOhm
size:   ff_cold   15     2.746      57.2     139.4     14.78     89.93     91.04        15.9         8.3
```

## Netlist and benches

The netlist and bench steps read the sizes file, build/sizes.tcl by default, in a safe interpreter, so it can only set variables. It sets one variable, `cells`, which holds an entry per cell with the cell's `ports` in subcircuit order and its `devices`, each device a list of keys and values:

```
set cells {
    cccii {
        ports {VDD VSS Y X Z IB IS}
        devices {
            M1A   {type nmos d G1 g G1 s Y b VSS w 3.6 l 1 ng 1 group quadn}
            ...
        }
    }
}
```

The layout scripts read the same file through layout/lib/sizes.tcl, which takes the file from the variable LAYOUT_SIZES and the GDS to write from LAYOUT_GDS. The netlist step checks every device against the kit's ranges, which it reads from the header of the kit's hv corner library (a finger from 0.3 um to 10 um wide, L from 0.45 um for the NMOS and 0.4 um for the PMOS up to 10 um), and every MIM against a side of at least 1.14 um and an area of at most 5,625 um² (rule MIM.g) and writes one kit instance per device into build/cells/CELL.spice.

The bench step writes the decks of each cell's module into build/benches, as CELL_BENCH.sp. For the core these are the seven decks of its budget rows, and for the buffer the five of its own (bandwidth, gain, offset, gain error over a 0.3 V step, and supply). The common-mode voltage, the standing current and the bias currents of the lowest and highest DAC code come from the specification, and the pin order of the core comes from the sizes file. The decks' supply is the parameter `vdd`, which signoff sets per corner.

The committed cells/CELL.spice and benches/CELL_*.sp are copies of these files, and the `[[rebuilt]]` entries of signoff/CELL.toml fail when they differ. After a change of the sizes or the specification you run `make netlists` and copy build/cells and build/benches over them.

## Prediction check

`bin/cisizer check` runs the built bench decks, the same files that signoff runs, on the netlist in ngspice, so it never reads the results of an earlier run. It first refuses a netlist or a bench that is older than the sizes file. Each deck gets the models, temperature and supply of its corner ahead of it and the bias current of its code after it (`.param ibias=...`), and the check reads the figures that the deck prints. Only the probes of the two halves are the check's own lines, placed at the start of the R_X deck's control block, because they name schematic devices that extraction renumbers. The R_X, alpha and Z-resistance decks run at the tt corner of the specification at codes 0, 8 and 15 (I0 of 1.0 uA, 9.0 uA and 16 uA). The supply deck runs once at the top code and at the corner of the highest supply.

| Figure | Bench and printed figure | Limit |
|---|---|---|
| R_X | rx, rx_low_kohm, real(V(X)/I_X) at 10 kHz | 10 % |
| n half | the check's probe, gm + gmb + gds of M3A and M3B at the operating point | 15 % |
| p half | the check's probe, gm + gds of M4A and M4B at the operating point | 15 % |
| alpha | alpha, alpha, -real(I_Z / I_X) at 100 kHz | 2 % |
| R_Z | zout, rz_mohm, -1/real(I_Z / V_Z) at 10 Hz | 30 % |
| supply | supply, idd_ua, the current into the VDD pin | 10 % |

Alpha keeps its sign, so a core whose Z output is inverted gives about -1 and fails. The error is that of the prediction against the simulated figure, and the worst error of each figure over the three codes decides. The command prints one line per figure and code, then the worst code of each figure, then `check: PASS` or `check: FAIL`, and it ends with exit status 1 on a miss:

```
check: R_X    code 15  predicted     2.501  simulated     2.604  error   -4.0 %  limit 10 %  ok
check: worst R_X at code 15: error -4.0 % (limit 10 %) ok
check: PASS
```

The figures go into build/check/results.tcl for the datasheet, with one entry per cell, and a run of one cell keeps the entries of the others. The predictions file likewise holds one entry per cell. Every run has its own folder under build/runs/check and follows the rules of characterization: one thread, a fixed seed, the kit's .spiceinit and PDK set. A run whose log is missing or empty, or that prints a figure twice, not at all or as something other than a number, fails the command.

For the buffer, the gain deck runs at tt with the check's probes of gm of M1A plus M1B (the W+ input side) and of M8A plus M8B (the W- feedback pair) at the start of its control block, the bandwidth deck once per entry of `buffer bandwidths` with `.param cload=...` after it, and the offset deck at tt. The supply deck runs at the corner of the highest supply. A buffer row names its output and load, or its corner, where a core row names its code.

| Figure | Bench and printed figure | Limit |
|---|---|---|
| W+ gain | gain, wp, real(V(WP) / V(IN)) at 10 kHz | 2 % |
| W- gain | gain, wn, real(V(WN) / V(IN)) at 10 kHz, with its sign | 2 % |
| gm | the check's probes of the W+ input side and the W- feedback pair | 15 % |
| bw | bw, wp_mhz or wn_mhz, the -3 dB frequency into each load | 15 % |
| supply | supply, idd_ua, the current into the VDD pin, the IBUF source excluded | 10 % |

The buffer's offsets are predicted and shown in its datasheet beside the schematic figures, but not compared. For the DAC, the dc deck runs at codes 0, 8 and 15 at tt and the check compares I0 within 5 %, and the supply deck runs at code 15 at the corner of the highest supply and is compared within 10 %.

When the specification names both cells, the bench step also writes build/benches/inductor_phase.sp and inductor_kick.sp (committed as benches/inductor_*.sp), and the check runs them on both netlists with ideal bias currents. It computes the inductor's prediction afresh from the sizes file, so a size step of one cell, which writes no inductor prediction, cannot leave an old one behind.

| Figure | Run | Limit |
|---|---|---|
| phase of Z_in at 50 kHz and 500 kHz | inductor_phase at code 0 and the ss corner of the sizing, against the prediction | 0.5 degrees |
| L at 100 kHz | inductor_phase at codes 0 and 15 at tt, against the prediction | 15 % |
| ring after a kick | inductor_kick at code 15 at the corner of the highest supply, with the specification's drive | ring ratio at most 0.1 |
| Z1 - VCM | each inductor_phase run | 0.3 V |

The kick deck prints its ring ratio only when the transient reached its end at 20 us. An aborted transient would otherwise measure 0 over the late window and read as settled, so the deck then prints the time it stopped at instead, and the run fails for want of the ratio.

Four test patches are faults of the core's and the buffer's signoff configurations. tests/faults/swap_mobility.patch, a fault of signoff/cccii.toml, swaps µn Cox and µp Cox in the K of the R_X prediction, which this check must catch. tests/faults/invert_z.patch swaps the Z mirror outputs in the core's device table, so that I_Z = -I_X in the netlist and in the layout, which both this check and signoff's alpha row must catch. tests/faults/drop_cff_loss.patch drops the current of core 1's CFF branch into Z1 from the inductor model, the loss term of the pole list, and is a fault of signoff/cccii.toml that this check catches at the code-0 phase. tests/faults/gain_ratio.patch sizes the buffer's W- feedback pair for twice its tail current, so the pair is drawn twice as wide as the input pair and the W- gain leaves -1, and it is a fault of signoff/bobuf.toml that this check must catch at the W- gain.

## Datasheet

`bin/cisizer report` writes one datasheet per cell from the predictions, the check's results and, when it exists, the report of `signoff run signoff/CELL.toml` (build/signoff/CELL/report.json). `make`, `make signoff` and CI write it to build/doc/datasheet_CELL.md, which is also where `bin/cisizer report` writes it without -out. The committed copy in doc/ changes only when you run `make datasheet-commit`, which copies each built datasheet if it is of a whole passing signoff run and that run is newer than the cell's netlist and layout. The rest of this section describes the CCCII+ core datasheet.

The first table holds, for each code, the prediction, the schematic figure at the corner that ends the condition, and the error of the prediction against that figure in percent of it. Signoff gives one figure for each budget row, the worst over its corners or its mismatch statistic (3sigma of 30 samples), so that figure stands in its own columns with the place that signoff names and the row's limit, and it carries no error. A figure that signoff measures at one bias is placed beside the code whose I0 equals that bias and beside no other, so alpha (ibias=1u) stands at code 0 and R_Z (ibias=16u) at code 15. The rows with no prediction (offset, phase, zdc and headroom) go in a second table. When the specification holds an inductor, a third table gives the size step's DAC step candidates, the R_X ratio and the largest stable drive at the top code at each lock corner and the block supply for each I_lsb, with the sized core and buffer held. The report step fails when the predictions hold an inductor without candidates, or a candidate without a number for its step, its I0 or its supply, or without a ratio and a drive at a lock corner.

The datasheet shows the budget rows rx_ratio, offset, alpha, zout, phase, supply, zdc and headroom of signoff/cccii.limits.toml. The report step fails, naming the report, when the report:

- does not parse, or has no figures, no verdict, or a verdict other than PASS, OPEN, PARTIAL and FAIL
- has no spec section
- lacks a shown row, or the row's figure spec.ROW (signoff records no figure for a row that failed)
- holds a figure that is not a number, or a row text whose value, unit, limit or place cannot be read or disagrees with the figure
- places a one-bias figure at an ibias that is the I0 of no code, or the supply at another I0 than the check's

Only a whole run with the verdict SIGNOFF PASS is called signed off. A partial run (SIGNOFF PARTIAL, from --only) is called partial and the datasheet lists the checks that it left out. A run that stands open or failed is named as such. The figures of those runs are shown, but never as signed off. When signoff has not run, the datasheet holds the first table without the extracted columns and says that signoff has not run.

## Cells

Each cell is a module, a Tcl file in lib/cisizer/cells named after the cell, which defines its procs in the namespace `cisizer::cells::CELL`. The package loads every file of that folder when it starts, and the steps call a cell only through these procs, so you add a cell by adding its module and change no step. A module that lacks one of the procs below, or gives one with other arguments, fails at load, with the file, the cell and the proc named:

```
cisizer: /home/you/chipinductor-sizer/lib/cisizer/cells/dac4.tcl: cell dac4 has no proc limits, which every cell module gives
```

| Proc | Arguments | Returns |
|---|---|---|
| title | none | the cell's name in words, for the netlist and the datasheet heading (`CCCII+ core`) |
| ports | none | the ports in subcircuit order |
| check_tables | spec, file, dir | nothing, after it has refused a specification that the tables in dir cannot size for this cell, naming file and the key |
| size | spec, dir | a dict with `devices` (name to device entry, as in the sizes file) and `predictions` (keys and values of plain numbers, written per cell with four significant digits) |
| benches | none | a dict of bench names, each with the list of figures that its deck prints |
| decks | spec, ports | a dict of bench names, each with `title` (the first line, without the `*`) and `text` (the deck after the header, ending in `.end`), for the ports read from the sizes file |
| check_runs | spec, devices | a dict of run names, each with `bench`, `corner`, `title`, `parameters` (added before `.end`), `probes` (added after `.control`) and `printed` (the figures to read) |
| results | spec, figures | the results of the cell, from the figures read per run name |
| verify_predictions | spec, predictions | the predictions, after it has refused incomplete ones with a short message |
| verify_results | results | the results, after it has refused incomplete ones |
| compare | predictions, results | a list of rows, each figure, code (or a condition in words), predicted and simulated value |
| limits | none | a dict of figures, each with `label` (as printed by the check) and `limit` (relative error) |
| shown | none | the signoff budget rows that the datasheet reads, each with its unit |
| datasheet_rows | predictions, results, signoff | the rows of the table of figures with a prediction, without the extracted columns when signoff is empty |
| unpredicted | none | the budget rows without a prediction, each with its label |

The check composes each run's deck from the built bench, runs it in build/runs/check/CELL/RUN, and reads the printed figures. It then rounds every number of the results to six significant digits. The rows of `compare` are judged against `limits` as described under Prediction check.

A new cell also needs, outside the tool:

- its name in the `cells` key of the specification and in CELLS of the Makefile, whose pattern rules then build its netlist, benches (with the stamp build/stamps/CELL.benches) and datasheet, and in LAYOUT_CELLS once its layout script exists
- a layout script layout/CELL.tcl, which reads its sizes with `sizes::read CELL` and writes the GDS named by `sizes::output CELL`
- a signoff configuration signoff/CELL.toml with its limits, and the committed copies of its netlist and benches in cells/ and benches/
- its tests, which can load a small module from tests/cases with `cisizer::cells::load FILE`, as the cell tests do
