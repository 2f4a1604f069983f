24 GHz low-noise amplifier on IHP SG13G2
=========================================

The macro is the first gain stage of a 24 GHz receive channel for a contactless vital-sign radar. It amplifies 23.5 to 24.75 GHz from a 50 ohm antenna port into a 50 ohm load with about 15.2 dB of gain and 2.1 dB of noise figure at typical, from a 2.0 V supply at 9.0 mW. Two single-ended cascode stages of npn13G2 HBTs each have inductive emitter degeneration, and each is biased by its own current mirror from its own reference pin. The stage currents follow the reference pins, so other pairs of reference currents give a low-gain mode for strong signals and a sensitivity mode with a lower noise figure, and pulling both pins to ground puts the macro in standby. The input is rated for bursts of -18 dBm, and -20 dBm in the sensitivity mode. The drawn core (``lna_core``) holds the HBTs, the mirrors, every MIM capacitor and the rppd resistors. The five coils sit outside it as lumped models with a Q of 15.

Block diagram
-------------

::

   RFIN -[Cin]- BX ~Lb~ B1 --- Q1 --- Q2 --- C1 ~Lc1~ S1 -[Rs1]- VCC
                           |     |      |      |         |
                    Rb1 ---+    E1     Cb2    [Cc]      Cs1
                     |          ~Le1    |      |
        IB1 --- mirror 1         |     GND     B3 --- Q3 --- Q4 --- C2 ~Lc2~ S2 -[Rs2]- VCC
                                GND            |      |      |      |         |
                                        Rb3 ---+     EQ     Cb4   [Cout]     Cs2
                                         |           [Rs]    |      |
                             IB2 --- mirror 2        E3     GND   RFOUT
                                                     ~Le2
                                                      |
                                                     GND
     ~L~ coil (in lna, outside the core)   [C] cap_cmim in series   Q2, Q4 common base
     Cp2 from C2 and Ro from RFOUT to GND   cascode bases from one VBE-tracking bias
     Rc1, Rc2 rppd across the collector coils, damped 64 pF bulk decoupling on VCC
     Rs rppd ballast from Q3's emitter (EQ) to the E3 pin, in the core
     X1 (Q1 to Q2) and X3 (Q3 to Q4) each clamped by two diode-connected HBTs to GND

Q1 (two Nx = 10 devices at 2.5 mA) is sized for noise match, and Lb, Le1 and Cin match it to 50 ohm. Le2 sets the gain of stage 2 (1.5 mA). Q3's emitter reaches E3 through Rs, a 30 ohm rppd ballast, and mirror 2's reference resistor is ten times Rs, so stage 2 follows its mirror whatever the DC resistance of Le2. Rc1 across Lc1 keeps the interstage gain low, and Rc2 across Lc2 damps the output tank lightly, so the gain is taken after Q3, whose emitter current clips first under a large drive. Cout and Cp2 match the output. Two diode-connected Nx = 1 HBTs in series from each cascode midpoint to GND (Qc1a and Qc1b on X1, Qc3a and Qc3b on X3) hold Q1 and Q3 under the model card's 1.6 V limit of VCE when the references are off. In use they carry only nanoamps, and their 1.7 fF at each midpoint is inside every figure below.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFIN
     - input
     - 50 ohm RF input, DC-blocked on die
   * - RFOUT
     - output
     - 50 ohm RF output, DC-blocked on die, 2 kohm to GND
   * - VCC
     - supply
     - 1.8 to 2.2 V, 2.0 V typical
   * - GND
     - ground
     - the only ground, also the substrate
   * - IB1
     - input
     - stage-1 reference, 250 uA from a source with 200 kohm to VCC in the nominal mode (256 uA into the pin at typical in core_dc, extracted core)
   * - IB2
     - input
     - stage-2 reference, 150 uA from a source with 200 kohm to VCC in the nominal mode (156 uA into the pin at typical in core_dc, extracted core)

The core cell ``lna_core`` has the pins above and one TopMetal2 pin for each coil terminal, BX at the west edge and the others at the south edge (Coils and Integration, below).

.. list-table::
   :header-rows: 1

   * - Core pin
     - Coil
     - Value (Q = 15 at 24.125 GHz)
   * - BX, B1
     - Lb, input series coil
     - 0.36 nH
   * - E1, GND
     - Le1, stage-1 emitter
     - 90 pH
   * - C1, S1
     - Lc1, interstage tank
     - 0.45 nH
   * - E3, GND
     - Le2, stage-2 emitter
     - 1.05 nH
   * - C2, S2
     - Lc2, output tank
     - 0.43 nH

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typical
     - Max
   * - Supply VCC
     - 1.8 V
     - 2.0 V
     - 2.2 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - IB1 from a 200 kohm source on VCC, nominal mode
     -
     - 250 uA
     -
   * - IB2 from a 200 kohm source on VCC, nominal mode
     -
     - 150 uA
     -
   * - IB1 and IB2 from 200 kohm sources on VCC, low-gain mode
     -
     - 125 uA, 215 uA
     -
   * - IB1 and IB2 from 200 kohm sources on VCC, sensitivity mode
     -
     - 600 uA, 170 uA
     -
   * - IB1 and IB2 to GND, standby
     -
     - 10 kohm
     - 10 kohm
   * - Input power at RFIN, 24.125 GHz, nominal mode
     -
     -
     - -18 dBm
   * - Input power at RFIN, 24.125 GHz, sensitivity mode
     -
     -
     - -20 dBm

The benches feed each reference as a Norton source (the current in parallel with 200 kohm from the board supply), and the stage currents follow the pin currents one to ten. Every figure of this datasheet is made with that feed. With exactly these currents into the pins, the lowest in-band S21 with the lossy coils (Lc1 and Lc2 short) fails at slow_hbt_fast_rc_hot and the sensitivity mode's gainiest-coil input P1dB on the transistors fails at fast HBTs with slow resistors and capacitors at -40 C (``signoff sim signoff/lna.toml sparam`` and ``model`` at those corners with ``--at norton=1e15``, extracted core). In standby they disconnect the Norton source and pull the pin to GND through 10 kohm instead. The supply reaches VCC through 1 nH and 0.2 ohm of bond wire with 100 pF on the board.

Instantiating the macro
-----------------------

``spice/lna.spice`` holds the top level. It places the extracted or schematic ``lna_core``, the coil model and the five coils, and a 4 fF lead for each coil terminal::

   .include lna_core.spice       * extracted core (make extracted) or build/lvs/lna_core.spice
   .include spice/lna.spice
   Xlna rfin rfout vcc 0 ib1 ib2 lna

Each coil is an inductance in series with a DC resistance and an RF loss that only AC sees, with its own capacitance to GND at both terminals (``.subckt coil`` in spice/lna.spice). At 24.125 GHz the two resistances together give the coil its Q, and below the band the RF part falls with frequency, so the model is never lossier than a spiral there. It leaves out the substrate's loss, the coupling between coils and any change of Q with temperature, and a run states Q at its own temperature. The defaults are the coils of this datasheet: Q = 15, the nominal inductances, a DC resistance of a quarter of each coil's loss at Q = 15 and no capacitance of their own, with only the 4 fF leads. Each property can be set for all coils at once (``coil_q``, ``coil_dc``, ``coil_cself``) or for one coil (``le2_q``, ``lc1_scale`` and so on), as a ``.param`` after the include or with ``signoff sim --at``. The Coils section below gives what a drawn coil may be.

Electrical characteristics
--------------------------

Every figure below is from ``signoff run signoff/lna.toml`` as ``.ci/run`` runs it on a clean clone (build/signoff/lna/spec/values.csv), on the capacitance extraction of the drawn core with the coil models, in the nominal mode. Only documents changed after that run. Input P1dB and the model's S21 are on the real-number model fitted at each corner, and the direct P1dB is interpolated between the transistor drive levels of the same run. The worst figure is over the ten corners of signoff/lna.toml: the four locked ones (tt, slow_hot, slow_cold, fast_cold) and six crossings of fast or slow HBTs with fast or slow resistors and capacitors.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 22 22

   * - Parameter
     - Limit
     - Typical
     - Worst (corner)
     - From
   * - S21, 23.5 to 24.75 GHz (lowest)
     - at least 10 dB
     - 14.87 dB
     - 11.47 dB (slow_hbt_fast_rc_hot)
     - extracted layout
   * - S21 at 24.125 GHz
     -
     - 15.16 dB
     - 11.85 dB (slow_hbt_fast_rc_hot)
     - extracted layout
   * - S11 in band (highest)
     - at most -7 dB
     - -15.53 dB
     - -13.11 dB (fast_cold)
     - extracted layout
   * - S22 in band (highest)
     - none
     - -9.24 dB
     - -5.09 dB (fast_cold)
     - extracted layout
   * - mu, 1 to 75 GHz (lowest)
     - above 1
     - 1.0439
     - 1.0382 (fast_hbt_slow_rc_hot)
     - extracted layout
   * - Noise figure at 24.125 GHz
     - at most 4.0 dB
     - 2.13 dB
     - 3.41 dB (slow_hbt_fast_rc_hot)
     - extracted layout
   * - Noise figure, stretch
     - at most 3.2 dB at typical
     - 2.13 dB
     -
     - extracted layout
   * - Input P1dB at 24.125 GHz
     - at least -25 dBm
     - -20.78 dBm
     - -22.60 dBm (fast_hbt_slow_rc_cold)
     - model
   * - Input P1dB, direct from the drive levels
     - at least -25 dBm
     - -20.81 dBm
     - -22.75 dBm (fast_hbt_slow_rc_cold)
     - extracted layout
   * - Model S21 against the transistors
     - within 0.5 dB
     - 0.006 dB
     - 0.041 dB (fast_cold)
     - model and extracted layout
   * - Supply power, no signal, 2.0 V, 27 C
     - at most 18 mW
     - 8.97 mW
     -
     - extracted layout
   * - Transient gain, -40 dBm tone
     - at least 10 dB
     - 15.26 dB
     - 11.95 dB (slow_hbt_fast_rc_hot)
     - extracted layout
   * - S21 in band over 20 mismatch samples
     - at least 10 dB
     - 13.91 dB (lowest sample)
     - 10.68 dB (slow_hbt_fast_rc_hot)
     - extracted layout
   * - Noise figure over 20 mismatch samples
     - at most 4.0 dB
     - 2.21 dB (highest sample)
     -
     - extracted layout
   * - Stage currents
     - 2.0 to 3.0 mA, 1.2 to 1.8 mA
     - 2.52 mA, 1.51 mA
     - 2.45 to 2.58 mA, 1.47 to 1.54 mA
     - extracted layout
   * - Stage 1 against ten times IB1, stage 2 against ten times IB2
     - 0.9 to 1.1
     - 0.984, 0.967
     - 0.960, 0.948 (slow_hbt_fast_rc_hot)
     - extracted layout
   * - Q1 and Q3 VCE
     - 0.5 to 1.6 V
     - 0.82 V, 0.77 V
     - 0.63 V, 0.57 V (slow_cold)
     - extracted layout
   * - Q2 and Q4 peak VCE, -40 dBm tone
     - at most 2.2 V
     - 1.16 V, 1.22 V
     - 1.26 V, 1.32 V (slow_hbt_fast_rc_cold)
     - extracted layout
   * - Residual swing after the tone
     - at most 0.5 mV
     - 0.049 mV
     - 0.064 mV (slow_cold)
     - extracted layout

S22 has no limit. It is the price of the light output damping that buys the input P1dB, and the image-reject mixer that follows should expect a return loss of 5 dB at the cold fast corner. mu is lowest at the top of its range (75 GHz). A run by hand of the sparam bench from 1 to 200 GHz at fast_hbt_slow_rc_hot (the deck of ``signoff sim`` with its sweep widened, extracted core, before the standby clamps) gave its lowest, 1.016, at 200 GHz.

Operating modes
---------------

The stages run at ten times their reference currents, so the mode is set from outside by the two reference pins alone.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 56

   * - Mode
     - IB1
     - IB2
     - Use
   * - nominal
     - 250 uA
     - 150 uA
     - every row of the specification
   * - low gain
     - 125 uA
     - 215 uA
     - a near reflector or a strong transmitter leak, when headroom matters more than noise
   * - sensitivity
     - 600 uA
     - 170 uA
     - weak targets, above all at the hot corners
   * - standby
     - 0
     - 0
     - powered down, with both pins pulled to GND through at most 10 kohm

The low-gain mode puts stage 1 at 1.29 mA and stage 2 at 2.13 mA at typical. Less current in stage 1 takes gain away, and more in stage 2 lets Q3 swing further before its emitter current clips. Stage 2's output swing caps the output 1 dB point, which is the input P1dB plus S21 less 1 dB: about -6.6 dBm in the nominal mode and -3.2 dBm in this one at typical. The input P1dB therefore rises only about as far as the gain falls, and the noise figure is not held to the specification. S21 and NF are printed against the specification's limits without gating anything.

The sensitivity mode puts stage 1 at 5.92 mA and stage 2 at 1.70 mA. The extra current in stage 1 takes the noise figure from 2.13 to 1.69 dB at typical and from 3.41 to 2.61 dB at the worst corner. More gain ahead of Q3 lowers the input P1dB, so IB2 goes up to 170 uA as well, which keeps the input P1dB above -25 dBm with the gainiest coils that the Coils section allows (design notes, Sensitivity mode). The cost is 7.9 mW at typical, Q1's headroom (0.528 V at slow_hot against the 0.5 V limit) and 2 dB of input rating (Maximum input power).

Every figure in the table below is from the same ``signoff run signoff/lna.toml`` on a clean clone as the electrical characteristics above, on the extracted core, and each mode has its own rows there. S21 at 24.125 GHz has no row in the low-gain and sensitivity modes and is read from the sparam bench's output at the pair in that run. The worst figure is over the ten corners, and the input P1dB is on the model unless it says direct.

.. list-table::
   :header-rows: 1
   :widths: 12 28 16 14 30

   * - Mode
     - Parameter
     - Limit
     - Typical
     - Worst (corner)
   * - nominal
     - Stage currents
     - 2.0 to 3.0 mA, 1.2 to 1.8 mA
     - 2.52, 1.51 mA
     - 2.45 to 2.58, 1.47 to 1.54 mA
   * -
     - S21, 23.5 to 24.75 GHz (lowest)
     - at least 10 dB
     - 14.87 dB
     - 11.47 dB (slow_hbt_fast_rc_hot)
   * -
     - Noise figure at 24.125 GHz
     - at most 4.0 dB
     - 2.13 dB
     - 3.41 dB (slow_hbt_fast_rc_hot)
   * -
     - Input P1dB
     - at least -25 dBm
     - -20.78 dBm
     - -22.60 dBm (fast_hbt_slow_rc_cold)
   * -
     - Supply power, 2.0 V, 27 C
     - at most 18 mW
     - 8.97 mW
     -
   * - low gain
     - Stage currents
     - none
     - 1.29, 2.13 mA
     - 1.25 to 1.32, 2.08 to 2.16 mA
   * -
     - Input P1dB
     - at least -19 dBm
     - -14.29 dBm
     - -17.04 dBm (fast_hbt_slow_rc_cold)
   * -
     - Input P1dB, direct
     - at least -19 dBm
     - -14.41 dBm
     - -17.16 dBm (fast_hbt_slow_rc_cold)
   * -
     - Drive levels kept by the model bench
     - all nine
     - 9
     - 8 (fast_cold), unmet
   * -
     - S11 in band (highest)
     - at most -7 dB
     - -12.03 dB
     - -11.08 dB (slow_hot)
   * -
     - mu, 1 to 75 GHz (lowest)
     - above 1
     - 1.0436
     - 1.0380 (fast_hbt_slow_rc_hot)
   * -
     - Model S21 against the transistors
     - within 0.5 dB
     - 0.005 dB
     - 0.059 dB (fast_hot_low)
   * -
     - Stage 1 against ten times IB1, stage 2 against ten times IB2
     - 0.9 to 1.1
     - 0.987, 0.964
     - 0.963, 0.946 (slow_hbt_fast_rc_hot)
   * -
     - Q1 and Q3 VCE
     - 0.5 to 1.6 V
     - 0.85, 0.74 V
     - 0.65, 0.54 V (slow_cold)
   * -
     - Supply power, 2.0 V, 27 C
     - at most 18 mW
     - 7.65 mW
     -
   * -
     - S21 at 24.125 GHz
     -
     - 12.12 dB
     - 8.39 dB (slow_hbt_fast_rc_hot)
   * -
     - S21, 23.5 to 24.75 GHz (lowest)
     - printed against 10 dB
     - 11.81 dB
     - 8.02 dB (slow_hbt_fast_rc_hot)
   * -
     - Noise figure at 24.125 GHz
     - printed against 4.0 dB
     - 3.07 dB
     - 5.03 dB (slow_hbt_fast_rc_hot)
   * - sensitivity
     - Stage currents
     - none
     - 5.92, 1.70 mA
     - 5.78 to 6.06, 1.65 to 1.73 mA
   * -
     - Noise figure at 24.125 GHz
     - at most 2.8 dB
     - 1.69 dB
     - 2.61 dB (slow_hbt_fast_rc_hot)
   * -
     - Noise figure, aim
     - at most 1.7 dB at typical
     - 1.69 dB
     -
   * -
     - S21, 23.5 to 24.75 GHz (lowest)
     - at least 10 dB
     - 17.53 dB
     - 14.62 dB (slow_hbt_fast_rc_hot)
   * -
     - S21 at 24.125 GHz
     -
     - 17.81 dB
     - 15.00 dB (slow_hbt_fast_rc_hot)
   * -
     - S11 in band (highest)
     - at most -7 dB
     - -15.58 dB
     - -10.08 dB (fast_cold)
   * -
     - mu, 1 to 75 GHz (lowest)
     - above 1
     - 1.0437
     - 1.0380 (fast_hbt_slow_rc_hot)
   * -
     - Input P1dB
     - at least -25 dBm
     - -21.57 dBm
     - -23.14 dBm (fast_hbt_slow_rc_cold)
   * -
     - Input P1dB, direct
     - at least -25 dBm
     - -21.80 dBm
     - -23.37 dBm (fast_hbt_slow_rc_cold)
   * -
     - Input P1dB, gainiest coils
     - at least -25 dBm
     - -22.81 dBm
     - -24.65 dBm (fast_hbt_slow_rc_cold)
   * -
     - Input P1dB, direct, gainiest coils
     - at least -25 dBm
     - -22.98 dBm
     - -24.79 dBm (fast_hbt_slow_rc_cold)
   * -
     - Model S21 against the transistors
     - within 0.5 dB
     - 0.000 dB
     - 0.049 dB (fast_cold)
   * -
     - Stage 1 against ten times IB1, stage 2 against ten times IB2
     - 0.9 to 1.1
     - 0.978, 0.966
     - 0.957, 0.947 (slow_hbt_fast_rc_hot)
   * -
     - Q1 and Q3 VCE
     - 0.5 to 1.6 V
     - 0.76, 0.74 V
     - 0.528, 0.533 V (slow_hot)
   * -
     - Supply power, 2.0 V, 27 C
     - at most 18 mW
     - 16.89 mW
     -
   * - standby
     - Supply current, 2.0 V, 27 C
     - at most 80 uA
     - 56.8 uA
     -
   * -
     - Largest VBE magnitude, any HBT, at the DC point
     - at most 1.6 V
     - 0.774 V
     - 0.852 V (slow_hbt_fast_rc_cold)
   * -
     - Largest reverse VCB, any HBT
     - at most 5.1 V
     - 1.152 V
     - 1.249 V (slow_hbt_fast_rc_cold)
   * -
     - Largest VCE of Q1, Q3, the references, the cascode-bias diode and the clamps
     - at most 1.6 V
     - 1.152 V
     - 1.249 V (slow_hbt_fast_rc_cold)
   * -
     - Q2 and Q4 VCE
     - at most 2.2 V
     - 0.85, 0.86 V
     - 0.95, 0.97 V (fast_hbt_slow_rc_hot)
   * -
     - DC point by Newton iteration, gmin or source stepping
     - at every corner
     - met
     - met at every corner
   * -
     - S21 at 24.125 GHz
     - printed
     - -72.8 dB
     - -71.6 dB (slow_hot)
   * -
     - S11 in band (highest)
     - printed against -7 dB
     - -1.71 dB
     - -1.28 dB (fast_cold)

The reference currents in the ratios are measured at the pins, and include what flows through each reference's 200 kohm source resistance (256 and 156 uA at typical in the nominal mode, 131 and 220 uA in the low-gain mode and 605 and 176 uA in the sensitivity mode, from the same core_dc runs). In the low-gain mode the hot corners with slow HBTs fall below the specification's S21 and NF, and fast_hot_low below its S21, so the mode is not a drop-in for the nominal one there. The sensitivity mode meets the specification's limits on S21, S11, stability, input P1dB and power at every corner, and has a tighter noise limit of its own.

One goal of the low-gain mode is not met. At fast_cold its top drive level, 3.7 dB past the 1 dB point, takes Q4's VCE to 2.073 V, so the model bench keeps eight of its nine levels. The 1 dB point itself is reached inside the model card's range and interpolated, not bounded. Of six pairs tried, those that keep all nine levels there reach at best -20.12 dBm, under the mode's -19 dBm, so the row stands in signoff/pending (design notes, Low-gain mode).

Standby
~~~~~~~

To enter standby, turn both reference sources off and pull IB1 and IB2 to GND through at most 10 kohm each, for example with an NMOS switch at each pin. Never leave the pins open. A current source that is switched off still has its output resistance to the supply, and with the benches' 200 kohm that feeds a few microamps into each pin, which the mirror multiplies by ten. The standby rows run with 10 kohm to GND and the Norton sources disconnected (``standby=1`` in benches/supply.inc).

With no reference current, Q1 and Q3 carry only leakage and the clamps hold X1 and X3, so every HBT stays inside the model card's limits at the DC standby point (the table above). The cascode-bias divider stays on from VCC, so the macro still draws 56.8 uA at typical, against an aim of 10 uA (design notes, Standby current). RFIN is not matched in standby, and S21 is about -72 dB.

Changing modes
~~~~~~~~~~~~~~

A mode change is a step of the reference currents, and the stages follow through the mirrors. benches/modes.spice starts from the nominal operating point and steps the pins through standby, nominal, low gain, sensitivity and nominal again, 2 us in each state with 10 ns edges. Each settling time runs from the step to the last exit of the stage current from a band of 2% around its operating point at the new pair, computed in the same deck. The rows allow 1000 ns, and the aim is 100 ns. Standby is judged by its supply current 1 us after the step. Figures are from the modes bench in the same sign-off run, and the slowest settling of every change is at fast_hbt_slow_rc_cold.

.. list-table::
   :header-rows: 1
   :widths: 44 16 14 26

   * - Mode change (modes bench)
     - Limit
     - Typical
     - Worst (corner)
   * - Wake-up, standby to nominal, stage 1 and stage 2
     - at most 1000 ns
     - 44.6, 46.8 ns
     - 63.8, 66.5 ns (fast_hbt_slow_rc_cold)
   * - Nominal to low gain, stage 1 and stage 2
     - at most 1000 ns
     - 22.4, 17.7 ns
     - 28.2, 20.2 ns (fast_hbt_slow_rc_cold)
   * - Low gain to sensitivity, stage 1 and stage 2
     - at most 1000 ns
     - 16.6, 23.1 ns
     - 23.6, 33.2 ns (fast_hbt_slow_rc_cold)
   * - Sensitivity to nominal, stage 1 and stage 2
     - at most 1000 ns
     - 19.9, 23.3 ns
     - 26.2, 30.0 ns (fast_hbt_slow_rc_cold)
   * - Supply current 1 us after the step into standby
     - at most 80 uA
     - 56.5 uA
     - 70.2 uA (fast_cold)
   * - Largest VBE magnitude, any HBT, during the changes
     - at most 1.6 V
     - 0.827 V
     - 0.895 V (slow_cold)
   * - Largest reverse VCB, any HBT
     - at most 5.1 V
     - 1.152 V
     - 1.245 V (fast_hbt_slow_rc_hot)
   * - Largest VCE of Q1, Q3, the references, the cascode-bias diode and the clamps
     - at most 1.6 V
     - 1.299 V
     - 1.430 V (fast_cold)
   * - Q2 and Q4 peak VCE
     - at most 2.2 V
     - 1.143, 1.192 V
     - 1.241, 1.287 V (slow_hbt_fast_rc_cold)

A 2% band is worth about 0.1 dB of gain. In the bias sweep at typical, S21 at 24.125 GHz rises by 0.54 dB as both references go from 0.9 to 1.0 of nominal, about 0.11 dB for each 2% of both stage currents, and IB1 alone from 250 to 300 uA adds 0.67 dB, about 0.07 dB for 2% of stage 1 (build/records/bias_sweep/tt.txt and ib1_tt.txt). Once both stages are inside their bands, the gain is therefore within about 0.1 dB of its settled value, and a receiver can count the macro as ready 100 ns after it steps the references.

Reference pins
~~~~~~~~~~~~~~

Each pin sits one VBE above its mirror's emitter resistor. The pin voltages below are from core_dc at each pair, at tt and slow_cold, run by hand from the decks of ``signoff sim signoff/lna.toml core_dc`` with a print of v(ib1) and v(ib2) added (extracted core). The source that feeds a pin needs compliance up to the highest of them, 0.98 V.

.. list-table::
   :header-rows: 1

   * - Mode
     - IB1
     - IB1 pin, tt and slow_cold
     - IB2
     - IB2 pin, tt and slow_cold
   * - nominal
     - 250 uA
     - 0.83, 0.90 V
     - 150 uA
     - 0.87, 0.94 V
   * - low gain
     - 125 uA
     - 0.79, 0.87 V
     - 215 uA
     - 0.91, 0.98 V
   * - sensitivity
     - 600 uA
     - 0.90, 0.97 V
     - 170 uA
     - 0.88, 0.95 V

The rows hold the design at these three pairs only. The modes span 125 to 600 uA on IB1 and 150 to 215 uA on IB2, and ``make bias-sweep`` records what happens between and beyond them at tt, slow_hbt_fast_rc_hot and fast_cold: both references scaled together from 0.5 to 1.5 times the nominal pair (IB1 125 to 375 uA, IB2 75 to 225 uA), and IB1 alone from 250 to 600 uA with IB2 at 150 uA. Scaled down together, the references cost slow_hbt_fast_rc_hot the lowest in-band S21 and the noise figure at 0.7 of nominal and below (9.15 dB and 4.11 dB at 0.7), while tt and fast_cold hold every row down to 0.5. Scaled up, every row holds to 1.5 times. IB1 alone holds every row up to 600 uA (build/records/bias_sweep/ib1_summary.txt). The records of both references scaled together predate the standby clamps, which lowered S21 by about 0.1 dB. Beyond 600 uA on IB1 the next limit is Q1's headroom, which is already 0.528 V at slow_hot in the sensitivity mode.

.. image:: plot_ib1.png

Noise figure, S21, the model's input P1dB and the supply power against IB1 from 250 to 600 uA with IB2 at 150 uA, from ``make bias-sweep`` on the extracted core at tt, slow_hbt_fast_rc_hot and fast_cold. The noise figure falls from 3.41 to 2.62 dB at slow_hbt_fast_rc_hot and from 2.13 to 1.69 dB at typical, most of it by 400 uA, while S21 rises by 1.9 to 3.0 dB and the input P1dB falls by 1.4 to 2.0 dB. The power rises from 8.97 to 16.47 mW at typical, and fast_cold reaches 18.5 mW at 600 uA, above the 18 mW that applies at typical only. The sensitivity mode sits at the right edge with IB2 raised to 170 uA, which gives back about 1 dB of input P1dB.

Maximum input power
-------------------

RFIN takes bursts of up to -18 dBm at 24.125 GHz in the nominal mode, and up to -20 dBm in the sensitivity mode, and the amplifier is back to within 0.1 dB of its small-signal gain 10 ns after the burst ends. At every corner every HBT stays inside the model card's vbe_max and vbc_max, and every HBT except Q2 and Q4 under its vce_max of 1.6 V. Q2 and Q4, whose bases are held at RF ground by Cb2 and Cb4, reach at most 2.2 V of VCE. That is above the card's vce_max, and it is the safe operating area behind a low-impedance base in *How it works* (SiGe chips, from specification to verified layout), table of sign-off checks. The overdrive bench runs a -40 dBm probe tone from the operating point, adds a 20 ns burst at the rated power from 5 to 25 ns, and reads the probe gain and the stage currents again from 35 to 36 ns. Each set of rows also runs with the gainiest coils that the Coils section allows (Q of 30, each inductance 2% off in the sign that raises the gain), which put more gain ahead of Q3 and raise every swing. Figures are from the same sign-off run on the extracted core. The low-gain mode has no overdrive rows and no rating of its own.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 20 20

   * - During a -18 dBm burst, nominal mode
     - Limit
     - Typical
     - Worst (corner)
     - Gainiest coils, worst (corner)
   * - Largest VBE magnitude, any HBT
     - at most 1.6 V
     - 0.844 V
     - 0.914 V (slow_cold)
     - 0.922 V (slow_cold)
   * - Largest reverse VCB, any HBT
     - at most 5.1 V
     - 0.929 V
     - 1.056 V (fast_cold)
     - 1.261 V (fast_cold)
   * - Largest VCE of Q1, Q3, the references, the cascode-bias diode and the clamps
     - at most 1.6 V
     - 1.210 V
     - 1.474 V (fast_hbt_slow_rc_cold)
     - 1.544 V (fast_hbt_slow_rc_cold)
   * - Q2 peak VCE
     - at most 2.2 V
     - 1.540 V
     - 1.778 V (fast_hbt_slow_rc_cold)
     - 1.848 V (fast_hbt_slow_rc_cold)
   * - Q4 peak VCE
     - at most 2.2 V
     - 1.612 V
     - 1.814 V (fast_cold)
     - 1.994 V (fast_cold)
   * - Probe gain 10 ns after, against before
     - within 0.5 dB
     - -0.05 dB
     - -0.08 dB (fast_hbt_slow_rc_hot)
     - -0.09 dB (fast_hbt_slow_rc_hot)
   * - Stage-1 current 10 ns after
     - within 5%
     - -1.0%
     - -2.3% (fast_hbt_slow_rc_cold)
     - -2.5% (fast_hbt_slow_rc_cold)
   * - Stage-2 current 10 ns after
     - within 5%
     - -0.5%
     - +1.0% (fast_hbt_slow_rc_cold)
     - +1.0% (fast_hbt_slow_rc_cold)

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 20 20

   * - During a -20 dBm burst, sensitivity mode
     - Limit
     - Typical
     - Worst (corner)
     - Gainiest coils, worst (corner)
   * - Largest VBE magnitude, any HBT
     - at most 1.6 V
     - 0.850 V
     - 0.919 V (slow_cold)
     - 0.927 V (slow_cold)
   * - Largest reverse VCB, any HBT
     - at most 5.1 V
     - 1.033 V
     - 1.118 V (fast_cold)
     - 1.334 V (fast_cold)
   * - Largest VCE of Q1, Q3, the references, the cascode-bias diode and the clamps
     - at most 1.6 V
     - 1.213 V
     - 1.475 V (fast_hbt_slow_rc_cold)
     - 1.544 V (fast_hbt_slow_rc_cold)
   * - Q2 peak VCE
     - at most 2.2 V
     - 1.590 V
     - 1.761 V (fast_hbt_slow_rc_cold)
     - 1.835 V (fast_hbt_slow_rc_cold)
   * - Q4 peak VCE
     - at most 2.2 V
     - 1.704 V
     - 1.874 V (fast_cold)
     - 2.063 V (fast_cold)
   * - Probe gain 10 ns after, against before
     - within 0.5 dB
     - -0.002 dB
     - -0.008 dB (fast_hbt_slow_rc_hot)
     - -0.009 dB (fast_hbt_slow_rc_hot)
   * - Stage-1 current 10 ns after
     - within 5%
     - -0.05%
     - -0.39% (fast_hbt_slow_rc_cold)
     - -0.48% (fast_hbt_slow_rc_cold)
   * - Stage-2 current 10 ns after
     - within 5%
     - -0.12%
     - -0.26% (fast_hbt_slow_rc_hot)
     - -0.34% (fast_hbt_slow_rc_hot)

Q3 sets the rating. Its emitter follows its base through Rs and Le2, so its VCE carries the whole interstage swing, and at -17 dBm it reaches 1.537 V at fast_hbt_slow_rc_cold, and 1.607 V at -16 dBm (``signoff sim`` of the overdrive bench at that corner, extracted core). ``make overdrive-sweep`` steps the burst from -20 to 0 dBm in 2 dB steps at tt, fast_cold and slow_cold (design notes, Overdrive sweep). In its ``signoff sim`` run on the design before the standby clamps, Q3 passes 1.6 V first, at -14 dBm at fast_cold and -10 dBm at tt. Next goes the stage-1 recovery at slow_cold at -12 dBm, and at -10 dBm Q2 and Q4 pass 2.2 V at fast_cold. No HBT passes vbe_max or vbc_max up to 0 dBm, but a 0 dBm burst leaves stage 1 57% low and the gain 4.7 dB low 10 ns after it at tt. The aim was -10 dBm. Three recorded attempts (clamps across the collector coils, a smaller Le2 behind a divider at B3, and smaller base feeds for a faster recovery) each lost margin on a locked row or moved the stress to Q4 (design notes, Overdrive at -10 dBm).

The sensitivity mode puts more gain ahead of Q3. At its pair Q3 reaches 1.535 V at -19 dBm with the coils of this datasheet but 1.612 V with the gainiest ones (fast_hbt_slow_rc_cold, design notes, Sensitivity mode), so that mode is rated 2 dB below the nominal one.

Curves
------

The plots are made by ``make plots`` from the output of the sparam and noise benches and of ``make model-records``, at tt and at three extreme corners. They are committed in doc/.

.. image:: plot_sparam.png

S21, S11 (solid) and S22 (dotted) of the extracted core. The dashed lines mark the band.

.. image:: plot_noise.png

Noise figure over the band from the noise bench (.noise with 50 ohm noiseless ports, T0 = 290 K).

.. image:: plot_p1db.png

Gain against available input power: the model fitted at each corner (lines, drawn up to the highest drive level kept in its fit) beside the transistor drive levels that it was fitted to (points). The dashed line is the -25 dBm limit.

.. image:: plot_bias.png

S21, noise figure, the model's input P1dB and the supply power with both references scaled together from 0.5 to 1.5 times the nominal pair, from ``make bias-sweep`` on the extracted core at tt, slow_hbt_fast_rc_hot and fast_cold, run on the design before the standby clamps, which moved S21 by at most 0.1 dB. The nominal mode sits at 1.0, and the low-gain mode is drawn as its own points at its stage-1 scale (0.5). Reference pins, under Operating modes, gives the scale at which each row is lost. At the lowest scales the model bench's drive window starts above the 1 dB point and gives only an upper bound on the input P1dB. At 1.5 times nominal the macro draws 13.2 mW at tt.

Real-number model
-----------------

``model/lna_model.sv`` models the amplifier on its complex envelope at 24.125 GHz, for system simulations and for records too long for transistor runs. Its parameters come from a file that the model bench writes at each corner (``build/records/model/CORNER/params.txt`` after ``make model-records``). The module reads it at time 0 from the plusarg ``+lna_params=FILE`` and stops on a missing, repeated, unknown or garbled entry.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - clk
     - bit
     - sample clock, one sample on each rising edge
   * - in_i, in_q
     - real
     - incident wave at RFIN in sqrt(W), so that in_i^2 + in_q^2 is the power
   * - out_i, out_q
     - real
     - wave delivered to the 50 ohm load, same units
   * - beyond_fit
     - logic
     - asserted while the drive is above the highest transistor level kept in the fit

Parameters are ``SAMPLE_RATE_HZ`` (the clock rate, which sets the noise bandwidth, 1 GHz by default) and ``SEED`` (1). The input-referred noise is complex Gaussian with (F - 1) k T0 fs of power per sample. For a drive x = p / p_max, where p_max is the highest kept level, the gain in dB and the phase change follow cubics in x (am_1 to am_3, pm_1 to pm_3), so gain expansion before compression is allowed. Above x = 1 the gain continues at its slope at x = 1, kept between -1 and 0 dB/dB, and the phase is held. If the output power stops rising inside the fit, the output is held there.

The model bench (``tclsh benches/model.tcl``, run by signoff at each corner) simulates the extracted core with its coils: sparam for S21, .noise for the noise figure, and one transient from the operating point that steps the drive through a reference level and nine levels 1.5 dB apart, placed from the S21 of the same run. Levels that drive any HBT's VBE past 0.96 V or VCE past 2.0 V (the model card's measured range) are left out of the fit. The bench then fits the cubics, runs the model in Icarus and finds its input P1dB from a drive sweep. The fit never reports a P1dB above the highest kept level, and where even the lowest kept level is more than 1 dB compressed, it prints that level as an upper bound (``ip1db_bound`` is 1, or -1 for a lower bound). In the sign-off run no bound was needed at any corner or mode. All nine levels were kept everywhere except at fast_cold in the low-gain mode (Operating modes) and at fast_cold and slow_hbt_fast_rc_cold in the sensitivity mode with the gainiest coils, where eight were kept.

``make p1db-sweep`` checks the model's P1dB against direct interpolation of a 1 dB-step drive sweep held 6 ns at each level. The difference was 0.08 dB at tt and 0.06 dB at fast_cold on the design before the standby clamps, against 0.5 dB allowed (design notes, Model and P1dB).

What changed from the published SiGe receivers
----------------------------------------------

The architecture follows the cascode LNAs of SiGe sub-THz receivers, such as the single-stage 240 GHz cascode in *Design of a 240-GHz Low Noise Amplifier in 130-nm SiGe BiCMOS technology* (Politecnico di Torino). Three things differ at 24 GHz on SG13G2.

Lower fmax, and what it buys at 24 GHz
   That design uses SG13G3, whose fastest HBTs reach fT of 470 GHz and fmax of 650 GHz (Section 3.2), and its comparison notes that an SG13G2 amplifier near 240 GHz works beyond fmax/2 and must be biased at the current of peak fmax rather than of least noise (Section 5.4). At 24 GHz npn13G2 has an order of magnitude in hand, so we bias Q1 for noise match (two Nx = 10 devices at 2.5 mA), spend the surplus gain on emitter degeneration in both stages, and use two stages where the thesis needs one cascode for all of its gain.

Breakdown near 1.6 V, and the bias that follows
   SG13G3's fast HBT has a BVCEO of 1.5 V (Section 3.2), and the npn13G2 model card flags VCE above 1.6 V. A cascode splits the supply between two devices, so from 1.8 to 2.2 V each CE device keeps 0.57 to 1.01 V and each CB device 1.02 to 1.27 V at DC in the nominal mode (core_dc at the ten corners of the sign-off run), and no DC VCE reaches 1.6 V. The CB bases come from one VBE-tracking divider that follows VCC, and each CE device has its own ratioed mirror with rppd ballast in the bases and an emitter resistor in the reference ten times the stage's own (Le1's typical DC resistance in stage 1, the 30 ohm Rs in stage 2). This follows the thesis's split bias branches (Section 4.7) and the per-stage on-die mirrors of *How it works* (SiGe chips, from specification to verified layout), topology.

Stubs turned into lumped coils
   At 240 GHz the thesis matches with transmission-line stubs that also carry the bias (Section 4.6). At 24 GHz a quarter-wave line on chip is about 1.5 mm long, so we use lumped coils instead, each with a stated Q of 15 and kept outside the drawn core, and the bias enters through the coils' AC-grounded ends (S1, S2) and the mirrors. The coil model's assumptions are given under Instantiating the macro. Because the coils are not drawn, the drawn core's extraction holds only capacitance, and all inductance is in the coil models.

Layout
------

.. image:: lna_core_layout.png

The core is 331 by 346 um (114,526 um2), drawn by ``layout/lna_core.py`` from the kit's PCells. It has zero DRC errors in the kit's KLayout deck and an LVS match of 52 devices and 14 ports (``signoff run signoff/lna_core.toml``). The RF path runs west to east along one row, the coil pins sit on TopMetal2 at the south edge, and the bypass and bulk MIMs fill the north half. The picture is made by ``make picture``.

Coils
-----

The five coils are placed outside the core, against its south-west corner and its south edge, each joined to its pins through about 40 um of 6 um TopMetal2. The figures of this datasheet include that lead as 4 fF at each coil terminal, so a longer lead adds its own capacitance to the tanks and must be taken into the coil's design. Lb spans from BX on the west edge to B1 on the south edge and sits at the corner between them. Lc1 spans C1 and S1, and Lc2 spans C2 and S2, whose pins lie on either side of E3, so Le2 and Lc2 must be drawn apart from each other.

Every row of the nominal mode holds for any set of coils inside the table below, with the allowances used together and in the signs that hurt most. The rows in signoff/lna.toml that prove it are ``coil_dc_`` (both ends of the DC resistance), ``lossy_low_`` and ``lossy_high_`` (the lowest Q, the inductances at the ends of their tolerance in the two sets of signs that lower S21, and 10 fF at every terminal with the rule below), and ``gainy_`` (the highest Q with the signs that raise the gain). The ``sensitivity_gainy_`` rows hold the sensitivity mode's input P1dB and overdrive rows with the gainiest coils as well. They run at all ten corners in ``signoff run signoff/lna.toml``, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 20 22 22

   * - Coil
     - Terminals
     - Inductance
     - DC resistance
     - Own capacitance
     - Design rule
   * - Lb
     - BX, B1
     - 0.36 nH
     - 0 to 1.8 ohm
     - up to 10 fF at each end
     - the impedance at B1, below
   * - Le1
     - E1, GND
     - 90 pH
     - 0 to 0.45 ohm
     - up to 10 fF at E1
     - re-centred
   * - Lc1
     - C1, S1
     - 0.45 nH
     - 0 to 2.3 ohm
     - up to 10 fF at C1
     - re-centred
   * - Le2
     - E3, GND
     - 1.05 nH
     - 0 to 5.3 ohm
     - up to 10 fF at E3
     - re-centred
   * - Lc2
     - C2, S2
     - 0.43 nH
     - 0 to 2.2 ohm
     - up to 10 fF at C2
     - re-centred

For every coil the inductance must be within 2% of the table at 24.125 GHz, and its Q at 24.125 GHz must be at least 14 and at most 30 at every temperature from -40 to 85 C. The loss of an aluminium top metal rises by about 0.4%/K, so a coil made of it meets the Q range when its Q at 27 C is between 17.3 (14 at 85 C) and 22.0 (30 at -40 C). The DC resistance may be anything up to half of the coil's loss at Q = 15 (2 pi f L / 30), which a spiral's DC resistance is well under. The stage currents hold over that range because stage 2 carries a 30 ohm ballast and each mirror's reference ten times its stage's emitter resistance.

A coil whose far end is at RF ground (Le1, Lc1, Le2 and Lc2, with S1 and S2 held by on-die bypass) must be wound to L' = L / (1 + w0^2 L C) at 24.125 GHz, where C is its own capacitance at the hot terminal, so that it presents the table's impedance there. 10 fF re-centres Le2 from 1.05 to 0.85 nH and Lc2 from 0.43 to 0.39 nH. The capacitance is the coil's own. The extracted core's wiring is already inside the figures and must not be added to C. Without the rule, 10 fF at every terminal takes the lowest in-band S21 at slow_hbt_fast_res_hot from 11.58 to 8.14 dB (``signoff sim`` of sparam at that corner with ``--at coil_cself=10e-15``, extracted core), so the rule is not optional.

Lb has both ends live. Its design target is the impedance that Cin and Lb present at B1, looking back towards a 50 ohm source at RFIN. At 24.125 GHz with the table's Lb at Q = 15 and typical capacitors that is 53.2 + j37.8 ohm. The rows hold for the range that Lb's allowances give, 51 to 57 ohm and +31 to +39 ohm (an ac run by hand of Cin, the extracted capacitance of RFIN and BX, the coil model and the leads). A coil with its own capacitance should be wound so that the impedance at B1 stays inside that range.

The emitter coils end on ground. Le1 is only 90 pH, of the order of a few tens of micrometres of wire, so its ground return is part of the coil. The coil's ground end must join the chip's ground plane right beside the coil, on the same plane that the core's GND pin is tied to, and the inductance of that path counts towards the 90 pH and its 2%. As an example, with Le1 at 110 pH (20 pH of unplanned ground return) S21 at 24.125 GHz drops from 15.16 to 14.58 dB and the noise figure rises from 2.13 to 2.20 dB, and at 130 pH they are 14.04 and 2.28 dB (``signoff sim signoff/lna.toml sparam noise --corner tt --at le1_scale=1.2222,1.4444`` on the extracted core). Le2 (1.05 nH) is less sensitive, but its ground return belongs to it in the same way.

``make coil-sweep`` moves each property of each coil alone at five corners and records the first value at which each row is lost (build/records/coil_sweep/summary.txt). doc/plot_coils.png draws the lowest in-band S21 over those corners against each property.

.. image:: plot_coils.png

Integration
-----------

``make views`` builds every view of the macro into build/views, with a manifest that names the run behind each file. Nothing in it is committed. It needs the kit under ``$PDK_ROOT`` and the scikit-rf environment of ``make venv``.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - File in build/views
     - Contents
     - Used for
   * - gds/lna_core.gds
     - the drawn core
     - the chip's GDS, DRC and LVS
   * - lef/lna_core.lef
     - LEF abstract, CLASS BLOCK
     - placement with OpenROAD or by hand
   * - extracted/lna_core.spice
     - core netlist with the extracted wiring capacitance
     - transistor simulation with the integrator's own coils
   * - spice/lna.spice
     - the top level with the coil models at this datasheet's defaults and 4 fF leads
     - the reference for the coils and the figures of this datasheet
   * - touchstone/lna_MODE_CORNER.s2p
     - S-parameters and noise parameters, three modes, ten corners
     - system and link simulation
   * - model/lna_model_MODE_CORNER.txt
     - parameters of the real-number model, three modes, ten corners
     - ``model/lna_model.sv`` (copied beside them) through ``+lna_params=FILE``

Placing the core
~~~~~~~~~~~~~~~~

The abstract is 331 by 346 um with its origin at the core's south-west corner, the same as the GDS. Every metal from Metal1 to TopMetal2 is obstructed over the whole core except at the pins, so no wire of the chip may cross it. Each pin is a rectangle on the core's edge, and the router reaches it from outside. signoff's lef check holds the abstract to the layout on every run of ``signoff run signoff/lna_core.toml``.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 12 20 30

   * - Pin
     - Layer
     - LEF direction, use
     - Edge
     - Rectangle (um)
     - Connects to
   * - RFIN
     - TopMetal1
     - input, signal
     - west
     - 0, 66 to 2, 70
     - 50 ohm antenna line
   * - RFOUT
     - TopMetal2
     - output, signal
     - east
     - 328, 14.75 to 331, 17.25
     - 50 ohm line to the mixer
   * - VCC
     - TopMetal2
     - inout, power
     - west
     - 0, 184 to 3, 189
     - supply pad
   * - GND
     - Metal5
     - inout, ground
     - west
     - 0, 95 to 3, 97
     - the chip's ground plane
   * - IB1
     - Metal3
     - input, signal
     - west
     - 0, 44.5 to 2, 46.5
     - stage-1 reference source
   * - IB2
     - Metal4
     - input, signal
     - north
     - 169.7, 344 to 170.7, 346
     - stage-2 reference source
   * - BX
     - TopMetal2
     - inout, signal
     - west
     - 0, 56 to 3, 60
     - Lb
   * - B1
     - TopMetal2
     - inout, signal
     - south
     - 75, 0 to 79, 4
     - Lb
   * - E1
     - TopMetal2
     - inout, signal
     - south
     - 48, 0 to 52, 4
     - Le1 to ground
   * - C1
     - TopMetal2
     - inout, signal
     - south
     - 128.5, 0 to 132.5, 4
     - Lc1
   * - S1
     - TopMetal2
     - inout, signal
     - south
     - 159.5, 0 to 163.5, 4
     - Lc1
   * - E3
     - TopMetal2
     - inout, signal
     - south
     - 189, 0 to 193, 4
     - Le2 to ground
   * - S2
     - TopMetal2
     - inout, signal
     - south
     - 178, 0 to 182, 4
     - Lc2
   * - C2
     - TopMetal2
     - inout, signal
     - south
     - 231.5, 0 to 235.5, 4
     - Lc2

Supply and references
~~~~~~~~~~~~~~~~~~~~~

VCC is fed from a pad. The benches model the feed as 1 nH and 0.2 ohm of bond wire with 100 pF on the board, and the core carries its own 64 pF of damped bulk decoupling. With that feed, holding VCC ideal moves S21 by 0.007 dB at most (``make supply-check`` at typical on the extracted core), so the macro needs no further decoupling at its pin. The collector coils draw their current through S1 and S2 from on-die resistors on VCC, and the core's GND pin carries the whole supply current (4.48 mA at typical in the nominal mode, core_dc in the sign-off run).

Each reference is a current into its pin, from a source tied to VCC such as a PMOS mirror output. Every figure assumes 200 kohm of output resistance in that source, so a stiffer source must supply the pin currents that this feed gives instead, which Ports and Operating modes list at typical. The pin sits at one VBE above its emitter resistor, at most 0.98 V over the three modes at tt and slow_cold (Reference pins, under Operating modes), so a source from a 1.8 V supply keeps about 0.8 V of compliance. The stage currents follow the pin currents one to ten (Electrical characteristics). In standby the driver of each pin pulls it to GND through at most 10 kohm instead (Standby, under Operating modes).

Touchstone files
~~~~~~~~~~~~~~~~

``make touchstone`` writes ``build/touchstone/lna_MODE_CORNER.s2p`` for the nominal, low-gain and sensitivity modes at each of the ten corners, from the extracted core with its coil models, leads and supply feed (``signoff sim tools/touchstone.toml touchstone`` at each corner, and ``benches/touchstone.tcl``). Port 1 is RFIN and port 2 is RFOUT, both referred to 50 ohm. Each file is Touchstone 1.1 with the option line ``# GHz S MA R 50``. It holds S-parameters from 1 to 75 GHz in 0.125 GHz steps, from an sp analysis with the sparam bench's grid and ports, and a noise block from 18 to 30 GHz with NFmin in dB, the optimum source reflection in magnitude and angle, and Rn normalised to 50 ohm. Comment lines at the top name the corner, its temperature and supply, and the reference currents.

ngspice scales its sp noise by kT at the circuit temperature instead of at 290 K, so the writer multiplies Rn and Fmin - 1 by T / 290 K and leaves the optimum reflection as it is. The files therefore follow the standard definition with T0 = 290 K at every temperature, as the noise bench does. In CI, scikit-rf reads back the typical, slow_hbt_fast_rc_hot and fast_cold files of each mode (``make readback``), and its S21 and noise figure at a 50 ohm source must agree with the sparam and noise benches of the same corner within 0.05 and 0.1 dB. On this design ``make readback`` found them within 0.001 dB in all three modes.

A simulator that reads Touchstone noise data (scikit-rf, Qucs-S or a commercial RF tool) can use the files directly, for example ``skrf.Network("lna_nominal_tt.s2p").nf(50)``. They describe the macro with the coil models of this datasheet. A chip with other coils must simulate ``extracted/lna_core.spice`` with its own coil models instead.

The figures at 24.125 GHz below are from ``build/touchstone/summary.txt`` of ``make touchstone``, on the extracted core with the coil models:

.. list-table::
   :header-rows: 1

   * - Mode, corner
     - S21
     - NF at 50 ohm
     - NFmin
     - Optimum reflection
     - Rn / 50
   * - nominal, tt
     - 15.16 dB
     - 2.13 dB
     - 2.11 dB
     - 0.088 at 67 deg
     - 0.250
   * - nominal, fast_cold
     - 15.81 dB
     - 1.29 dB
     - 1.23 dB
     - 0.192 at 57 deg
     - 0.163
   * - nominal, slow_hbt_fast_rc_hot
     - 11.85 dB
     - 3.41 dB
     - 3.41 dB
     - 0.022 at 163 deg
     - 0.393
   * - low gain, tt
     - 12.12 dB
     - 3.07 dB
     - 3.04 dB
     - 0.090 at 137 deg
     - 0.301
   * - low gain, slow_hbt_fast_rc_hot
     - 8.39 dB
     - 5.03 dB
     - 4.97 dB
     - 0.126 at -174 deg
     - 0.517
   * - sensitivity, tt
     - 17.81 dB
     - 1.69 dB
     - 1.64 dB
     - 0.141 at 35 deg
     - 0.232
   * - sensitivity, fast_cold
     - 17.82 dB
     - 1.06 dB
     - 0.98 dB
     - 0.231 at 42 deg
     - 0.153
   * - sensitivity, slow_hbt_fast_rc_hot
     - 15.00 dB
     - 2.61 dB
     - 2.60 dB
     - 0.068 at 8 deg
     - 0.352

The optimum reflection stays within 0.25 of the centre of the Smith chart at every corner of every mode, so the input match is already close to the noise match and a 50 ohm source costs at most 0.08 dB against NFmin (0.081 dB in the sensitivity mode at fast_cold).

Cascade with a mixer
~~~~~~~~~~~~~~~~~~~~

The receiver's noise figure follows from Friis' formula, F = F1 + (F2 - 1) / G1, with the amplifier's noise factor F1 and transducer gain G1 from the table above and the mixer's noise factor F2. As an example, we take a mixer with a 10 dB noise figure for a 50 ohm source and a 50 ohm input. The amplifier's S22 of -9 dB at typical makes its available gain about 0.5 dB higher than its transducer gain, which this example leaves out.

.. list-table::
   :header-rows: 1

   * - Mode, corner
     - Amplifier S21, NF
     - Receiver NF with a 10 dB mixer
     - Mixer's share of the noise
   * - nominal, tt
     - 15.16 dB, 2.13 dB
     - 2.81 dB
     - 30%
   * - nominal, fast_cold
     - 15.81 dB, 1.29 dB
     - 1.99 dB
     - 41%
   * - nominal, slow_hbt_fast_rc_hot
     - 11.85 dB, 3.41 dB
     - 4.44 dB
     - 33%
   * - low gain, tt
     - 12.12 dB, 3.07 dB
     - 4.12 dB
     - 35%
   * - low gain, slow_hbt_fast_rc_hot
     - 8.39 dB, 5.03 dB
     - 6.52 dB
     - 37%
   * - sensitivity, tt
     - 17.81 dB, 1.69 dB
     - 2.10 dB
     - 24%
   * - sensitivity, slow_hbt_fast_rc_hot
     - 15.00 dB, 2.61 dB
     - 3.24 dB
     - 26%

About a third of the receiver's excess noise comes from the mixer in the nominal mode, so a mixer with a noise figure much above 10 dB would want a second gain stage or a higher-gain amplifier. In the low-gain mode the mixer's share grows as the gain falls, which is the price of the higher input P1dB. The sensitivity mode gains twice, because its own noise is lower and its extra gain cuts the mixer's share to a quarter, so at the hot slow corner the receiver is 1.2 dB better than in the nominal mode.

Image-reject down-converter (first cut)
---------------------------------------

The second macro of the receive channel, ``irm``, sits behind the LNA and converts 23.5 to 24.75 GHz to a low IF of 70 to 130 MHz with the LO below the signal. It is a Hartley image-reject down-converter: the RF drives two double-balanced Gilbert mixers, an RC-CR polyphase puts their LO drives in quadrature, and a three-stage RC polyphase at the IF adds their outputs so that the image, two IFs below the wanted signal and inside the LNA's band, cancels. It uses npn13G2, rppd and cap_cmim like the LNA, and two coils outside the core with the LNA's coil model. This section gives the first cut on the schematic. Its limits are the project's own targets, and the rows that it misses are listed in signoff/pending.

::

                            +---------- I mixer ----------+
   RFIN -[C]- BX ~Lb~ RFX --+--| T1 (~Le at ERF) --- quad --|-- IFI --+
                            |  +----------------------------+         +-- IF polyphase -- followers -- IFP, IFN
                            |  +---------- Q mixer ----------+         |     (3 stages)               (1 kohm diff.)
                            +--| T1 (~Le at ERF) --- quad --|-- IFQ --+
                               +----------------------------+
   LOIN -[C]- 50 ohm -- LO pair -[C]- RC-CR polyphase (2 stages) -- LO buffers I, Q -- quads' bases
   IBM -- reference and beta helper -- VT to every tail, VTM to the transconductors

A low-side LO at 24.025 GHz puts a 24.125 GHz signal at 100 MHz and its image at 23.925 GHz. Each mixer's transconductor is a pair with no tail: T1 takes the RF on its base and T2's base is at AC ground, both biased from their mirror, so the stack fits under 1.8 V at -40 C. The LO buffers' collectors drive the quads' bases directly, 0.18 V under VCC.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFIN
     - input
     - 50 ohm RF input, DC-blocked on die, driven by the LNA's RFOUT or a 50 ohm source
   * - LOIN
     - input
     - 50 ohm single-ended LO input, DC-blocked on die, 0 dBm nominal, -6 to +6 dBm
   * - IFP, IFN
     - output
     - differential IF into 1 kohm differential, at 0.95 V at typical (0.65 to 1.18 V over the corners)
   * - VCC
     - supply
     - 2.0 V typical, 1.8 to 2.2 V, shared with the LNA
   * - GND
     - ground
     - the only ground
   * - IBM
     - input
     - bias reference, 100 uA from a source with 200 kohm to VCC (102 uA into the pin at typical, from core_dc's pin voltage on the schematic); the pin sits at 1.59 V at typical and 1.76 V at 1.8 V and -40 C, so its source needs that compliance

The core ``irm_core`` has three more pins, BX, RFX and ERF, for the two coils: Lb (0.55 nH) from BX to RFX and Le (0.1 nH) from ERF to GND.

Budgets as built
~~~~~~~~~~~~~~~~

The figures come from ``signoff run signoff/irm.toml`` on the schematic with estimated wire loads (run folder build/signoff/irm), at tt unless they name a corner.

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - First cut
   * - Power of irm, tt
     - at most 30 mW
     - 29.16 mW (LO chain 6.8 mA, mixers 6 mA, IF followers 1.2 mA)
   * - Power of lna and irm, tt
     - at most 40 mW
     - 38.36 mW
   * - LO quadrature at the quads' bases, 23.4 to 24.65 GHz
     - 1.0 degree, 0.1 dB
     - 0.60 degree, 0.0015 dB at worst for a small LO (ac at the DC point); failing at the nominal 0 dBm LO drive (design notes, LO quadrature under drive)
   * - IF polyphase image residue, 70 to 130 MHz
     - -41.5 dB (0.7 degree, 0.1 dB)
     - -47.6 dB at worst
   * - Stack at slow_cold, 1.8 V
     - at most 1.8 V, every VCE at least 0.4 V
     - 1.797 V, smallest VCE 0.486 V
   * - SSB noise figure, tt (an estimate)
     - at most 11.5 dB
     - 16.5 dB
   * - Input P1dB
     - at least -3.7 dBm
     - about -16.5 dBm at tt (mixers by hand); not yet a row

Figures of the first cut
~~~~~~~~~~~~~~~~~~~~~~~~

The conversion gain is the differential IF across 1 kohm over half the EMF of the 50 ohm RF source, and IRR is the wanted tone's conversion gain over the image tone's at the same IF. The noise figures are estimates from .noise with the LO held at DC (design notes, Noise estimate).

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - tt
     - Worst (corner)
   * - Conversion gain, 24.125 GHz, IF 100 MHz (tran)
     - at least 6 dB
     - 8.91 dB
     - 1.32 dB (slow_hbt_fast_rc_hot), unmet
   * - Conversion gain at 23.5 and 24.75 GHz (tran_edge)
     - at least 6 dB
     - 9.44, 8.57 dB
     - 0.84 dB (slow_hbt_fast_rc_hot, 24.75 GHz), unmet
   * - IRR at IF 100 MHz (tran)
     - at least 30 dB, aim 35 dB
     - 34.21 dB
     - 32.17 dB (slow_cold)
   * - IRR at IF 70 and 130 MHz (tran)
     - at least 30 dB
     - 34.64, 36.07 dB
     - 30.53 dB (slow_cold, 70 MHz)
   * - IRR with the LO at -6 and +6 dBm (tran_edge)
     - at least 30 dB
     - 37.42, 24.47 dB
     - 19.18 dB (slow_cold, +6 dBm), unmet
   * - IRR over 20 mismatch samples (tran_edge)
     - at least 25 dB
     - 15.01 dB
     - 12.28 dB (slow_cold), unmet
   * - RF and LO S11 (sparam)
     - at most -10 dB
     - -24.2, -20.5 dB
     - -13.8 dB (fast_cold), -18.9 dB (slow_hbt_fast_rc_hot)
   * - LO at RFIN, LO +6 dBm (tran_edge)
     - at most -40 dBm
     -
     - -38.5 dBm (slow_cold), unmet
   * - Quiet IF after a supply ramp (tran_edge)
     - at most 0.5 mV
     -
     - 0.126 mV (fast_hbt_slow_rc_cold)
   * - SSB noise figure estimate (noise)
     - at most 11.5 dB
     - 16.50 dB, unmet
     -
   * - Channel: conversion gain, IRR (rx)
     - at least 16 dB, 30 dB
     - 23.97 dB, 40.11 dB
     - 13.54 dB (slow_hbt_fast_rc_hot), unmet; 35.16 dB (fast_cold)
   * - Channel: compression at -25 dBm (rx)
     - at most 1 dB
     - 5.02 dB
     - 5.87 dB (slow_cold), unmet
   * - Channel noise figure estimate over the LNA's (rx_noise)
     - at most 1.0 dB
     - 2.68 dB (4.81 against 2.13 dB), unmet
     -

The first cut works at typical and at the fast and cold corners. Its LO buffers do not limit, so its gain falls where the HBTs are slow and hot, its IRR follows the buffers' mismatch, and its noise is set by the IF polyphase behind a low mixer gain. The design notes (First cut of the down-converter) give each miss with its cause and the attempts made. The model, the drawn core and the planted faults are not built yet.
