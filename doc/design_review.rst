Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases by hand from the npn13G2 model card's ranges and the plan's own figures, and nothing was simulated in the review. The table keeps each finding with the test or run that now covers it. Figures are from the extracted core unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Nothing set the gain. A cascode into a Q = 15 tank gives 35 to 40 dB, which costs input P1dB one for one.
     - blocker
     - Le2 degenerates stage 2 and sets the gain (1.15 nH). Rc1 across Lc1 was added later for the broadband interstage (C1).
     - sparam s21_db at tt (15.45 dB) and fast_hbt_slow_rc_cold (18.19 dB). Rows ip1db and direct_ip1db at every corner (-22.49 and -22.68 dBm at worst).
   * - R2
     - Both collector coils returned through the damped VCC decoupling, so the stages shared a resistance in series with each tank.
     - blocker
     - S1 and S2 are core pins with 10 pF undamped bypasses, S1 is fed through 20 ohm and S2 through 9 ohm, and the 64 pF bulk bank is damped with 4 ohm.
     - ``make supply-check``: with VCC ideal, S21 moves by 0.006 dB at most (C6 replaced the comparison with ideal S1 and S2).
   * - R3
     - Emitter ballast on the reference alone multiplied the stage current by up to 3.5.
     - serious
     - Ratios come from emitter counts. Ballast is in the bases (Rb1 and 10 x Rb1). The reference's emitter carries 10 times the DC resistance of its stage's emitter coil, so both sides drop the same voltage.
     - core_dc rows stage1_current and stage2_current at every corner (2.44 to 2.55 mA, 1.45 to 1.56 mA).
   * - R4
     - One Nx = 10 device can't be noise-matched to 50 ohm at 2.5 mA, and a 3 kohm base feed adds up to 1.1 dB.
     - serious
     - Q1 is two repeated Nx = 10 instances (two gave 1.79 dB, three 2.03 dB, four 2.48 dB in .noise). Rb1 is 10 kohm. The noise budget is kept in linear F.
     - noise with per-device shares at tt (design notes), and the row nf at every corner (3.30 dB at worst).
   * - R5
     - A mirror fault at half current moved input P1dB by 2 dB at most, inside the margin.
     - serious
     - Each fault's figure is computed before it is run. The circuit fault that moves the model is stage 2's emitter strapped to GND.
     - The [[fault]] entries: stale_cc fails lvs in signoff/lna_core.toml, stage2_e3_strap fails spec:ip1db at every corner (D2, D3), and stage1_cb2_open is a listed miss of spec:stability (D1).
   * - R6
     - The CPU budget left out fault reruns and the model's drive sweep.
     - serious
     - Bench times are measured and the whole run is timed.
     - Design notes: 1.8 s, 1.6 s, 24.3 s, 1.8 s and 12.8 s for sparam, noise, tran, core_dc and the model bench at slow_cold on the extracted core, and the wall time of the whole run with the gain fault's reruns (153 s).
   * - R7
     - Five drive levels 6 dB apart could not fit compression with gain expansion.
     - serious
     - About nine levels 1.5 dB apart, levels outside the model card's range dropped, and a make target against a 1 dB-step sweep.
     - ``make p1db-sweep`` (0.08 dB at tt and 0.13 dB at fast_cold against 0.5 dB) and the model bench's nine levels at every corner (design notes, Model and P1dB).
   * - R8
     - A ratiometric cascode bias left Q1 0.37 to 0.46 V of VCE at slow_cold.
     - minor
     - A diode-connected npn13G2 over an rppd sets the cascode bases one VBE plus about 0.8 V above ground.
     - core_dc rows headroom_q1 and headroom_q3 (0.62 V and 0.61 V at slow_cold, at most 1.01 V).
   * - R9
     - core_dc on the bare core had no DC path through the coils.
     - minor
     - core_dc runs the core inside ``lna`` with coils, supply network, references and ports.
     - core_dc itself.

Second review
-------------

A second reading of the plan found four more cases. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - The compression fit drops every level that drives a VCE past its limit, so it can extrapolate a P1dB from nearly linear points while the amplifier compresses below -25 dBm.
     - serious
     - The model will never report a P1dB above the highest level kept in its fit, and a direct P1dB from all levels will be held to -25 dBm at every corner.
     - model/fit.tcl with its tests (tests/fit_test.tcl: both bounds, levels over the device range), and the project row direct_ip1db at every corner (-22.68 dBm at worst).
   * - S2
     - RF rows could stay on a schematic core with no wire loads, while the extracted core got only a DC row that capacitance can't move.
     - serious
     - sparam, noise, tran and core_dc simulate the extracted core and fail without it, and wire loads stay only for the coil leads.
     - lna_core is the one cell of signoff/lna.toml, with its layout key.
   * - S3
     - The ring-down had no figure and no limit, so an internal oscillation that barely reaches RFOUT passed.
     - serious
     - tran prints the residual swing at C1, C2, VCC and RFOUT 3 to 8 ns after the tone stops.
     - Row ringdown (at most 0.5 mV) at every corner, 0.070 mV at worst.
   * - S4
     - Stability was never run where fast HBTs meet slow resistors and capacitors, since no locked corner has that crossing.
     - serious
     - Two corners of our own (hbt bcs with res and cap wcs, 2.2 V, -40 and 85 C) hold every row, stability and ring-down included.
     - Rows stability and ringdown at fast_hbt_slow_rc_cold and fast_hbt_slow_rc_hot (mu 1.0369 at worst).

Review of the first cut
-----------------------

The first landed circuit was reviewed by reading its netlists and benches and by running the benches at the configured corners and at further points inside the specification's ranges. Its figures were from the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1
     - At ff with hbt, res and cap bcs, 1.8 V and 85 C the lowest in-band S21 was 9.61 dB, and at hbt wcs with res and cap bcs, 1.8 V and 85 C it was 9.80 dB. The response peaked at 24.5 GHz and moved about 1.2 GHz with the MIM spread.
     - serious
     - Every crossing is a corner of signoff/lna.toml. The tanks were made broadband and centred on 24.125 GHz: an rppd across each collector coil (Rc1, Rc2) sets the loaded Q, Cc is large against Q3's input so that the interstage no longer depends on it, and the output tank holds far less MIM (Cp2 150 to 17 fF).
     - Rows s21, s11, stability and function at all ten corners, on the extracted core (11.61 dB at worst). Row s21_mismatch_worst (20 samples at slow_hbt_fast_res_hot, 10.87 dB at worst).
   * - C2
     - S22 was -8.1 dB at typical but -2.5 to -3.8 dB at the other corners.
     - moderate
     - Rc2 sets the output tank's loss, and Cp2 is small.
     - sparam s22_max_db at every corner (printed, no limit), -8.10 dB (slow_hot) at worst.
   * - C3
     - Cs1 and Cs2 were 82 by 82 um, over the kit's largest MIM (rule MIM.g, 5625 um2).
     - serious
     - Each is two 58 by 58 um instances, in the schematic and the layout.
     - DRC and LVS in ``signoff run signoff/lna_core.toml``.
   * - C4
     - Rdamp (l = 0.35 um) and Rs2 (l = 0.4 um) were shorter than rppd's 0.5 um (rule Rppd.e).
     - serious
     - Both are 0.5 um long, with the width raised to keep the value (50 um and 23 um).
     - DRC and LVS in ``signoff run signoff/lna_core.toml``.
   * - C5
     - Extraction would detune the tanks, and no RF row ran on the extracted core.
     - serious
     - lna_core is the one cell of signoff/lna.toml, with its layout, so every bench simulates its extraction. The estimated wire loads are gone, and only the coil leads outside the core stay (4 fF each). The coils and MIM sizes were tuned again on the extraction.
     - Every row of signoff/lna.toml, printed as met on the extracted layout.
   * - C6
     - R2's comparison with S1 and S2 ideal also removed the bypass reactance that belongs to each tank.
     - minor
     - R2's test is S21 with VCC alone ideal, within 0.1 dB.
     - ``make supply-check`` (fails over 0.1 dB), 0.006 dB.
   * - C7
     - Supply power was 9.06 mW against the 9 mW budget.
     - minor
     - Stage currents trimmed to 2.50 and 1.50 mA by the reference emitter resistors, and the cascode divider leaned from 70 to 61 uA.
     - tran power_mw at tt, 8.93 mW.

Review of the next steps
------------------------

One more reading covered the work planned for the drawn core and the model, with short schematic simulations on a scratch copy. D2, D3 and D5 concern the model and its fault.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - Removing Cb2 from the stage-1 leaf alone would no longer reach the simulation once sparam runs on the extracted core, because the layout script still draws it.
     - blocker
     - The fault's patch removes Cb2 from the leaf and from layout/lna_core.py, and its build line remakes the netlists, the LVS netlist and the GDS.
     - The fault stage1_cb2_open in signoff/lna.toml, meant to fail spec:stability. It is not caught on the extracted core: mu stays at least 1.037 at every corner, because Rc1 and Rc2 damp both tanks, and only S21 collapses. It is listed in signoff/pending as a miss.
   * - D4
     - A stale unit inside a MIM bank passes LVS, which merges parallel devices and allows 1%.
     - serious
     - The stale size is planted on Cc, which stands alone on its nets.
     - The fault stale_cc in signoff/lna_core.toml, which must fail lvs.
   * - D2
     - A strap from E3 to GND drawn in the layout alone shorts two core ports, so extraction stops and the fault is a crash, not a catch.
     - blocker
     - The slip is made in the stage-2 leaf and in the layout script alike, and the fault's build line remakes the netlists and the GDS. Since stage 2 has its ballast, the slip returns the ballast's lower end to GND and leaves E3 on a stub.
     - stage2_e3_strap in signoff/lna.toml: LVS matches with the patch, and the fault fails spec:ip1db at every corner.
   * - D3
     - Under the gain fault, a drive window placed around the clean P1dB lands where the amplifier is far compressed, every level is dropped and the bench fails.
     - blocker
     - The window is placed from the S21 of the same run, and a P1dB outside the kept levels is printed as a bound (the lowest kept level when it is already 1 dB compressed, the highest when none is).
     - The fault run: interpolated at slow_hbt_fast_res_hot (-26.82 dBm), lower bounds at tt and fast_hbt_slow_rc_cold, all under -25 dBm. tests/fit_test.tcl covers both bounds.
   * - D5
     - ``$isunknown`` on a real output goes wrong in Icarus 13, and a NaN or infinity from a log of zero power would go unseen.
     - serious
     - The testbench checks every real output sample for NaN and infinity, and keeps ``$isunknown`` for the bit output beyond_fit.
     - tests/model_test.tcl runs model/lna_model_tb.sv on every parameter case.

Review of the work beyond the specification
-------------------------------------------

The operating modes, the input rating and the integration views were reviewed against the built design, with short runs on scratch copies of the extracted core (core_dc, sparam, noise and the model bench at other reference currents, an overdrive transient and a .sp noise run beside the noise bench).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - E1
     - ngspice's .sp noise is scaled by kT at the circuit temperature, so Touchstone noise parameters would be off away from 27 C (2.84 dB against the noise bench's 3.30 dB at slow_hbt_fast_rc_hot).
     - serious
     - The Touchstone writer (benches/touchstone.tcl) multiplies Rn and Fmin - 1 by T / 290 K and leaves the optimum source reflection alone.
     - tests/touchstone_test.tcl: a matched 3 dB pad gives NFmin 3.00 dB at 290 K and 3.48 dB at 85 C, where ngspice prints 3.00 dB at both. ``make readback`` in CI at tt, slow_hbt_fast_rc_hot and fast_cold in both modes: scikit-rf's noise figure at 50 ohm is within 0.001 dB of the noise bench (3.301 dB at slow_hbt_fast_rc_hot).
   * - E2
     - A rating on vbe_max and vbc_max alone would pass 0 dBm while Q3 reaches 2.06 V of VCE at -10 dBm and fast_cold.
     - serious
     - One maximum input power at which no HBT passes vbe_max or vbc_max, no HBT with a resistive base feed passes 1.6 V of VCE, Q2 and Q4 stay at or under 2.2 V, and the probe gain and stage currents recover within 10 ns. Three attempts at -10 dBm are recorded in the design notes (Overdrive at -10 dBm), and none held the locked rows' margins, so the rating is -18 dBm.
     - The overdrive rows at every corner (Q3's VCE at most 1.50 V, at fast_hbt_slow_rc_cold, in the sign-off run on the extracted core) and ``make overdrive-sweep`` (design notes, Maximum input power and Overdrive sweep).
   * - E3
     - A low-power mode with every row fails S21 (7.59 dB) and NF (4.78 dB) at 138 and 83 uA.
     - serious
     - No low-power mode. Both references are swept together from 0.5 to 1.5 times nominal outside CI.
     - ``make bias-sweep`` and doc/plot_bias.png (design notes, Bias sweep).
   * - E4
     - Raising the references cannot show a higher input P1dB, because Q4's swing caps the output 1 dB point and the model bench drops the top levels.
     - serious
     - A low-gain mode at IB1 125 uA and IB2 215 uA, chosen from six recorded pairs, with rows at every corner. None of the six pairs keeps all nine drive levels at fast_cold and also reaches -19 dBm, so the level row is unmet there (eight levels, the dropped one 3.7 dB past the 1 dB point since the ballast).
     - The ``lowgain_`` rows at every corner, and lowgain_levels_kept in signoff/pending (design notes, Low-gain mode).
   * - E5
     - The new stability fault named no figure, and a fault tied to a mode would rerun only the nominal row.
     - minor
     - stage2_cb4_e3 returns Cb4 to E3 in the leaf and the layout script, and its header gives the expected mu computed before it ran (0.233 to 0.844 over the corners since the ballast went in).
     - The [[fault]] stage2_cb4_e3 fails spec:stability at every corner (design notes, Stability fault).

Review of the sensitivity mode, standby and mode changes
--------------------------------------------------------

The plan for the sensitivity mode, standby and the mode changes was read beside the built design, and its first finding was confirmed on a scratch copy of the extracted core (core_dc with both pins pulled to GND through 10 kohm).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - F1
     - In standby Q1 and Q3 carry only leakage, and X1 and X3 float up towards VCB: 1.38 V of VCE at typical and 1.62 V at fast_hbt_slow_rc_hot at the DC standby point, past vce_max. A short standby dwell hides it.
     - serious
     - Two diode-connected Nx = 1 HBTs in series from X1 to GND and from X3 to GND hold each midpoint near 1.2 V in standby and carry nanoamps in use. Standby is entered by pulling the pins to GND, never by leaving them open.
     - The ``standby_`` rows of core_dc at the DC standby point at every corner (VCE at most 1.25 V).
   * - F2
     - A settled value taken from the end of the same step, a band around a current near zero, or the first entry into the band would let every settling row pass.
     - serious
     - The settled stage currents come from an operating point at each pair in the mode-change deck. measure.tcl's modes step reports the last exit from a 2% band and fails on a trace that is still outside it. Standby is judged by its supply current 1 us after the step.
     - The ``modes_`` rows at every corner, and the settling tests in tests/measure_test.tcl (a known exponential, an overshoot that returns, a trace that never settles).
   * - F3
     - Five states of 1 us at the tone benches' 1 ps step would take tens of minutes at each corner.
     - serious
     - The mode-change bench carries no tone and leaves its step to the simulator, with gear integration.
     - The bench takes 3.4 s at slow_cold (design notes, Mode-change bench).
   * - F4
     - A cascode-bias divider fed from a reference would move VCB with the mode and take Q1's headroom in the sensitivity mode.
     - serious
     - The divider stays on from VCC, and the standby answer is the clamps, not a switched divider. Headroom rows cover every pair.
     - ``headroom_``, ``lowgain_headroom_`` and ``sensitivity_headroom_`` rows at every corner.
   * - F5
     - An operating point at zero current can fall back to a transient without an error, and the old supply include could not express standby.
     - serious
     - benches/supply.inc takes ``standby`` and ``rpull``. core_dc's post step fails the run when ngspice fell back to a transient operating point, and core_dc prints the mirror ratios only above 1 uA of pin current. The standby current is a transient average.
     - standby_op at every corner, the op tests in tests/measure_test.tcl, standby_supply and modes_standby_supply.

Review of the coil requirements
-------------------------------

The coils are the integrator's to build, so the coil model, the bias and the rows were reviewed against what a real spiral does, with trials on scratch copies of the extracted core (sparam, noise and core_dc with parameters added to a copy of spice/lna.spice).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - G1
     - The coil model's loss resistor carried DC, and each mirror's reference had an emitter resistor trimmed to its coil's drop (103 ohm in mirror 2 against Le2's 11.6 ohm). With a coil of no DC resistance stage 2 ran at 2.06 mA at typical and 2.56 mA at fast_cold, and its ratio reached 1.73.
     - blocker
     - The coil model takes its DC resistance apart from its RF loss, which only AC sees. Stage 2 has a 30 ohm ballast in series with Q3's emitter, and mirror 2's reference has ten times it, so the coil's DC drop is small against the ballast's. Mirror 1 keeps a 2 ohm reference resistor, ten times Le1's DC resistance in the middle of its range. Le2 went from 1.15 to 1.05 nH to win back the ballast's gain.
     - The ``coil_dc_`` rows at every corner, at no DC resistance and at half the loss at Q = 15 (ratios 0.92 to 1.03, Q3's VCE at least 0.57 V). mu in every sign-off run with the new model. Design notes, Coil requirements.
   * - G2
     - A re-centring rule fed with the extraction's wiring capacitance would retune Lc1 to 0.31 nH and cut Le2 by 29%.
     - serious
     - Each grounded coil keeps the impedance at its hot terminal, L' = L / (1 + w0^2 L C) with its own capacitance alone, and spice/lna.spice applies the rule when coil_recentre is 1. For Lb the datasheet states the impedance at B1.
     - The ``lossy_`` rows run with 10 fF at every terminal and the rule on.
   * - G3
     - Each allowance was judged alone, and every coil moved one way. The allowances of the plan together (Q 12, 5%, 10 fF re-centred) give 8.65 dB of S21 at slow_hbt_fast_rc_hot.
     - serious
     - ``make coil-sweep`` finds each coil's worst sign for each figure. The ``lossy_low_`` and ``lossy_high_`` rows hold every allowance at once in both sets of signs. Three attempts to hold the plan's allowances are recorded, and the datasheet narrows them to Q 14 and 2%.
     - The ``lossy_`` rows at every corner, build/records/coil_sweep/summary.txt and doc/plot_coils.png. Design notes, Coil requirements.
   * - G4
     - The loss was fixed over temperature, and Q had no stated temperature.
     - serious
     - The datasheet states Q at the temperature of use, at least 14 at 85 C and at most 30 at -40 C, with the room-temperature range that this gives for an aluminium top metal (about 0.4%/K). The rows hold Q 14 and Q 30 at every corner, cold and hot alike.
     - The datasheet's coil table against the ``lossy_`` and ``gainy_`` rows.
   * - G5
     - Q 25 was judged on mu alone, while a better coil raises the gain ahead of Q3 and lowers the input P1dB and the overdrive margin.
     - serious
     - The ``gainy_`` rows hold Q 30, above the plan's 25, with the gain-raising signs on mu, the input P1dB (model and direct), every overdrive row at the rating and the stage currents. The model bench reads the coil parameters from the environment.
     - The ``gainy_`` rows at every corner.

Review of the image-reject down-converter plan
----------------------------------------------

The down-converter's plan was reviewed before its first cut, with the same rules: concrete cases worked by hand from the model card and the plan's own figures, nothing simulated. The fixes are in the plan as it stands, and the first cut was built to it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - H1
     - The Gilbert stack did not fit under 1.8 V at slow_cold. With VBE about 0.9 V, a tail transistor (0.4 V), the degeneration, the transconductor's 0.4 V and the quad's VBE put the quads' bases at 1.75 V or more, while an LO follower could place them at most at 0.8 V.
     - blocker
     - No tail transistor under the transconductors, which are degenerated to GND and base-biased from their mirror. No LO followers: the LO buffers' collectors drive the quads' bases directly, 0.18 V under VCC.
     - core_dc prints the stack of the I mixer term by term, and its rows hold every HBT's VCE at DC to at least 0.4 V, the stack to 1.8 V at slow_cold and the quads' base-collector junctions to 0.3 V forward, at every corner (design notes, First cut of the down-converter).
   * - H2
     - An IRM input P1dB of -10 dBm took the channel to -28.8 dBm at fast_cold, under the channel's -25 dBm row. The -10 dBm came from a 10 dB LNA, not the built 15 to 17.6 dB.
     - serious
     - The IRM's row is derived from the channel: at least -3.7 dBm at every corner, with the inductive degeneration that the plan names as the way to reach it without a resistor's noise.
     - The ip1db and direct_ip1db rows (model bench, not built yet, pending) and rx_ip1db, the channel's compression at -25 dBm in rx at every corner (unmet in the first cut, pending).
   * - H3
     - The IRR budget summed to 27.5 dB, not 30 dB, because amplitude and phase errors add in power.
     - serious
     - eps^2 + phi^2 at most 0.002 (33 dB) on nominal devices, split as LO 1.0 degree and 0.1 dB, IF 0.7 degree and 0.1 dB, I and Q gain 0.05 dB.
     - The quadrature bench's rows lo_phase, lo_amplitude and if_residue at every corner, and the IRR rows of tran and tran_edge.
   * - H4
     - A two-stage IF polyphase could not cover 70 to 130 MHz while RC moves from 0.80 to 1.22 of nominal: 29.7 dB from the filter alone.
     - serious
     - Three stages. The built filter centres its zeros on the band stretched by the RC spread (60.2, 94.2 and 147.6 MHz), because the plan's 0.64, 1 and 1.57 of 100 MHz leave -41.0 dB at the worst corner, against the -41.5 dB share.
     - if_residue at every corner (-47.6 dB), and irr_if_low and irr_if_high at 70 and 130 MHz.
   * - H5
     - The transient rows overran the CI budget, and a 40 ns window biased IRR at 70 and 130 MHz.
     - serious
     - The three IFs share one pair of 100 ns runs (7, 10 and 13 periods), 40 ns only at 100 MHz alone, LO-drive rows at three corners, and the quadrature bench for the faults. The measurement fails a window that holds no whole number of periods of every IF.
     - The CPU table in the design notes, from signoff sim at slow_cold, and the clean-clone CI time there.
