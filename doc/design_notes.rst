Design notes
============

These notes keep what went wrong while the first circuit was designed, with its cause and fix, and the records that the design review asks for. Every figure here is from the schematic, at typical unless a corner is named. The figures in the failure notes come from runs made by hand while the circuit changed, so they describe the versions before each fix.

Sizing records
--------------

Q1 size
   We chose the number of Nx = 10 instances in Q1 from .noise. For each count the input match (Lb, Le1, Cin) and the interstage were searched again for the lowest noise figure with S11 under -13 dB and S21 near 15 dB, on the schematic before wire loads were added. Two instances gave 1.79 dB, three gave 2.03 dB and four gave 2.48 dB, so Q1 is two instances (20 emitters, 2.5 mA). The larger devices lose more to their capacitance and lower fT at this current than they gain from a lower optimum source resistance.

Gain setting
   With Le2 at 0.6 nH the amplifier gave 19.4 dB of S21. Raising Le2 to 0.94 nH brought it to 15.3 dB, inside the 14 to 16 dB window, so no rppd across Lc1 was needed and the tank keeps its Q.

Noise shares
   ``signoff sim signoff/lna.toml noise --corner tt`` gives 1.82 dB (F - 1 = 0.52). Of the amplifier's own output noise, Q1 makes 45% (22% per instance), Q2 19%, the Lb coil 15%, Lc2 4.9%, Q4 3.8%, Lc1 3.3%, Q3 2.2%, Le1 2.0% and Rb1 1.8%. At slow_hot the figure is 2.76 dB, with Q1 43%, Q2 24%, Lb 11% and Q4 5.4%. Q2's share is larger than the plan expected (0.10 of F - 1 for Q2, Lc1 and stage 2 together, where we have 0.10 for Q2 alone), because the cascode node carries both devices' capacitance. It leaves 1.2 dB to the 4.0 dB limit at slow_hot.

Bench times
   CPU time of ``signoff sim signoff/lna.toml BENCH --corner slow_cold --samples 0`` (user plus system, signoff's start-up included): sparam 1.7 s, noise 1.8 s, tran 16.8 s, core_dc 2.0 s. The whole ``signoff run signoff/lna.toml``, with six corners and 20 mismatch samples each of sparam and noise, took 21.5 s of wall time and 123 s of CPU time on 8 cores.

Supply isolation
   ``make supply-check`` runs sparam with 1 uF on S1 and S2, and then with 1 uF on VCC alone. With VCC ideal, S21 at 24.125 GHz moves by 0.02 dB, so the stages barely couple through the bond wire and the bulk bank. With S1 and S2 ideal it moves by 0.49 dB (1.05 dB at the band's low edge), because the 10 pF bypasses add about -0.66 ohm of reactance in series with each collector coil and the tuning includes it. The plan's aim of 0.1 dB against ideal S1 and S2 is not met, and stays in signoff/pending.

Compression by hand
   Before the model exists we ran tran at typical with the tone at -30, -25, -22 and -19 dBm (the deck with pin_dbm changed, run by hand). The gain was 15.39, 15.16, 14.56 and 13.53 dB against 15.47 dB at -40 dBm, so input P1dB sits near -21.8 dBm on the schematic, and Q4's peak VCE reached 1.59 V at -19 dBm. The ip1db row waits for the model's own figure.

Mirror mismatch
   Over 20 mismatch samples at typical (``signoff sim signoff/lna.toml core_dc --corner tt --samples 20``) the stage-1 current spreads from 2.31 to 2.88 mA (sigma 5.9%) and stage 2 from 1.44 to 1.79 mA (sigma 5.8%). S21 in band spreads from 13.0 to 15.3 dB in the same way. Halving Rb1 and the reference's base resistor raised the stage-1 sigma to 7.8%, and quartering them to 9.4%, so the spread comes from the VBE mismatch of the small references (Nx = 2 and 1) rather than from the base-current drops. This is for the mismatch work that comes next.

Failures and fixes
------------------

S2 left without a DC feed
   The first netlist bypassed S2 but fed it from nowhere, so stage 2's collector sat at 15 mV and S21 came out at -4 dB. S2 is now fed from VCC through a 9 ohm rppd (Rs2), which also keeps S2 a net of its own beside VCC.

Stage currents low by the coils' resistance
   Stage 2 ran at 1.30 mA instead of 1.5 mA. The coil model's series resistance (2 pi f0 L / Q) carries DC too, and 1.5 mA through Le2 drops about 9 mV that the mirror's reference didn't see. A 0.6 nH Le2 cost 26% of the current, and the heavier degeneration that sets the gain would cost more. Each reference now has an rppd in its emitter of 10 times its stage's coil resistance (9 ohm in mirror 1, 95 ohm in mirror 2), so both sides of the mirror drop the same voltage. The stages now run at 2.52 and 1.54 mA, and at 2.45 to 2.58 and 1.51 to 1.62 mA over the corners.

Q1 too close to saturation at 1.8 V
   The first cascode bias gave Q1 0.43 V of VCE at slow_hot and 0.46 V at slow_cold, under the 0.5 V that keeps it out of quasi-saturation. The bias follows VCC through the ratio of the divider, so we raised the lower rppd relative to the upper one. Q1 and Q3 now keep 0.61 to 0.66 V at 1.8 V, and 1.02 V at most at 2.2 V.

Slow start-up
   After the supply ramp, stage 1 overshot to 2.70 mA and took about 150 ns to settle to 2.52 mA. The cascode bias node, with 7.5 kohm of divider against 3.3 pF of Cb2, Cb4 and its own capacitor, had a time constant of about 25 ns. We halved both divider resistors (from about 35 to 70 uA of bias current, inside the 0.1 mA budget), and the stage currents now settle within 1% by 100 ns. The quiet window of tran starts at 110 ns.

Output mismatched
   With Cout and Lc2 alone the collector saw the coil's own loss (Q times omega L, about 1.8 kohm) and S22 was -2.4 dB. A 150 fF MIM (Cp2) from C2 to GND with Lc2 at 0.2 nH lowers the tank impedance, and S22 is now -8.1 dB at typical. It is -2.5 to -5 dB at the other corners, because the MIM's spread moves the output tank. No limit applies to S22, and the next round of tuning should make the output tank less sensitive.

mu at the edge of 1 at low frequency
   Below the band the DC-blocked output looked almost lossless, S22 was close to 0 dB and mu was 1.0003 at 1 GHz. A 2 kohm rppd from RFOUT to GND makes the output lossy there, costs about 0.1 dB of gain and gives RFOUT a DC level. mu is now at least 1.0235 from 1 to 75 GHz at every corner, lowest at 75 GHz.

Bypass reactance in the tanks
   With 5 pF bypasses, making S1 and S2 ideal moved S21 by 0.78 dB at 24.125 GHz (1.7 dB in band), and making VCC ideal moved it by 0.085 dB. We doubled both bypasses to 10 pF, the top of the plan's range, doubled the bulk bank to 64 pF to keep it at three times the bypasses, and tuned again. The shifts are now 0.49 dB and 0.02 dB.

Transient gain differs from S21 by up to 0.15 dB
   At typical, S21 at 24.125 GHz is 15.32 dB, while tran gives 15.47 dB (``make sim`` and ``signoff run`` agree). The same deck with a 0.25 ps step and reltol of 1e-4 gives 15.41 dB and a third of the residual swing, so the spread is the transient's integration error on a 24 GHz tone. It is small against the 10 dB row and the 0.5 mV ring-down limit, and the model will be compared with S21 from sparam, not with tran.
