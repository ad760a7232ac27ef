Design review findings
======================

This table follows each finding of the document "Design review of the first plan" into the project, with the test or run that covers it. Nothing of the block is built yet, so no row is covered for it. Where a finding touches the CCCII+ core, the status also gives the state of the ``cccii`` cell, which is built and signed off on its own.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - ID
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Test or run that covers it
     - Status
   * - DR1
     - Every pole in the inductor's chain falls with I0. At code 0 the mirror gates sit near 25 MHz, and two cores gave 94.1 to 95.1 degrees at 500 kHz, outside the phase window.
     - blocks the phase row
     - A pole budget per sized node at codes 0 and 15 and every corner. I_base, short L in the quad and a standing current are the levers, and the size step refuses a design whose predicted phase misses.
     - inductor bench at codes 0 and 15 at every lock corner, and the size-step gate at code 0 and ss_hot
     - Not covered yet for the block. The core's share, at most 1 degree of I_Z / V_Y from 10 kHz to 500 kHz at 1.0 uA and 16 uA at every corner, is the phase row of signoff/cccii.toml. The core meets it with a 342 fF feedforward capacitor from Z to Y with 50 kΩ in series, whose lead ω C R_X offsets the lag of the quad and mirror nodes. It acts on V_Y to I_Z only, unlike the series resistor of DR11. In the inductor the schematic runs of ``tclsh scripts/inductor_study.tcl`` gave 90.06 to 91.23 degrees at code 0 over the lock corners (CCCII+ core design note, section Grounded inductor).
   * - DR2
     - A voltage drive leaves Z1 with no DC path, so it rails. A current drive leaves the input node negatively damped, and a 1 uA kick grew into a 3.25 V oscillation.
     - blocks the phase row
     - Drive through 10 kΩ from VCM, check that Z1 stays within 0.3 V of VCM, and add the settle row.
     - settle row, and the operating-point check in the phase bench
     - Not covered yet. The settle row and the phase bench will cover it.
   * - DR3
     - CI built no netlist or bench, so the rebuilt check compared nothing, LVS met an old netlist, and the mobility fault left the netlist unpatched and passed.
     - breaks the flow
     - Netlists and benches go to build/, CI builds them before layout and signoff, and ``cisizer check`` runs its own ngspice and refuses a stale netlist.
     - rebuilt check in every signoff run, a unit test of the stale-netlist error, and the swap_mobility fault
     - Covered for cccii. ``bin/cisizer`` writes build/cells and build/benches, CI runs size, netlist, bench and check before the layout and signoff, and the rebuilt entries of signoff/cccii.toml compare the committed cells/cccii.spice and benches/cccii_*.sp with them. Tests netlist-1.2 and bench-1.1 hold the committed copies against the steps, check-4.1 to check-4.3 refuse a netlist older than the sizes file, and the swap_mobility fault reruns size and netlist before ``bin/cisizer check``.
   * - DR4
     - Mirrors sized for code 15 sit in weak inversion at 1 uA. Alpha had a sigma of 1.74 %, so its low edge at 3 sigma was 0.945, and the uncascoded NMOS mirror input added a systematic 0.978 at code 15.
     - blocks the alpha row
     - Systematic error plus 3 sigma within ±4 % at codes 0 and 15, sized together with the phase, with an optional standing current I_s in the mirrors.
     - alpha row with 30 samples at codes 0 and 15, and a 300-sample run outside CI for the datasheet
     - Not covered yet for the block. For cccii, the mirrors carry a standing current of 5 uA and their outputs run at the drain voltage of their inputs, and the alpha row of signoff/cccii.toml (0.96 to 1.04 at 3 sigma, 30 samples at 1.0 uA and 16 uA) covers the core. A 300-sample run on the extracted core at 1.0 uA and 16 uA gave a low 3-sigma bound of 0.980, at 1.0 uA (CCCII+ core design note, section Runs outside CI).
   * - DR5
     - Unit DAC legs with their drains at VDD - V_SG gave I0 16 % to 35 % high at code 15, and the cascode bias was not booked, so the supply reached 188 to 244 uA at ff_cold.
     - blocks the supply row
     - Cascoded DAC outputs, the DAC sinking the Y branch directly, cascode bias booked at I0/4 or less, and a supply table that the tool prints for the sized design.
     - supply row at codes 0 and 15 at every corner, and the printed budget held against one simulated point
     - Covered for the cells, not yet for the block. The dac4 cell cascodes every unit leg, so I0 lies within 0.004 % of I_base + code I_lsb at every code and lock corner on the extracted layout (``signoff run signoff/dac4.toml``, row i0_code), and its cascode bias takes one unit. Its supply of 24.92 uA at every code and corner, I_s and IBUF included, meets the cell's row of 30 uA and matches the 25 uA that ``bin/cisizer size`` predicts (``bin/cisizer check``, dac4 supply row). The size step's block supply table now books the DAC as sized: 86.75 uA for the core, 25 uA for the DAC and 47 uA for the buffer, 158.75 uA at code 15, under the refusal at 180 uA (inductor-3.3 and inductor-5.2). For cccii, the cascode bias runs at (I0 + I_s)/8 and the supply row of signoff/cccii.toml holds at most 130 uA at 16 uA at every corner. The block's own supply bench waits for the block. The DAC sinks nothing from the Y branch; it pushes I0 into the core's IB pin, as the revised plan has it.
   * - DR6
     - With the body effect, the mobility swap moves the predicted R_X by only 14 % to 18 %, while the nominal-I0 prediction already erred by 8 % to 12 %. A correct tool could fail, or the fault could escape.
     - breaks the flow
     - Predict I0 from the DAC as built, predict each half of R_X apart, and compare the small-signal current of M3 and of M4 within 15 %.
     - swap_mobility fault, and tests of the per-half comparison just past and just inside 15 %
     - Covered for cccii. ``bin/cisizer size`` predicts each half from the drawn W/L with a table correction that never reads the prediction's K, and I0 at codes 0, 8 and 15 from the specification's DAC (the block's own DAC is not built yet). ``bin/cisizer check`` compares each half within 15 % (tests check-1.4 to check-1.7, just inside and just past), and the swap_mobility fault of signoff/cccii.toml moves the n half by -49.7 % and the p half by +98.8 % and is caught.
   * - DR7
     - One 20 pF cap_cmim needs 13,333 um², but rule MIM.g allows 5,625 um² per device.
     - breaks the next release's layout
     - C is one 8 pF cap_cmim, 73 um square, and R_Z1 must then exceed 15 MΩ. The Foster-II capacitors keep within the same limit.
     - kit DRC on the drawn inductor and the Foster-II cells
     - Not covered yet. The next release's drawn cells will cover it.
   * - DR8
     - Gate-switched DAC legs pulled the bias line from 0.956 V to 0.092 V on a step from code 7 to 8, so I0 dipped below I_base and took about 100 ns to settle.
     - costs margin
     - Steer each leg's drain between the output and a dump node, keep the gates on the bias line, and put the code-step transients in the datasheet.
     - code-step transient bench in the datasheet
     - Not covered yet. The code-step bench will cover it.
   * - DR9
     - A buffer sized for 95 uS at tt gave 75.5 uS at ss_hot, about 11 MHz into 1 pF, with little margin over 10 MHz.
     - costs margin
     - Size each output transconductance for 85 uS at ss and 125 °C, with tails of 12 to 14 uA, and book the current.
     - buffer_bw row at every corner
     - Covered for the bobuf cell on the extracted netlist, not yet for the block. ``bin/cisizer size`` sizes W+ at ss_hot for its row (78.8 uS, a tail of 10.5 uA) and the two-stage W- for its rows (8 uA pair tails, a 20 uA follower placed at 1.7 times the 131.9 uS of the 0.7 pF row), 48 uA in all. The bw_wp and bw_wn rows of signoff/bobuf.limits.toml ask 12 MHz into 1 pF at every corner, and ``signoff run signoff/bobuf.toml`` gave 14.0 MHz (W+) and 35.7 MHz (W-) at ss_hot on the extracted netlist with its wire resistance (balanced buffer design note, section Extracted against the schematic). ``bin/cisizer check`` holds the predicted bandwidths within 15 % (tests bobuf-5.x, and bobuf-4.5 to bobuf-4.10 for the W- model). The block's buffer_bw row waits for the block.
   * - DR10
     - At ss, -40 °C and 3.0 V, V_GS1 reaches 1.25 V at code 15, so the Y branch keeps only 0.10 V to 0.18 V of headroom.
     - costs margin
     - The headroom figures were corrected, and the crossing run checks them.
     - crossing run outside CI, recorded
     - Not covered yet for the block. For cccii, ss at 3.0 V and -40 °C is a corner of its own budget (ss_cold), where the headroom row asks at least 0.3 V across the Y-branch source and sink, M3, M4 and both Z cascodes. The other crossings were run on the extracted core at 1.0 uA and 16 uA with scripts/crossings.tcl, and every row held (CCCII+ core design note, section Runs outside CI).
   * - DR11
     - A resistor in series with C brought the phase into the window but made the inductor oscillate at code 15 with the 10 kΩ drive. A quad at L = 0.5 um settled with 10 kΩ but oscillated with 22 kΩ, and its NMOS half gave +16.4 mV offset at 1 uA.
     - blocks the phase and settle rows
     - No series resistor. A short-L PMOS quad, an NMOS quad at L = 1 um and the standing current are the starting point, and the largest stable source resistance goes in the datasheet.
     - settle row at codes 0 and 15 at every corner, and a source-resistance sweep of the settle bench
     - Not covered yet. The settle row and the sweep will cover it.

Second review
-------------

The second review was made by reading the plan alone, with nothing simulated, and came as issue 6, "Cases from a second review of the plan". R2.1 is its case 1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - ID
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Test or run that covers it
     - Status
   * - R2.1
     - At code 0 the mirrors carry I0 plus I_s, and matched sources remove I_s at Z. Their mismatch leaves about 0.8 uA at Z at 3 sigma, close to I0 = 1 uA, which the inductor turns into about 20 % less L. No row measures the DC current at Z.
     - blocks the phase row at code 0
     - Suggested: a 30-sample bench of Z's DC current at codes 0 and 15 with real I_s sources and a limit relative to I0, with the mirrors and removal sources sized to meet it.
     - zdc row of signoff/cccii.toml, from the offset bench (X unloaded, Y and Z at VCM, 30 samples at 1.0 uA and 16 uA), limit ±0.5 I0 at 3 sigma
     - Held for the plan. The cccii core feeds I_s into both mirror inputs and lets the two copies cancel at Z, with no removal pair. The mirrors and I_s sources are sized for the zdc row, and the design note gives the hand figure.

Review of the revised plan
--------------------------

The document's second part reviews the plan as revised after the core was signed off. Its rows come into this table with the issue that builds the part they touch.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - ID
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Test or run that covers it
     - Status
   * - DR12
     - The rule "smallest I_lsb whose ratio is at least 4.8" picks 0.75 uA with the quad held, which fails the core's own ratio row of at least 5, and resizing the quad instead lowers the code-0 poles until the phase gate refuses the pick.
     - breaks the flow
     - The quad is held, I_lsb and R_X at the top code are specification inputs (1.0 uA and 3.14 kΩ), and the size step predicts the ratio, the supply and the code-0 phase, refuses outside 5.25, 180 uA and 88 to 92 degrees, and prints the same figures for I_lsb from 0.75 to 1.5 uA.
     - size-step refusals inductor-3.2 to inductor-3.9 just past and inside each limit, and inductor-5.2 and inductor-5.3 on case files; the candidate table printed by ``bin/cisizer size`` and put in the datasheet by ``bin/cisizer report`` (report-6.1 to report-6.8)
     - Covered by the tool. The specification sets I_lsb = 1.0 uA with the quad held at 3.6/1 um and 7.1/0.5 um. ``signoff run signoff/cccii.toml`` gave R_X ratios of 5.70 at ff_cold (the least of the three corners) on the extracted core. The candidate table is printed by the size step, given in the CCCII+ core design note, section Grounded inductor, and carried into the core's datasheet (section DAC step candidates).
   * - DR13
     - The size step would have run the inductor bench on netlists and benches that are written after it.
     - breaks the flow
     - The schematic inductor run moves into ``bin/cisizer check``, after netlist and bench.
     - check-7.1 to check-7.3 on fresh copies, which run the inductor; the drop_cff_loss fault of signoff/cccii.toml
     - Covered. ``bin/cisizer check`` runs benches/inductor_phase.sp at code 0 and ss_hot and at codes 0 and 15 at tt, and benches/inductor_kick.sp at code 15 and ff_cold, after size, netlist and bench, and fails with exit status 1 on a miss. CI keeps the order size, netlist, bench, check, layout, signoff.
   * - DR14
     - An inductance row against C R_X1 R_X2 fails a correct design by about 9 %, because C_FF, the Y-to-Z transconductance and Z1's own capacitance move L.
     - a row would fail a good design
     - The block's own row takes the ratio of L to (C + C_FF) / (g1 g2 |A_W-|), and ``bin/cisizer check`` holds the predicted L, with C_FF and the W- gain, within 15 % at codes 0 and 15 at tt.
     - inductor-4.4 just past 15 % on both sides; the L rows of ``bin/cisizer check``
     - Covered for the check, not for the block's own row. ``make check`` gave L at 100 kHz of 3646 uH predicted against 3592 uH simulated at code 0 (+1.5 %) and 84.2 uH against 96.2 uH at code 15 (-12.5 %). The block's row in signoff/cccfoa.toml waits for the block.
   * - DR15
     - The PMOS tables held V_SB = 0 only, but MPXC, MPISC, MPC2 and the DAC's output cascode sit near 1.0 to 1.2 V. The prediction of R_Z passed V_SB = 0 for both Z cascodes, lost their gmb and came out 4.3 times too high.
     - a check could pass or refuse wrongly
     - A PMOS V_SB list (0, 0.7, 1.4 V) and a second V_DS in the characterize block, and every device evaluated at its own V_SB and V_DS.
     - R_Z compared by ``bin/cisizer check`` within 30 % at codes 0, 8 and 15 (tests check-1.5, check-2.1 to check-2.3), the table tests gmid-1.2, gmid-1.3, gmid-2.5, gmid-2.6a and characterize-6.1a
     - Covered for cccii. The tables hold V_DS of 0.3, 0.5 and 1.65 V and V_SB of 0, 0.7 and 1.4 V for both devices. ``make all`` gives R_Z errors of +13.4 %, +18.2 % and +3.4 % at codes 0, 8 and 15 (CCCII+ core datasheet). The DAC's cascode is not built yet.
   * - DR16
     - The feedforward capacitor was modelled as input-node capacitance only, and a real W- with a pole near 23 MHz adds about 1.3 degrees at code 0 and ss_hot.
     - costs margin on the phase row
     - CFF stays, the pole list carries its loss term, and the W- pole inside the inductor, loaded by Y2 and C_FF2, is a figure of the buffer's own budget.
     - bw_wn_inductor row of signoff/bobuf.limits.toml; the inductor phase in ``bin/cisizer check``; the drop_cff_loss fault; inductor-1.8 against the hand value ω C_FF R_X
     - Covered on the schematic, not yet for the block's phase row. The size step's model carries each CFF branch in series with R_FF, with the loss term and 2 C_FF at the input, and predicts 90.26 degrees at 500 kHz, code 0 and ss_hot, against 90.55 degrees simulated with the two-stage W- (``make check``). The bw_wn_inductor row gave 41.33 MHz at ss_hot on the extracted buffer with its wire resistance (``signoff run signoff/bobuf.toml``). The drop_cff_loss fault moves the prediction by about 1.8 degrees and the check catches it.
   * - DR17
     - Settle pulls against phase. With a 15 MHz W- pole, code 15 oscillates at ff_cold; a 50 kΩ resistor in series with C_FF, a 16 uA top current and a W- pole of at least 30 MHz into the inductor's load held both rows in a probe.
     - blocks the settle row
     - The loop delay must stay under L/Rs at code 15 and every corner; the size step predicts the largest stable drive and refuses a design under 12.5 kΩ.
     - the kick of ``bin/cisizer check`` at code 15 and ff_cold; inductor-1.10, inductor-1.11 and inductor-3.6; ``tclsh scripts/inductor_study.tcl``, the drive sweep at code 15
     - Covered on the schematic, not yet for the block's settle row. The core carries R_FF of 50 kΩ (four rppd segments) and runs to 16 uA, and the two-stage W- reaches 45.1 MHz into 0.7 pF at ss_hot on the schematic and 41.3 MHz extracted with its wire resistance. The size step predicts a largest stable drive of 14.7 kΩ (ff_cold), 20.4 kΩ (tt) and 30.9 kΩ (ss_hot) at code 15, and the drive sweep of ``tclsh scripts/inductor_study.tcl`` found the inductor settling at 15 kΩ at every lock corner and ringing at 22 kΩ at ff_cold. With the extracted buffer in both blocks the kick at code 15 and ff_cold decays with 10 and 12.5 kΩ and rings with 15 kΩ (``scripts/bobuf_dda/kick.sh extracted extracted RS``, balanced buffer design note, section The grounded inductor with the extracted buffer), and with the cores extracted as well, a 12.5 kΩ drive rings at code 15 and ff_cold, so the size step's floor of 12.5 kΩ holds on the schematic only (CCCII+ core design note, section Prediction of the phase and the drive). The block's settle row waits for the block.

Repairs of the core's measurements
----------------------------------

These rows follow issue 8, "Core measurements and prediction check: repairs from review". Each names the test that would have caught the fault.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Item
     - Fault
     - Repair
     - Test or run that covers it
   * - M8.1
     - The alpha bench and the check took mag() of I_Z / I_X, so an inverted Z output passed.
     - The bench prints -real(i(vz)) at 100 kHz and the check compares that signed figure. tests/faults/invert_z.patch swaps the Z mirror outputs in the size step's device table, so both the netlist and the layout carry it.
     - check-1.7, check-7.1 (the check fails the invert_z copy at alpha), and the invert_z fault of signoff/cccii.toml (fails = "spec:alpha")
   * - M8.2
     - R_Z was predicted 4.3 times too high, because the tables held one V_DS and the PMOS tables V_SB = 0 only.
     - Tables at three V_DS and three V_SB for both devices, each device at its own V_DS and V_SB, and R_Z compared within 30 %.
     - check-1.5, check-2.1 to check-2.3, report-1.5, and DR15 above
   * - M8.3
     - The check wrote decks of its own, which could measure other things than the signoff benches.
     - The check runs build/benches with the corner's models ahead and the code's ibias after. Only the probes of the two halves are its own lines.
     - check-4.1, check-4.2, check-6.1 to check-6.4, check-7.1
   * - M8.4
     - No figure that a deck computes had a test.
     - Each deck's measurement lines run on stand-in circuits of known answer.
     - tests/decks.test
   * - M8.5
     - The halves and alpha were tested on one side only, and the worst-code pick in both orders only for R_X.
     - Both sides of every compared figure, and the worst pick in both orders and in the middle for every figure.
     - check-1.1 to check-1.6, check-2.1 to check-2.3
   * - M8.6
     - The supply row of the datasheet was labelled ff_cold but held the nominal figure, and its test computed the expected value with the same code.
     - The prediction is the branch sum, which holds at any corner, and the datasheet names the corner that was simulated (the highest supply).
     - size-1.4 (hand sum of 4.25 I0 + 3.75 I_s at two bias points), check-6.4, report-1.2
   * - M8.7
     - scripts/crossings.tcl passed a bench whose output held a row that was neither met nor missed, and the judge had no test.
     - The judge is a proc that fails a missed row, a row with another verdict, an unread row line and an output with no row.
     - crossings-1.1 to crossings-1.11, and a run of the script on the extracted core
   * - M8.8
     - The design note quoted figures of the hand-sized core and named no run, and this table said I_s = 4 uA and +98.9 %.
     - The design note's sizes, hand figures and simulated figures were made again for the current sizes, each with its command.
     - the CCCII+ core design note, and size-1.1 to size-1.3, which hold the square-law figures against the note

Repairs of the specification reader, size step and report
----------------------------------------------------------

These rows follow issue 9, "Specification reader, size-step refusals, report and house style: repairs from review". Each class has a case file in tests/cases/ and a test, and tests spec-15.1 to spec-15.13 run the size step on every case file and find one line of error and nothing written under build/.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Item
     - Fault
     - Repair
     - Test or run that covers it
   * - S9.1
     - An unknown or repeated key was accepted at some levels, and a repeated corner key kept its last copy.
     - Every level refuses an unknown key and a key given twice, with the file and the key path.
     - spec-2.2 to spec-2.5, spec-7.1 to spec-7.13
   * - S9.2
     - A row could name a figure that no bench of its cell prints.
     - A row's figure must be BENCH.FIGURE of a bench of its cell, and the row keys are a fixed set.
     - spec-7.5, spec-8.1 to spec-8.7
   * - S9.3
     - A current of zero, or one above what the tables cover, gave a design or a late table error.
     - Currents must lie above zero, and each device's current density must lie inside its table's finger range, named by table and range.
     - spec-3.3 to spec-3.5b, spec-9.1 to spec-9.10
   * - S9.4
     - A DAC of other than 4 bits was accepted.
     - The reader takes 4 bits only, the number the block draws.
     - spec-10.1, spec-10.2
   * - S9.5
     - A VCM outside the headroom window, or beyond the swept V_SB, gave a design or a table error that named no key.
     - The reader runs the core's operating-point model at every lock corner and codes 0 and 15, and refuses a VCM outside the window, naming vcm_v.
     - spec-11.1 to spec-11.5
   * - S9.6
     - A corner named tt could hold other settings, and a corner could repeat another under a new name.
     - tt must be typical at the nominal supply and 27 degC, and a repeated set of settings fails.
     - spec-12.1 to spec-12.5
   * - S9.7
     - Tables that lacked a corner, length or V_SB of the specification gave a design from the wrong table.
     - ``cisizer::spec::check_tables`` holds the specification against data/gmid and the process file before the size step writes anything.
     - spec-13.1 to spec-13.8
   * - S9.8
     - The size step wrote designs that could not work at a lock corner, with no word.
     - Every saturated device needs V_DS,sat plus 50 mV and the headroom devices 0.3 V at every lock corner and codes 0 and 15. The step prints the three tightest devices and refuses a miss, naming device, corner and code. The default design's tightest device is M4 at ss_hot and code 15, +0.055 V over its need.
     - size-4.1 to size-4.6, and size-4.4, which holds the predicted V_DS of the headroom devices within 10 % of the headroom bench at ss_hot
   * - S9.9
     - A missing verdict, section or figure in the signoff report read as "not measured", a figure at one code was copied to others, and a tt prediction was called the error of a 3-sigma figure.
     - The report step fails on a missing or garbled part, says PARTIAL for a partial run, keeps each figure at its code and puts extracted figures in their own columns.
     - report-1.1 to report-1.10, report-2.1 to report-2.3, report-3.1 to report-3.14
   * - S9.10
     - ``make`` rewrote the committed datasheet.
     - The datasheet goes to build/doc, and ``make datasheet-commit`` is the only target that writes doc/datasheet_cccii.md.
     - the Makefile, and .ci/run, which writes under build/ only
   * - S9.11
     - The kit's length limits were stated twice, with 0.4 um and 0.45 um for the PMOS.
     - Length and width ranges are read once from the kit's model header.
     - netlist-3.4 to netlist-3.7, spec-3.8 to spec-3.8b
   * - S9.12
     - About 18 % of the comments were labels and several names were short.
     - Routine comments became labels and short names whole words in lib/cisizer, bin/cisizer, the Makefile, the layout scripts and the scripts folder. The netlists, benches and GDS came out unchanged.
     - the rebuilt entries of signoff/cccii.toml
