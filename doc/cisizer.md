# cisizer user guide

`bin/cisizer` is the sizing tool of the project. It reads a specification of the BO-CCCFOA and sweeps the kit's hv devices in ngspice to measure the device data that the sizing equations need. It runs with tclsh 8.6 and tcllib, and it finds its package in lib/ beside bin/, so you can call it from the project root without installing anything. PDK_ROOT must name the folder that holds the ihp-sg13g2 kit.

## Commands

| Command | What it does |
|---|---|
| `bin/cisizer spec [FILE]` | reads and checks a specification, then prints it in the form that it reads |
| `bin/cisizer characterize [-spec FILE] [-jobs N] [-out DIR]` | sweeps both hv devices at every corner and writes the gm/ID tables and the process file |
| `make characterize` | runs characterize on spec/cccfoa.spec into data/gmid |
| `make check-tables` | runs characterize into build/gmid and fails when any file differs from data/gmid |

The default specification is spec/cccfoa.spec, the default output folder is data/gmid, and `-jobs` defaults to the number of cores that `nproc` reports. Every error ends the command with exit status 1 and one line that starts with `cisizer:`.

## Specification

A specification is a list of keys and values, one key a line, with comments on lines that start with `#`. Nested values are written in braces. The file is read in a safe Tcl interpreter in which the keys are the only commands, so a specification cannot run anything. Every number is plain, with its unit in the key's name (`c_pf 8` is 8 pF), and suffixes such as `8p` are refused.

| Key | Contents |
|---|---|
| kit | the kit, which must be installed under PDK_ROOT |
| devices | the kit devices for the roles nmos, pmos and cap, each a subcircuit of the kit's ngspice models |
| vdd_v | nominal supply |
| corners | one entry per lock corner: mos (tt, ss, ff, sf or fs), vdd_v, temp_c, res and cap (typ, wcs or bcs) |
| vcm_v | common-mode voltage of Y, X and Z |
| dac | bits, i_base_ua, i_lsb_ua and the reference pin, with I0 = i_base_ua + code × i_lsb_ua |
| i_s_ua | standing current of the CCCII+ mirrors |
| rx_high_code_kohm | R_X wanted at the highest code |
| inductor | cap (the capacitor device), c_pf and drive_kohm |
| characterize | lengths_um, width_um, vds_v, vsb_nmos_v, vgs_step_mv, fit_length_um and fit_overdrive_v |
| rows | the specification rows with figure, unit, min, max, samples, statistic, codes and stretch, as the lock states them |

Every key must be present and no other key is accepted. The reader refuses currents, lengths and capacitances below zero, and it accepts supplies from 3.0 V to 3.6 V. The kit's model header gives 3.3 V as the largest V_DS of the hv devices, and the lock runs them at 3.0 V in ss_hot and at 3.6 V in ff_cold. A characterization length must lie within the kit's 0.45 um to 10 um, and the V_GS step within 5 mV to 100 mV, which bounds each sweep to at most 721 points. An error names the file, the key and what was expected, for example:

```
cisizer: spec/cccfoa.spec: corners.ff_cold.vdd_v: expected a supply in V from 3.0 to 3.6 (the kit's hv range), got '3.7'
```

## Characterization

Each device is swept alone, as one instance of width_um with one finger, with V_DS at vds_v and V_GS from 0 V to the corner's supply in steps of vgs_step_mv. The NMOS is swept at every V_SB of vsb_nmos_v, with its source at ground and its bulk below it. The PMOS has its bulk on its source, as in the design, so it is swept at V_SB = 0 only. With the default specification this makes 72 runs (54 NMOS and 18 PMOS), which take about 1 s on 8 cores and 2.5 s on 2 cores.

Every run gets its own folder under build/runs/characterize, named after the device, L, V_SB and corner, with the kit's .spiceinit copied in and PDK set to the kit for the run. The deck sets one ngspice thread, a fixed seed and limits on the iteration counts, and a run that still hangs is stopped after 300 s. The operating-point values are saved from the PSP device inside the kit subcircuit (for instance `@n.xm1.nsg13_hv_nmos[gm]`) during the DC sweep, and they equal those of an `op` analysis at the same bias.

A run fails the whole command, with the run folder named, when ngspice exits with a non-zero status, prints a line with "error" in its log, writes fewer or more points than were swept, or writes a line that is not a row of numbers. A point with no positive drain current also fails. No table is written in any of these cases, and the files already in the output folder are replaced only when every run and fit has passed.

You follow the runs in lines such as:

```
characterize: 12/72 sg13_hv_nmos L=1 VSB=0.7 tt
```

## Tables

There is one table per device and corner, for instance data/gmid/sg13_hv_nmos_tt.tbl. The first line names the command that made it, and the second line holds the kit, the device, the corner, the width, V_DS and the number of rows. The third line names the columns. Each row is one point, with every value rounded to four significant digits, so that the tables regenerate byte for byte on a machine with the same kit and ngspice.

| Column | Contents |
|---|---|
| l_um | drawn length |
| vsb_v | source-bulk voltage |
| vgs_v | gate-source voltage |
| id_w_ua_um | drain current per width in uA/um |
| gm_id_1_v | gm/ID in 1/V |
| gds_id_1_v | gds/ID in 1/V |
| gmb_gm | gmb/gm |
| cgg_w_ff_um | total gate capacitance per width in fF/um |
| vt_v | threshold voltage that the model reports |

PMOS values are magnitudes, so vgs_v holds V_SG. Near V_GS = 0 at ff_cold the PMOS carries well under 1 fA, and the model's gm there is negative. Such points are model noise, and you should read no figure below about 1 pA/um.

From Tcl you load a table with `cisizer::gmid::load FILE` and read a column with `cisizer::gmid::lookup TABLE COLUMN L VSB VGS`, which interpolates linearly in each of the three. A point outside the swept range in any of them is an error, never an extrapolation. `cisizer::gmid::at_gm_id TABLE COLUMN L VSB GM_ID` searches down from the top of the V_GS sweep for the given gm/ID and returns that V_GS and the column there, for instance the I_D/W of a device that is to run at 15 /V. A table with a garbled line, a missing block or fewer rows than its header states fails to load with the file and line named.

## Process file

data/gmid/process.tcl holds the figures that the square-law equations use, per device and corner. µCox and V_T come from a fit of I_D/W = µCox / (2 L) (V_GS - V_T)² at fit_length_um and V_SB = 0, over the overdrive window fit_overdrive_v above the fitted V_T. The window moves with the fit until it holds the same points twice running.

| Key | Contents |
|---|---|
| ucox_ua_v2 | µCox in uA/V² |
| vt_v | V_T at V_SB = 0 from the fit |
| fit_points, fit_residual_pct | points in the window, and the RMS error of the fitted current in percent |
| vt_by_vsb_v | V_T from the same fit at each V_SB |
| gmb_gm | gmb/gm averaged over the window at each V_SB, the η of the body effect |
| lambda_1_v | gds/ID averaged over the window at each L and V_SB = 0 |
| gmb_gm_residual_pct, lambda_residual_pct | RMS spread of each average in percent |

The λ figures hold in strong inversion only. gds/ID rises at low overdrive, and their residuals of 15 % to 30 % on the NMOS show how far a single λ is from the table, so the sizing step reads gds/ID from the tables where it matters. The unit tests compare the tt µn Cox and µp Cox with the values of doc/cccii.md (117 uA/V² and 28 uA/V²) within 10 %, and require their ratio to be above 3.
