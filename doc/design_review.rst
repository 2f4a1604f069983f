Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases by hand from the npn13G2 model card's ranges and the plan's own figures, and nothing was simulated in the review. The table keeps each finding with the test or run that now covers it. Where a run is named, it was made on the schematic.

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
     - Le2 degenerates stage 2 and sets the gain (0.94 nH). No rppd across Lc1 was needed.
     - sparam s21_db at tt (15.3 dB) and fast_cold (14.1 dB, ``signoff sim signoff/lna.toml sparam --corner fast_cold``). The model's input P1dB comes with the model.
   * - R2
     - Both collector coils returned through the damped VCC decoupling, so the stages shared a resistance in series with each tank.
     - blocker
     - S1 and S2 are core pins with 10 pF undamped bypasses, S1 is fed through 20 ohm and S2 through 9 ohm, and the 64 pF bulk bank is damped with 4 ohm.
     - ``make supply-check``: with VCC ideal, S21 moves 0.02 dB (coupling). With S1 and S2 ideal it moves 0.49 dB at 24.125 GHz, which is the bypass reactance tuned into both tanks. That comparison misses the 0.1 dB aim and is listed in signoff/pending.
   * - R3
     - Emitter ballast on the reference alone multiplied the stage current by up to 3.5.
     - serious
     - Ratios come from emitter counts. Ballast is in the bases (Rb1 and 10 x Rb1). The reference's emitter carries 10 times the DC resistance of its stage's emitter coil, so both sides drop the same voltage.
     - core_dc rows stage1_current and stage2_current at every corner (2.45 to 2.58 mA, 1.51 to 1.62 mA).
   * - R4
     - One Nx = 10 device can't be noise-matched to 50 ohm at 2.5 mA, and a 3 kohm base feed adds up to 1.1 dB.
     - serious
     - Q1 is two repeated Nx = 10 instances (two gave 1.79 dB, three 2.03 dB, four 2.48 dB in .noise). Rb1 is 10 kohm. The noise budget is kept in linear F.
     - noise with per-device shares at tt and slow_hot (design notes). The -25 dBm tone at fast_cold comes with the compression work.
   * - R5
     - A mirror fault at half current moved input P1dB by 2 dB at most, inside the margin.
     - serious
     - Each fault's figure is computed before it is run. The circuit fault that moves the model is stage 2's emitter strapped to GND.
     - The faults come with corners and mismatch, the model and the drawn core. They are listed in signoff/pending.
   * - R6
     - The CPU budget left out fault reruns and the model's drive sweep.
     - serious
     - Bench times are measured and the whole run is timed.
     - Design notes: 1.7 s, 1.8 s, 16.8 s and 2.0 s for sparam, noise, tran and core_dc at slow_cold, and 21 s of wall time for the whole run.
   * - R7
     - Five drive levels 6 dB apart could not fit compression with gain expansion.
     - serious
     - About nine levels 1.5 dB apart, levels outside the model card's range dropped, and a make target against a 1 dB-step sweep.
     - Comes with the model.
   * - R8
     - A ratiometric cascode bias left Q1 0.37 to 0.46 V of VCE at slow_cold.
     - minor
     - A diode-connected npn13G2 over an rppd sets the cascode bases one VBE plus about 0.8 V above ground.
     - core_dc rows headroom_q1 and headroom_q3 (0.63 V and 0.61 V at slow_cold, at most 1.02 V).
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
     - Not built yet. The rule stands in signoff/pending (model_p1db_fit).
   * - S2
     - RF rows could stay on a schematic core with no wire loads, while the extracted core got only a DC row that capacitance can't move.
     - serious
     - sparam, noise and tran will simulate the extracted core and fail without it, and wire loads stay only for the coil leads.
     - Not built yet. Listed in signoff/pending (lna_core_rf_rows).
   * - S3
     - The ring-down had no figure and no limit, so an internal oscillation that barely reaches RFOUT passed.
     - serious
     - tran prints the residual swing at C1, C2, VCC and RFOUT 3 to 8 ns after the tone stops.
     - Row ringdown (at most 0.5 mV) at every corner, 0.058 mV at worst.
   * - S4
     - Stability was never run where fast HBTs meet slow resistors and capacitors, since no locked corner has that crossing.
     - serious
     - Two corners of our own (hbt bcs with res and cap wcs, 2.2 V, -40 and 85 C) hold every row, stability and ring-down included.
     - Rows stability and ringdown at fast_hbt_slow_rc_cold and fast_hbt_slow_rc_hot (mu 1.0235 at worst).
