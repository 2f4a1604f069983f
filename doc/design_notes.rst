Design notes
============

These notes keep what went wrong while the circuit and its core were designed, with the cause and fix of each failure, and the records that the design review asks for. Since the core was drawn, every figure comes from the extracted core in ``signoff sim signoff/lna.toml BENCH --corner CORNER``, at typical unless a corner is named. Figures from the schematic (the first cut, and the broadband retune before the layout followed it) say so. The figures in the failure notes come from runs made while the circuit changed, so they describe the versions before each fix.

Sizing records
--------------

Q1 size
   We chose the number of Nx = 10 instances in Q1 from .noise. For each count the input match (Lb, Le1, Cin) and the interstage were searched again for the lowest noise figure with S11 under -13 dB and S21 near 15 dB, on the schematic before wire loads were added. Two instances gave 1.79 dB, three gave 2.03 dB and four gave 2.48 dB, so Q1 is two instances (20 emitters, 2.5 mA). The larger devices lose more to their capacitance and lower fT at this current than they gain from a lower optimum source resistance.

Gain setting
   On the first cut's schematic, Le2 at 0.6 nH gave 19.4 dB of S21 and 0.94 nH gave 15.3 dB, inside the 14 to 16 dB window, with no rppd across Lc1. The broadband retune below added Rc1 across Lc1 after all, to lower the interstage swing and the spread, and Le2 is now 1.15 nH. The input P1dB then moved gain from the interstage to the output (Input P1dB with 0.38 dB of margin, below): Rc1 is 0.28 kohm and Rc2 2.1 kohm. S21 at 24.125 GHz is 15.45 dB at typical on the extracted core.

Noise shares
   The noise bench at tt on the extracted core gives 2.07 dB (F - 1 = 0.61). Of the amplifier's own output noise, Q1 makes 39% (19.4% per instance), Q2 19%, the Lb coil 13%, Rc1 9.6%, Q4 4.4%, Lc2 2.8%, Lc1 2.6%, Q3 2.0%, Le1 1.7% and Rb1 1.5%. The extraction renames devices, so the shares print as X37 and X38 (Q1), X40 and X41 (Q2), X23 (Rc1), X21 (Rc2) and X35 (Rb1), and build/extracted/lna_core.spice maps them. The highest figure over the ten corners is 3.30 dB at slow_hbt_fast_rc_hot, which leaves 0.70 dB to the 4.0 dB limit. On the first cut's schematic the figure was 1.82 dB, and Rc1 costs most of the difference. Before Rc1 was cut to 0.28 kohm for the input P1dB, the figures were 1.98 dB at tt and 3.13 dB at worst.

Bench times
   Wall time of ``signoff sim signoff/lna.toml BENCH --corner slow_cold --samples 0`` on the extracted core, signoff's start-up and extraction included: sparam 1.8 s, noise 1.6 s, core_dc 1.8 s, tran 24.3 s and overdrive 16.4 s. The model bench (sparam, noise, the stepped drive, the fit and the model in Icarus) took 12.8 s. In the low-gain mode the model bench took 16.9 s and tran 30.7 s. ``signoff run signoff/lna_core.toml`` takes about 13 s (DRC 12 s on one thread). The whole run is recorded under Sign-off run times below.

Supply isolation
   ``make supply-check`` runs sparam once more with 1 uF from VCC to ground and fails if S21 moves by more than 0.1 dB. On the extracted core it moves by 0.007 dB at most, across the band and at 24.125 GHz, so the two stages don't couple through the bond wire and the bulk bank. The first cut compared against ideal S1 and S2 instead, which moved S21 by 0.49 dB, but that copy also removes the bypass reactance that is part of each tank, so it was no coupling test.

Compression by hand
   Before the model exists we ran tran at typical on the first cut's schematic with the tone at -30, -25, -22 and -19 dBm (the deck with pin_dbm changed, run by hand). The gain was 15.39, 15.16, 14.56 and 13.53 dB against 15.47 dB at -40 dBm, so input P1dB sat near -21.8 dBm, and Q4's peak VCE reached 1.59 V at -19 dBm. On the extracted core at fast_cold, the same by-hand run gives 16.68 dB at -40 dBm and 16.05 dB at -25 dBm, a drop of 0.64 dB. Splitting the gain by node shows the input to C1 expanding by 0.5 dB while C1 to C2 loses 1.6 dB with about 0.3 V at C1, so at -25 dBm it is Q3's input that compresses. The model bench later measured the margin properly (Input P1dB with 0.38 dB of margin, below).

Mirror mismatch
   On the first cut's schematic, 20 mismatch samples at typical spread the stage-1 current from 2.31 to 2.88 mA (sigma 5.9%) and stage 2 from 1.44 to 1.79 mA (sigma 5.8%), and S21 in band with sigma 0.7 dB. Halving Rb1 and the reference's base resistor raised the stage-1 sigma, so the spread came from the VBE mismatch of the small references rather than from the base-current drops. Mirror 1's reference is now two Nx = 1 devices, which gives two mismatch draws, and the broadband tanks make S21 depend less on the stage-1 current. Over 20 samples at typical the lowest in-band S21 is 14.45 to 15.51 dB and the noise figure 1.98 to 2.12 dB. At slow_hbt_fast_res_hot, the corner of least S21 under mismatch, the lowest in-band S21 is 10.87 to 12.49 dB, which the row s21_mismatch_worst holds to 10 dB.

Broadband tanks
   The first cut peaked at 24.5 GHz at typical, and the MIMs' plus or minus 10% moved the peak by -0.97 and +1.10 GHz. At 85 C with fast capacitors the band's low edge sat on the slope, at 9.63 dB at fast_hot_low and 9.83 dB at slow_hbt_fast_rc_hot. We made both tanks broadband instead of moving them. Rc1 (0.43 kohm of rppd across Lc1) sets the interstage's loaded Q, and Rc2 across Lc2 the output's. Cc went from 10.7 to 15.6 um, so it is large against Q3's input and the interstage takes its capacitance from Q2 and Q3 (48 fF more on Cc moves it by 0.01 GHz). Cp2 went from 150 to 17 fF and Cout from 5.3 to 7.0 um. On the schematic the response then peaked at 24.02 GHz, flat within 0.1 dB across the band at 14.90 dB, and the MIM spread moved the lowest in-band S21 by 0.15 dB where it had moved it by 3.2 dB. What still moves the peak is the HBT corner, since the tanks now take their capacitance from the devices.

Tuning knobs
   Measured on the schematic at typical: Lc1 plus or minus 5% moves the band centre by 0.4 GHz the other way, Rc1 longer by 0.2 um (51 ohm) adds 0.39 dB, Le2 up 5% takes 0.27 dB with no shift, and Lc2 plus or minus 5% moves the output tank by 0.25 GHz the other way and sets S22. After a change of Le2, mirror 2's Re has to be trimmed again, because it carries ten times the coil's DC resistance.

Tuning on the extracted core
   With the schematic's values (Lc1 0.50 nH, Lc2 0.46 nH, Rc2 0.49 kohm) the extracted core peaked near 22.5 GHz, with S21 of 14.34 dB at typical, a tilt of 1.3 dB across the band (14.90 dB at 23.5 GHz, 13.58 dB at 24.75 GHz) and 10.04 dB at slow_hbt_fast_rc_hot. The routing adds 18.3 fF at C1, 25.6 fF at X1 and 15.7 fF at C2. Lc1 went to 0.45 nH and Lc2 to 0.39 nH to recentre both tanks, and Rc2 went from 1.63 to 2.6 um long (0.73 kohm), which wins back the gain after Q3 without more swing at C1. Le2 stayed at 1.15 nH. At typical S21 is now 15.22 dB at 23.5 GHz and 15.11 dB at 24.75 GHz, and the lowest in-band S21 over the ten corners is 11.61 dB at slow_hbt_fast_res_hot. Two other tunings were rejected because the gain drop at -25 dBm at fast_cold grew: Le2 at 0.95 nH (0.88 dB, against 0.79 dB before the retune) and Rc1 at 1.8 um (0.87 dB). Le2 at 1.05 nH with Rc2 at 2.3 um gave 0.75 dB, and we kept the version that leaves Le2 alone (0.64 dB). The model bench then showed that this version had only 0.38 dB of input P1dB margin, and Rc1, Rc2, Cout and Lc2 changed again (below).

Sign-off run times
   ``bash .ci/run`` on a clean clone with an empty HOME took 418 s of wall time and 2048 s of CPU time on 8 cores, with the coil rows, the sensitivity mode, standby and the mode-change bench in. Of that, ``signoff run signoff/lna.toml`` spent 241 s on the rows (ten corners of every bench, the low-gain, sensitivity, standby and coil-allowance points of each row that carries its own ``at``, the model bench in five runs a corner, the mode-change bench, and 20 mismatch samples each of sparam and noise at tt and of sparam at slow_hbt_fast_rc_hot) and 96 s on its three faults. ``signoff run signoff/lna_core.toml`` spent 10 s on DRC, 2 s each on LVS and extraction, and 5 s on the stale-Cc fault. The read-back now covers three modes (nine files). With the coil rows alone the run took 301 s, and before them 227 s. The run aims at 30 minutes.

Corner probes
   Besides the configured corners we ran sparam and noise at six more points inside the ranges: hbt wcs with res wcs and cap bcs, with res bcs and cap wcs, and with both bcs at 2.2 V, all at 85 C and the first two at 1.8 V; hbt bcs with res wcs and cap bcs at 1.8 V and 85 C; hbt bcs with res bcs and cap wcs at 2.2 V and -40 C; and hbt wcs with res and cap bcs at 1.8 V and -40 C. Fast resistors with slow capacitors and HBTs at 1.8 V and 85 C gave the least S21, 11.61 dB against 11.88 dB at the configured slow_hbt_fast_rc_hot, because fast resistors lower the loaded Q of both tanks. That point is now the corner slow_hbt_fast_res_hot and carries the mismatch row. The other points gave 12.13 to 16.51 dB, with noise figures of 1.19 to 3.06 dB. After the P1dB resize we probed the input P1dB (direct interpolation of the drive levels, by hand) at eight more points: hbt bcs with res and cap wcs at -40 C and 1.8, 2.0 and 2.2 V and at 0 C and 2.2 V, hbt bcs at -40 C and 2.2 V with res wcs and cap bcs, with res bcs and cap wcs and with both typical, hbt wcs with res bcs and cap wcs at 2.2 V and 85 C, and hbt wcs with res and cap bcs at 1.8 V and 27 C. The lowest was -22.96 dBm, at hbt bcs with res and cap wcs, 1.8 V and -40 C, against -22.75 dBm at the configured fast_hbt_slow_rc_cold. Fast HBTs in the cold give the most gain, and the input P1dB falls with the gain.

Layout
   layout/lna_core.py draws the core in 331 by 346 um (114,530 um2), with the RF path along one row from west to east: mirror 1's two references, Q1a, Q1b, Q2a and Q2b, then mirror 2's reference, Q3 and Q4. Each reference sits just west of its CE device in the same orientation. Q2 and Q4 are turned by 180 degrees, so C1 and C2 leave southward to their pins and the CB bases leave northward. The eight bulk MIMs form two rows at the north edge, and the four bypass MIMs a row south of them below a VCC lane that holds Rs1, Rs2 and Rdamp. The coil pins sit on TopMetal2 along the south edge, and five ptap1 cells tie the substrate to GND. Extraction puts 12.3 fF on BX, 15.4 fF on B1, 20.2 fF on E1, 18.4 fF on C1, 25.6 fF on X1, 15.6 fF on B3, 12.0 fF on E3, 12.8 fF on X3, 15.5 fF on C2 and 10.8 fF on RFOUT (after the P1dB resize), with the PCells' own strips and the MIM plates' fringes counted. The coil leads outside the core are 4 fF each in spice/lna.spice.

Model and P1dB
   The model bench places nine drive levels 1.5 dB apart around the input P1dB that the same run's S21 predicts for an output 1 dB point of -5.5 dBm, with a reference level 12 dB below them, and holds each level for 2.5 ns in one transient from the operating point. The gain settles to within 0.03 dB about 1 ns after each step (a by-hand run at tt held -28 dBm for 10 ns and moved by 0.03 dB), so each level is read over its last 1 ns. The fit is a cubic in the drive power for the gain in dB and for the phase. Over the ten corners of the sign-off run every level stayed inside the model card's range, the fit's rms error was 0.067 to 0.134 dB, the model's input P1dB was -19.15 to -22.49 dBm and the direct interpolation -19.08 to -22.68 dBm, and the model's S21 was within 0.049 dB of sparam. ``make model-records`` keeps the levels, the parameters and the model's AM-AM and AM-PM sweep of every corner in build/records/model.

One chain, not two stages
   The plan split the model into two stages, each with its own gain, noise figure and AM-AM curve from simulations of the blocks between their real neighbours. We fit one chain to the whole amplifier instead. The rows judge the whole amplifier's S21, noise figure and input P1dB, and all three come from one simulation of it at each corner. A split would need the interstage swing at B3, which has no 50 ohm reference, so a second curve there would be fitted to a figure that no row checks. The drive levels still show where the compression starts (Q3's emitter current, below).

P1dB sweep
   ``make p1db-sweep`` runs the model bench once more at tt and fast_cold with a second transient of 17 levels 1 dB apart, each held for 6 ns and read over its last 2 ns, and compares the model's input P1dB with the direct interpolation of those levels. It gave -20.84 against -20.91 dBm at tt (0.08 dB) and -21.68 against -21.54 dBm at fast_cold (0.13 dB), within the 0.5 dB allowed. The direct interpolation of the model bench's own nine levels gave -20.92 and -21.73 dBm, so the shorter steps lose almost nothing. build/records/p1db_sweep.txt keeps the record.

Maximum input power
   The overdrive bench starts from the operating point with a -40 dBm probe tone, adds a 20 ns burst at 24.125 GHz from 5 to 25 ns, and reads the probe gain and the stage currents again from 35 to 36 ns, 10 ns after the burst. The rating is -18 dBm, because Q3's VCE binds first. At -18 dBm over the ten corners of ``signoff sim signoff/lna.toml overdrive`` the largest VCE of a device with a resistive base feed is 1.503 V (Q3 at fast_hbt_slow_rc_cold), Q2 and Q4 reach 1.760 and 1.839 V, the largest VBE magnitude is 0.915 V and the largest reverse VCB 1.081 V. The probe gain is at most 0.08 dB low 10 ns after the burst, and the stage currents are within 2.1%. At -17 dBm Q3 reaches 1.565 V at fast_hbt_slow_rc_cold and at -16 dBm 1.635 V. Six more points by hand at -18 dBm (hbt bcs at -40 C and 2.2 V with res and cap wcs and bcs mixed or typical, at 0 C, at 2.0 V, and hbt typical) gave 1.36 to 1.49 V for Q3, so the configured corner is the worst one seen.

Overdrive sweep
   ``make overdrive-sweep`` runs the overdrive bench from -20 to 0 dBm in 2 dB steps at tt, fast_cold and slow_cold and keeps the table in build/records/overdrive. The first level at which each limit is passed, on the design with the stage-2 ballast:

   ========== ======== ======== ========= ========= ========= ========== =============== ===============
   Corner     VBE      VCB      VCE, fed  VCE Q2    VCE Q4    Gain back  Stage 1 back    Stage 2 back
   ========== ======== ======== ========= ========= ========= ========== =============== ===============
   tt         none     none     -10 dBm   -8 dBm    -6 dBm    -6 dBm     -10 dBm         -4 dBm
   fast_cold  none     none     -14 dBm   -10 dBm   -10 dBm   0 dBm      -10 dBm         0 dBm
   slow_cold  none     none     -10 dBm   -8 dBm    0 dBm     -8 dBm     -12 dBm         -6 dBm
   ========== ======== ======== ========= ========= ========= ========== =============== ===============

   No device passes vbe_max or vbc_max up to 0 dBm (at most 1.17 V and 3.03 V, both at fast_cold). At tt a 0 dBm burst leaves stage 1 57% low and the probe gain 4.7 dB low 10 ns after it. Against the design before the ballast, Q3 at tt, Q4 at fast_cold and slow_cold, the probe gain at tt and the stage-2 current at tt and slow_cold now hold one to three steps further. Stage 1 at fast_cold now misses its 5% from -10 dBm instead of -2 dBm. The cause was not isolated, and mirror 1's reference resistor went from 7 to 2 ohm in the same change. All of these levels are above the -18 dBm rating.

Fault build broken by the kit's temporary files
   In one clean-clone CI run the Cb2 fault's build stopped with a missing /tmp/rfpmos_code_pre.py. signoff builds the fault copies at the same time, and the kit's PCell library writes and deletes fixed file names in the temporary folder while KLayout loads it, so two layout builds at once can delete each other's file. The layout and picture targets now give KLayout a temporary folder of their own under build/gds. The gain fault could have failed the same way, which would have counted as no catch.

Touchstone noise with KLU
   The first trial of the Touchstone deck at typical ran sp with noise on ngspice's default KLU solver and gave NFmin 0.95 dB and Rn 12.1 kohm at 24.125 GHz, with the noise figure at 50 ohm at 1.69 dB, against 2.00 dB, 11.9 ohm and 2.02 dB from the same deck on the sparse solver. The noise bench already runs .noise on the sparse solver for the same reason. The Touchstone deck sets ``.options sparse`` too. On the passive networks of the writer's tests both solvers agree, so the fault shows only on the amplifier.

Overdrive at -10 dBm
   A -10 dBm burst at fast_hbt_slow_rc_cold takes Q2 to 2.52 V, Q4 to 2.24 V and Q3 to 2.12 V, and at tt stage 1 is 19% low 5 ns after the burst and 6.8% low 10 ns after it. Stage 1 stays nearly linear up to -10 dBm (C1 swings about 0.93 V at -14 dBm there), and Q3's emitter follows its base down through Le2, so Q3's VCE is C1's swing on top of its 0.8 V. During the burst the rectified base current pulls B1 down through Rb1 by about 20 mV, with Cin and Q1's input holding it, and the current recovers with B1 over about 4.5 ns. We made three attempts on scratch copies of the extracted core, and none reached -10 dBm while keeping the locked rows' margins (lowest in-band S21 at least 11.5 dB, NF at most 3.4 dB, input P1dB at least -23 dBm):

   1. Antiparallel pairs of diode-connected Nx = 1 HBTs across Lc1 and Lc2, to clip both tanks near 0.9 V. At -10 dBm Q2 fell to 2.13 V and Q4 to 2.03 V at most (fast_hbt_slow_rc_cold and fast_cold), but Q3 stayed at 1.99 V, and at -16 dBm it was 1.66 V, no better than without the clamps, because the diodes turn on above the swing that already takes Q3 past 1.6 V. The stage-2 current was 11% high 10 ns after a -10 dBm burst.
   2. Less swing at B3 for the same stage-2 current, with a shunt capacitor at B3 and a smaller Le2. 0.25 pF with Le2 at 0.7 nH cut S21 at tt to 4.8 dB. 80 fF with Le2 at 0.45 nH gave 16.18 dB and 2.13 dB NF at tt and lowered Q3 to 1.80 V at -10 dBm, but Q4 rose to 2.71 V at -10 dBm and 2.32 V at -16 dBm, because stage 2 with less degeneration rectifies more. The rating fell.
   3. Faster recovery, with Rb1 and Rb3 cut to a third (6.3 um) and the references' base feeds to 63 um. 10 ns after a -10 dBm burst both stage currents were within 1.6% at tt, slow_cold and fast_hbt_slow_rc_cold, but at slow_hbt_fast_rc_hot the NF rose from 3.30 to 3.42 dB and the lowest in-band S21 fell from 11.61 to 11.28 dB, outside the margins. Q3's VCE did not change.

   Stage 2 also has a limit that no bias split can move. Q3 and Q4 share the supply, so their DC VCEs add up to about VCC less the drops on Rs2 and Le2, 2.16 V at fast_cold (core_dc), while their limits add up to 3.8 V. That leaves 1.64 V for the two peak swings together. In the sweep at fast_cold a -10 dBm burst swings Q3 by 1.14 V and Q4 by 1.24 V above their DC values, 2.38 V in all, and a -14 dBm burst by 0.80 and 0.83 V. A cascode bias for stage 2 that does not follow VCC could move up to 0.3 V of DC headroom from Q4 to Q3 and might reach about -15 dBm, but not -10 dBm.

   The circuit is therefore unchanged, and the datasheet rates the input at -18 dBm, the highest level in the 2 dB grid at which every limit holds at every corner with some margin. Reaching -10 dBm needs the interstage swing limited near 0.5 V without loading the interstage at -22 dBm, which no device of this kit's three (npn13G2, rppd, cap_cmim) does passively, since a junction clamps near 0.8 to 0.95 V.


Low-gain mode
-------------

The low-gain mode runs IB1 at 125 uA and IB2 at 215 uA, which puts stage 1 at 1.29 mA and stage 2 at 2.12 mA at typical. Its rows in signoff/lna.toml carry that pair in ``at``. The figures here come from ``signoff sim signoff/lna.toml BENCH --corner CORNER --at ib1_ua=X --at ib2_ua=Y`` on the extracted core, and the input P1dB comes from the model bench in the same run.

Q4's collector swing caps the output 1 dB point, so the input P1dB rises only as far as the gain falls. Less IB1 takes gain away, and more IB2 lets Q3 carry a larger swing before its current clips. Two corners pull against each other. The input P1dB is lowest at fast_hbt_slow_rc_cold, which has the most gain. The model bench's top drive level is the first to leave the card's range at fast_cold, where Q4's VCE passes 2.0 V. That top level sits at about +1.5 dBm of output less its compression, because the window follows the small-signal gain. Under heavy drive the gain at fast_cold settles between 10.5 and 12 dB for every pair with IB1 at 175 uA or less, so a lower IB1 leaves less compression at the top of the window and more swing at Q4. More IB2 adds swing as well. Both changes that raise the input P1dB therefore push the top level out of range.

We tried these pairs at fast_hbt_slow_rc_cold and fast_cold before writing the rows:

=============  ===================================  ========================  ===========================
IB1, IB2 (uA)  P1dB at fast_hbt_slow_rc_cold (dBm)  Levels kept at fast_cold  Top two levels at fast_cold
=============  ===================================  ========================  ===========================
200, 300       -17.13 model, -17.29 direct          6                         2.089 V, 2.159 V
175, 175       -20.49 model, -20.70 direct          9                         1.896 V, 1.987 V
175, 185       -20.12 model, -20.28 direct          9                         1.908 V, 1.997 V
115, 200       -17.49 model, -17.71 direct          8                         1.968 V, 2.090 V
125, 225       -17.22 model, -17.31 direct          8                         1.986 V, 2.089 V
125, 215       -17.55 model, -17.68 direct          8                         1.972 V, 2.078 V
=============  ===================================  ========================  ===========================

The last column is the highest VCE in the drive table (Q4's) at the two highest levels.

The first pair shows why dropped levels matter. At fast_cold it kept six levels, and the model's P1dB stopped at the highest kept level (-18.65 dBm, printed as a bound) where the direct interpolation gave -16.31 dBm. Where fast_cold keeps all nine levels, the best input P1dB at fast_hbt_slow_rc_cold was -20.12 dBm (175 and 185 uA), under the -19 dBm of the mode's rows. No pair keeps all nine levels with the rows met, so the row lowgain_levels_kept is unmet at fast_cold, with eight levels as its best figure, and stands in signoff/pending.

We chose 125 and 215 uA. At fast_cold the dropped level is 4.4 dB above the 1 dB point (-16.41 dBm direct), the fit keeps the eight levels below it, and the next level down peaks at 1.972 V, which leaves 28 mV before a second level goes. The model's P1dB is interpolated at every corner, never a bound. The pair 125 and 225 uA comes 0.3 dB nearer the aim of -17 dBm but leaves 14 mV, and 115 and 200 uA costs 0.6 dB more of the lowest S21. The worst low-gain figures over the ten corners are an input P1dB of -17.55 dBm on the model and -17.68 dBm direct (fast_hbt_slow_rc_cold), S11 of -10.89 dB (slow_hot), mu of 1.0369 (fast_hbt_slow_rc_hot) and a model S21 error of 0.061 dB (fast_hot_low). The supply power is 7.62 mW at typical.

S21 at 24.125 GHz spreads from 8.66 to 15.66 dB over the corners in this mode, so the hot corners with slow HBTs pay for the lower gain. At slow_hbt_fast_rc_hot the lowest in-band S21 is 8.15 dB and the noise figure 4.85 dB, against the specification's 10 dB and 4.0 dB. The stretch rows lowgain_s21 and lowgain_nf print both.

core_dc measures the current into each reference pin through a 0 V source and divides each stage current by ten times it. The pin current includes the share of the reference's 200 kohm source resistance (131.0 uA into IB1 and 220.7 uA into IB2 at typical in this mode). The ratios stay within 0.931 to 0.998 in both modes. The lowest are stage 2 at fast_cold in this mode (0.931) and at slow_hbt_fast_rc_hot in the nominal mode (0.935).

At slow_cold in this mode, with ``--samples 0``, sparam took 2.1 s of wall time, noise 1.9 s, core_dc 2.0 s, tran 30.7 s and the model bench 16.9 s.

Stability fault
---------------

The Cb2 fault is a listed miss, so the stability row has a second planted fault that it catches (tests/faults/stage2_cb4_e3.patch). Cb4, which holds Q4's base at RF ground, is returned to E3 instead of GND. In the stage-2 leaf it is a pin labelled E3 where GND was meant, and in the layout script Cb4's bottom plate runs on Metal5 to the E3 strap instead of to the ground bus. Because the slip is in both views, LVS still matches and the E3 and GND ports stay apart in the extraction. Q4's base then sits on the top of Le2 (1.15 nH), and a common-base device with an inductive base shows negative resistance at its collector.

We worked out the expected mu before the fault ran. On a scratch copy of the extracted core with only Cb4's lower terminal moved from GND to E3, the sparam deck run by hand gave the figures in the first column below. A further 8 fF on E3, for the Metal5 route, took fast_cold from 0.936 to 0.851, so every corner was expected at or under 0.963, twice the clean margin of 0.0369 below 1. The second column is ``signoff sim signoff/lna.toml sparam`` at the ten corners in a clone with the patch applied and built, on the extracted core of the patched layout. The route and Cb4's plate take E3 from 12.0 to 31.0 fF there, which is why mu falls further than expected.

=====================  ===============  ========  ========  ====================
Corner                 Expected mu_min  mu_min    At (GHz)  S21 at 24.125 GHz
=====================  ===============  ========  ========  ====================
tt                     0.767            0.425     28.0      6.61 dB
slow_hot               0.547            0.175     26.3      10.99 dB
slow_cold              0.815            0.516     27.6      9.37 dB
fast_cold              0.936            0.740     30.3      3.74 dB
fast_hbt_slow_rc_cold  0.929            0.820     30.3      7.10 dB
fast_hbt_slow_rc_hot   0.832            0.549     28.4      7.03 dB
fast_hot_low           0.727            0.354     28.5      3.67 dB
slow_hbt_fast_rc_hot   0.384            0.025     27.0      6.36 dB
slow_hbt_fast_res_hot  0.603            0.254     26.4      10.30 dB
slow_hbt_fast_rc_cold  0.741            0.379     28.4      5.30 dB
=====================  ===============  ========  ========  ====================

mu under 1 means that some passive source or load makes the amplifier oscillate. With 50 ohm on both ports the patched core still rings down in the tran bench at slow_hbt_fast_rc_hot, although its C2 swing 3 to 8 ns after the tone (0.71 mV) is over the ring-down limit. Its output impedance there is -45 + j5 ohm at 27 GHz, and with the load changed by hand to 40 ohm in series with 1.2 pF (a reflection of about 0.12) the same deck oscillates at 26.6 GHz with about 0.3 V at C2 before the tone starts. The clean core rings down under that load.

``signoff run signoff/lna.toml --only faults`` then caught the fault at every corner, with the same ten figures (0.025 to 0.820), beside the gain fault, while the Cb2 fault stays the listed miss.

Bias sweep
----------

``make bias-sweep`` scales both references together from 0.5 to 1.5 times nominal in steps of 0.1 (IB1 = 250 uA and IB2 = 150 uA times the scale) and runs sparam, noise, model and tran at each point with ``signoff sim --at`` on the extracted core, at tt, slow_hbt_fast_rc_hot and fast_cold. It also runs the low-gain pair, which it takes from the ``at`` of the rows named ``lowgain_`` in signoff/lna.toml. Until those rows exist it stops with a message, and a pair can be given for a trial (``make bias-sweep LOWGAIN="200 250"``). Each corner gets a table in build/records/bias_sweep, and summary.txt there says where each row of the specification is first lost. ``make plots`` draws doc/plot_bias.png from the tables, with the low-gain pair at the scale of its IB1 and labelled as a trial pair when it was given by hand.

The run below is ``make bias-sweep`` on the extracted core of the design with the stage-2 ballast. Above nominal every row holds up to 1.5 at every corner, where the power at tt is 13.23 mW. Below nominal the first scale at which a row is lost is:

=====================  ================  ======================  ======================  ======================
Row                    Limit             tt                      slow_hbt_fast_rc_hot    fast_cold
=====================  ================  ======================  ======================  ======================
lowest in-band S21     at least 10 dB    holds to 0.5 (10.62)    0.7 (9.15 dB)           holds to 0.5 (11.74)
noise figure           at most 4.0 dB    holds to 0.5 (3.15)     0.7 (4.11 dB)           holds to 0.5 (1.78)
highest in-band S11    at most -7 dB     holds to 0.5            holds to 0.5            holds to 0.5
mu, 1 to 75 GHz        above 1           holds to 0.5            holds to 0.5            holds to 0.5
input P1dB (model)     at least -25 dBm  open at 0.5             open at 0.6             open at 0.5
power                  at most 18 mW     holds to 0.5
=====================  ================  ======================  ======================  ======================

The input P1dB is open, not lost, at the lowest points. The model bench places its drive window for an output 1 dB point of -5.5 dBm, and at half the currents the output compresses sooner, so even the lowest level is more than 1 dB down and the bench prints only an upper bound (-21.44 dBm at tt, -18.85 dBm at 0.6 at slow_hbt_fast_rc_hot and -23.13 dBm at fast_cold). From 0.6 or 0.7 up, where the figure is interpolated, it is at least -23.90 dBm (fast_cold at 0.6). It rises with the currents above nominal, to -18.84 dBm at tt at 1.5, since Q3, whose emitter current clips first, then has more current to swing. At slow_hbt_fast_rc_hot the noise figure and the lowest S21 are lost together at 0.7 (4.11 and 9.15 dB), so that corner bounds how far the references can be lowered.

In the same run the low-gain pair (125 and 215 uA) gives 12.23 dB of S21 at 24.125 GHz, 3.01 dB of NF and an input P1dB of -14.44 dBm at tt at 7.65 mW, 13.38 dB, 1.73 dB and -15.61 dBm at fast_cold, and 8.52 dB, 4.92 dB and -12.17 dBm at slow_hbt_fast_rc_hot. The plot draws these at the scale of IB1 (0.5). Before the ballast the same sweep lost the same rows at the same scales.

Ring-down below the unit check
   The first bias sweep on the design with the ballast stopped at half the nominal currents. signoff took the ring-down of 0.013 mV at slow_hbt_fast_rc_hot, under a hundredth of the 0.5 mV limit, for a figure printed without its unit prefix and left the row unmeasured. The tran bench prints the figure in mV, so the bench now lists ring_max_mv as printed as it is (``as_printed`` in signoff/lna.toml), and the sweep runs through.

Overdrive records broken by the coil rows
   ``make overdrive-sweep`` read every line of the run's values.csv as a corner and a drive level, and the gainy rows, which carry their own ``at``, add lines with the coil parameters as well. The records now keep only the lines at a drive level alone.

Records stopped by the open low-gain row
   After the low-gain rows went in, ``make plots`` stopped in its model records. ``signoff sim signoff/lna.toml model`` also runs every row's ``at`` point, and it exits 1 when lowgain_levels_kept misses at fast_cold, which the records took for a failed run. tools/records.tcl now runs signoff sim through one proc that accepts a missed row but still fails on a run that did not finish or left a row unmeasured, and the overdrive and bias sweeps use the same proc.

Integration views
-----------------

LEF obstructions
   The abstract obstructs every metal from Metal1 to TopMetal2 over the whole core except at the pins, rather than only the drawn metal. The core uses all seven metals, its MIM banks cover most of the north half on Metal5 and TopMetal1, and a wire routed across the RF path or the tanks would couple into them, so no routing over the core is allowed. The obstructions are the block less the pin rectangles, cut into rectangles by KLayout's trapezoid decomposition, and the layout script fails when a piece is not a rectangle, when the drawn core leaves the 331 by 346 um block, or when its pins are not the 14 ports. signoff's lef check passes with 14 pins and no metal outside a PIN or OBS.

Touchstone files
   ``make touchstone`` ran both modes at the ten corners in 8 s of wall time on 8 cores (20 runs of the touchstone bench). At 24.125 GHz the noise figure at 50 ohm computed from each file's noise block agrees with the noise bench to 0.001 dB at every corner that the read-back runs, and without the T / 290 K rescale it would have read 2.84 dB against 3.30 dB at slow_hbt_fast_rc_hot. The optimum source reflection stays under 0.2 in magnitude at every corner and in both modes (0.192 at fast_cold, nominal mode), so the input match sits close to the noise match and the noise figure at 50 ohm is at most 0.069 dB above NFmin.

Le1 ground return
   We ran sparam and noise by hand at typical on the extracted core with Le1 raised in a copy of spice/lna.spice, to give the integrator a figure for the ground path of the emitter coil. At 90, 110 and 130 pH S21 at 24.125 GHz is 15.45, 14.85 and 14.29 dB, the lowest in-band S21 15.02, 14.40 and 13.83 dB, the highest in-band S11 -15.33, -16.81 and -16.20 dB, and the noise figure 2.07, 2.14 and 2.22 dB. Each 20 pH of ground return therefore costs about 0.6 dB of gain at typical. The worst corner's lowest in-band S21 (11.61 dB at slow_hbt_fast_rc_hot) leaves 1.61 dB to the limit, and that corner was not run with a longer Le1.

Views
   ``make views`` took 61 s of wall time on 8 cores, most of it the model bench at ten corners in both modes. The manifest lists 46 files: the GDS, the LEF, the extracted netlist, the top-level netlist, the two model sources, 20 Touchstone files and 20 model parameter files.

Coil requirements
-----------------

The coils are the integrator's to build, so the coil model now takes every property of a spiral that moves a row, and the bias no longer leans on the coils' resistance. The figures in this section come from ``signoff sim signoff/lna.toml BENCH`` with ``--at`` on the extracted core, or from scratch copies of the extracted netlist rerun in signoff's own run folders, and they say which.

Coil model
   Each coil in spice/lna.spice is its inductance in series with a DC resistance and with an RF loss, a resistor across a small inductor with its corner at 24.125 GHz. At 24.125 GHz the two together give the coil its Q, and below the band the RF part falls as the square of the frequency, faster than a spiral's, so mu at 1 to 10 GHz is never judged with a coil lossier than a real one. Each terminal has its own capacitance to GND, and each coil has its own Q, scale, DC resistance and capacitance, defaulting to one set for all five. The DC resistance is given as a share of the coil's loss at Q = 15, and the default is a quarter, the middle of the range that the datasheet allows. With the share at 1 the model is the old constant resistor, and sparam, noise and core_dc at typical gave the old figures to the last printed digit (15.023 dB, 2.0745 dB, 2.5003 and 1.5007 mA). A DC resistance above a coil's whole loss has no coil behind it, and the model stops the run with a NaN. The model bench reads every global parameter of spice/lna.spice from the environment, so the model rows run with the same coils as the benches.

Stage currents on the coils' DC resistance
   With the old mirrors and a coil of no DC resistance, stage 2 ran at 2.06 mA at typical and 2.56 mA at fast_cold, and its ratio reached 1.73 at fast_hbt_slow_rc_cold, because mirror 2's 103 ohm reference resistor had been trimmed to Le2's 11.6 ohm. Stage 1 moved by at most 7%, since Le1's drop is about 2 mV. We tried a ballast in series with Q3's emitter, with ten times its value in mirror 2's reference (the same length at a tenth of the width, so the ratio holds over the resistor corners), on scratch copies of the extracted core with Le2 at 1.15 nH. The ratio range is over the ten corners at no DC resistance and at half the loss, and the RF figures are at a quarter of it:

   ==================  ==============  ===============  ============  ====================  ==================
   Ballast             Stage-2 ratio   Lowest S21, tt   NF, tt        Lowest S21, worst     NF, worst
   ==================  ==============  ===============  ============  ====================  ==================
   20 ohm              0.919 to 1.068  14.89 dB         2.076 dB      11.48 dB              3.318 dB
   30 ohm              0.925 to 1.049  14.78 dB         2.086 dB      11.39 dB              3.334 dB
   43 ohm              0.929 to 1.035  14.64 dB         2.098 dB      11.27 dB              3.355 dB
   64 ohm              0.934 to 1.022  14.40 dB         2.119 dB      11.08 dB              3.389 dB
   43 ohm, 1.35 pF     as 43 ohm       14.93 dB         2.066 dB      11.54 dB              3.300 dB
   ==================  ==============  ===============  ============  ====================  ==================

   The worst corner is slow_hbt_fast_rc_hot. A MIM across the ballast wins back 0.3 dB, but it hangs 1.35 pF and its bottom plate on Q3's emitter, where every femtofarad detunes Le2. We chose 30 ohm with no bypass, which drops 45 mV at 1.5 mA and leaves the mirror five times the largest coil drop (8.7 mV), and we lowered Le2 to 1.05 nH to give stage 2 its gain back. Mirror 1 keeps its own reference resistor, now 2 ohm, ten times Le1's DC resistance in the middle of the range. Both references were trimmed once more so that the stages run at 2.52 and 1.51 mA at typical with the default coils, which keeps the power at 8.97 mW, under the 9 mW budget. rppd's minimum length of 0.5 um made the 2 ohm resistor 100 um wide.

   In the sign-off run the ratios stay within 0.955 to 1.023 (stage 1) and 0.921 to 1.027 (stage 2) at both ends of the DC resistance, the stage currents within 2.43 to 2.63 and 1.42 to 1.61 mA, and Q3's VCE, now taken at its own emitter, is at least 0.573 V (slow_cold). Against the design before the ballast, the lowest in-band S21 moved from 15.02 to 14.96 dB at typical and from 11.61 to 11.56 dB at worst, the noise figure from 2.07 to 2.10 dB and from 3.30 to 3.35 dB, and the input P1dB from -22.49 to -22.66 dBm at worst (model). Q3's VCE at slow_cold fell by 35 mV. The old figure was taken to the E3 pin and included the coil's drop.

   The note under Tuning knobs that mirror 2's Re must be trimmed after every change of Le2 no longer holds, since the reference now follows the ballast.

Ballast drawn too large
   The first drawing of the ballast put a 10 um wide strip of Metal1 over its lower contact and a 5 by 5.4 um stack to TopMetal2, and a long Metal2 bar above it. Extraction gave 4.7 fF on Q3's emitter and 7.0 fF on E3, against 6.4 fF on E3 alone before, and the lowest in-band S21 fell by 0.8 dB at typical against the scratch trial (14.23 against 15.02 dB). The ballast now sits right under Q3, the emitter bar is as short as before, and the stack to TopMetal2 is 4 by 2.4 um. Extraction gives 3.1 fF on the emitter and 5.0 fF on E3.

Parameters inside an expression
   signoff refuses an ``at`` whose parameter the deck never uses, and it did not see coil_recentre or a coil's scale where they stood inside a longer expression (``{le2_scale*1.10n / (1 + coil_recentre*...)}`` passes for le2_scale but not for coil_recentre). Each parameter that a row sets now opens an expression of its own, as in ``.param coil_pull={coil_recentre*...}``, and the values are the same.

Coil sweep
   ``make coil-sweep`` moves one property of one coil at a time (inductance 0.90 to 1.10 of nominal, Q 10 to 30, own capacitance 0 to 30 fF at each terminal with no re-centring, DC resistance 0 to 1 of the loss at Q = 15) at tt, slow_hbt_fast_rc_hot, slow_hbt_fast_res_hot, fast_hbt_slow_rc_hot and fast_cold, and writes build/records/coil_sweep/summary.txt with the sign of each coil that hurts each figure and the first value where each row is lost. It took 98 s on 8 cores. Longer coils hurt S21 for Le1 and Le2 everywhere. For Lc1 and Lc2 shorter coils hurt where S21 is least at the band's low edge (tt, fast_cold, slow_hbt_fast_rc_hot and fast_hbt_slow_rc_hot), and longer ones where it is least at the high edge (slow_hbt_fast_res_hot). Alone, the first rows lost are the lowest S21 with Lc2 at 0.90 (9.32 dB at slow_hbt_fast_rc_hot) and with 20 fF at Le2 or Lc2 or 30 fF at Lc1 (7.95, 9.00 and 9.48 dB at slow_hbt_fast_res_hot), the noise figure with 30 fF at Le2 (4.63 dB at slow_hbt_fast_rc_hot), and stage 2's ratio with Le2's DC resistance at the whole loss (0.839 at fast_cold), which is outside the datasheet's range. ``make plots`` draws doc/plot_coils.png from the summary.

Allowances, three attempts
   The plan asked for Q 12, inductance within 5% and 10 fF at every terminal, re-centred, all at once. With the signs from the sweep, the lossy set with Lc1 and Lc2 short (and Lb, Le1 and Le2 long) and the set with all five long were run at every corner with ``signoff sim --at``, with the design before the final mirror trims:

   1. The plan's allowances: the lowest in-band S21 was 8.65 dB (short collector coils, slow_hbt_fast_rc_hot) and 9.51 dB (long ones, slow_hbt_fast_res_hot). The noise figure stayed at most 3.73 dB, S11 at most -10.8 dB and mu at least 1.036.
   2. A broader output tank, Rc2 at 5 and 3.6 um (1.36 and 0.99 kohm) on scratch copies of the extracted core: 8.17 and 7.72 dB, and 9.06 and 8.63 dB. The damping costs more in-band gain than the width wins back at the edge.
   3. More interstage gain, Rc1 at 1.2, 1.5 and 2.0 um (0.38, 0.46 and 0.59 kohm): the lossy sets reached 10.00 and 10.82, 10.69 and 11.48, and 11.50 and 12.25 dB, and the worst noise figure fell to 3.14, 3.06 and 2.98 dB. But the gainy set (Q 25, 5% in the gain-raising signs) then lost the input P1dB at fast_hbt_slow_rc_cold: -25.86 dBm on the model and -26.09 dBm direct at 1.2 um, against -24.13 and -24.36 dBm with Rc1 as drawn. Gain ahead of Q3 costs the input P1dB one for one, and the two sets sit at opposite ends of the same gain spread. Rc2 at 12 um (3.2 kohm), which adds gain after Q3, won only 0.3 dB.

   We kept the circuit and narrowed the allowances. The lowest in-band S21 of the two sets at the worst corner, with the design as it then stood:

   =====  ==========  ==========  ==========
   Q      Tolerance   10 fF       5 fF
   =====  ==========  ==========  ==========
   12     2%          9.58 dB     9.86 dB
   12     3%          9.28 dB     9.56 dB
   13     2%          9.94 dB
   13     3%          9.64 dB     9.91 dB
   14     2%          10.26 dB
   14     3%          9.95 dB     10.21 dB
   =====  ==========  ==========  ==========

   Q 12 with exact inductances and 10 fF gives 10.13 dB, so even a perfect coil needs Q above 12 at the hot corners. The datasheet allows Q 14 to 30 at the temperature of use, inductance within 2% and 10 fF at each terminal with the rule, and the rows hold exactly that set. A spiral's Q falls by about 0.4%/K in aluminium, so Q 14 at 85 C is about 17.3 at 27 C. With the plan's upper end of 25 at -40 C (18.3 at 27 C) the room-temperature window would have been 1 wide, so the gainy rows run at Q 30 (22.0 at 27 C), which the design holds: at fast_hbt_slow_rc_cold, Q 30 gave -23.98 dBm of input P1dB on the model and 1.540 V of VCE on Q3 in the -18 dBm burst, against -23.76 dBm and 1.528 V at Q 25. In the sign-off run the lossy sets give at least 10.18 dB of S21 (slow_hbt_fast_rc_hot) and at most 3.54 dB of NF. The aim of 10 fF with no re-centring was not reached. The tanks take most of their capacitance from the devices, and 10 fF without the rule costs 3.4 dB at slow_hbt_fast_res_hot.

Mismatch at the corner with least margin
   The lowest in-band S21 is now least at slow_hbt_fast_rc_hot (11.56 dB against 11.71 dB at slow_hbt_fast_res_hot), so s21_mismatch_worst runs its 20 samples there. The lowest sample gives 10.52 dB, above the 10.5 dB that leaves room for the coils and the mismatch together. At typical the lowest of the 20 samples fell from 14.45 to 13.75 dB with the ballast. Over 60 samples at typical (``signoff sim signoff/lna.toml sparam --corner tt --samples 60``) the spread of the lowest in-band S21 is 0.41 dB (sigma) against 0.35 dB for the design before the ballast, so most of that fall is the draw of 20 samples. Stage 2's current spreads less than before (sigma 0.077 against 0.082 mA over 20 samples of core_dc), and stage 1's much less (0.085 against 0.15 mA).

Sensitivity mode
----------------

The sensitivity mode raises IB1 to buy noise figure with current. ``make bias-sweep`` now also sweeps IB1 alone from 250 to 600 uA with IB2 at 150 uA, at tt, slow_hbt_fast_rc_hot and fast_cold (build/records/bias_sweep/ib1_*.txt, drawn in doc/plot_ib1.png), and every row of the specification holds up to 600 uA at those corners. The noise figure at slow_hbt_fast_rc_hot falls from 3.41 dB at 250 uA to 2.86 dB at 400 uA and 2.62 dB at 600 uA, and at typical from 2.13 to 1.69 dB. The candidates were then run at all ten corners (``signoff sim signoff/lna.toml sparam noise model core_dc tran --samples 0 --at ib1_ua=X --at ib2_ua=Y`` on the extracted core). The last column is the input P1dB on the model with the gainiest coils (Q 30, 2% in the gain-raising signs), which the same calls ran:

===============  ==========  ==========  ===========  ==============  ================  ===========  ==============
IB1, IB2 (uA)    NF, tt      NF, worst   Lowest S21   Input P1dB      Q1, Q3 VCE        Power, tt    Gainy P1dB
===============  ==========  ==========  ===========  ==============  ================  ===========  ==============
450, 150         1.78 dB     2.77 dB     13.68 dB     -23.73 dBm      0.583, 0.561 V    13.26 mW     -25.13 dBm
500, 150         1.74 dB     2.71 dB     13.98 dB     -23.88 dBm      0.565, 0.558 V    14.33 mW     -25.28 dBm
550, 150         1.71 dB     2.66 dB     14.23 dB     -24.00 dBm      0.548, 0.555 V    15.40 mW     -25.41 dBm
600, 150         1.69 dB     2.62 dB     14.44 dB     -24.10 dBm      0.531, 0.549 V    16.47 mW     -25.53 dBm
600, 140         1.69 dB     2.63 dB     14.34 dB     -24.69 dBm      0.532, 0.557 V    16.26 mW     -26.04 dBm
600, 165         1.69 dB     2.62 dB     14.58 dB     -23.35 dBm      0.528, 0.537 V    16.78 mW     -24.86 dBm
600, 170         1.69 dB     2.61 dB     14.62 dB     -23.14 dBm      0.528, 0.533 V    16.89 mW     -24.65 dBm
600, 175         1.69 dB     2.61 dB     14.66 dB     -22.92 dBm      0.527, 0.529 V    16.99 mW     -24.43 dBm
===============  ==========  ==========  ===========  ==============  ================  ===========  ==============

The worst noise figure is at slow_hbt_fast_rc_hot, the lowest S21 there too, the input P1dB at fast_hbt_slow_rc_cold, and the least VCE at slow_hot or slow_cold. Only IB1 at 600 uA reaches the aim of 1.7 dB at typical. With IB2 at 150 uA every row of the specification holds, but the gainiest coils take the input P1dB to -25.53 dBm, and each 10 uA of IB2 moves it by about 0.5 dB, because Q3 then has more current to swing. 170 uA is the smallest step that holds -25 dBm with those coils as well (165 uA misses the direct interpolation by 0.007 dB), at a cost of 16 mV of Q3's VCE and 0.4 mW. The pair is therefore 600 and 170 uA, and the ``sensitivity_gainy_`` rows hold it at the coil allowances.

A -18 dBm burst takes Q3 to 1.606, 1.603 and 1.602 V with IB2 at 150, 165 and 175 uA (fast_hbt_slow_rc_cold, overdrive bench), so more IB2 does not move the rating. At 600 and 170 uA Q3 reaches 1.535 V at -19 dBm with the datasheet's coils but 1.612 V with the gainiest ones, and at -20 dBm 1.475 and 1.544 V. The mode is therefore rated for -20 dBm, and its overdrive rows run there with both sets of coils. The sweep took 26 minutes for the eight IB1 points on shared cores. In the sign-off run at 600 and 170 uA the noise figure is 1.69 dB at typical and at most 2.61 dB, the lowest in-band S21 at least 14.62 dB, the input P1dB at least -23.14 dBm on the model (-24.65 dBm with the gainiest coils), Q1's and Q3's VCE at least 0.528 and 0.533 V (slow_hot), the mirror ratios within 0.947 to 1.000, and Q3 at most 1.544 V in a -20 dBm burst with the gainiest coils.

Standby and mode changes
------------------------

Standby is entered by pulling both reference pins to GND through at most 10 kohm with the pin sources off (benches/supply.inc, ``standby=1``). The figures here come from ``signoff sim signoff/lna.toml BENCH --at standby=1`` on the extracted core, or from scratch copies of the extracted netlist in signoff's run folders, and they say which.

Q1 and Q3 at vce_max in standby
   With both references off, Q1 and Q3 carry only leakage, and Q2 and Q4 pull X1 and X3 up towards VCB, which the cascode-bias divider keeps on. On a scratch copy of the extracted core with the pins pulled down through 10 kohm, core_dc gave Q1 and Q3 1.38 V of VCE at typical and 1.62 V at fast_hbt_slow_rc_hot, past the card's 1.6 V. We tried two clamps on each midpoint, on scratch copies at all ten corners:

   ====================================================  ====================  ===============  ====================
   Clamp on X1 and on X3                                 Largest standby VCE   NF, tt           NF, worst corner
   ====================================================  ====================  ===============  ====================
   none                                                  1.622 V               2.085 dB         3.330 dB
   two diode-connected Nx = 1 HBTs in series to GND      1.249 V               2.120 dB         3.384 dB
   an Nx = 1 follower from VCC with a diode below it      1.459 V               2.123 dB         3.390 dB
   ====================================================  ====================  ===============  ====================

   The diode pair holds each midpoint at about two thirds of VCB. In use the midpoint sits at 0.8 to 1.0 V across its two junctions, where it carries nanoamps. Its cost is the capacitance it adds at X1 and X3, which raises Q2's and Q4's share of the noise, not its own noise. The follower clamps no lower and costs as much. We drew the diode pair (Qc1a and Qc1b north of Q1a, Qc3a and Qc3b north of Q3, each lower emitter on Metal3 to the south ground bus). Extraction puts 1.7 fF more on each of X1 and X3, and in ``signoff sim`` of sparam and noise on the extracted core the lowest in-band S21 at worst fell from 11.56 to 11.47 dB, the worst NF rose from 3.35 to 3.41 dB, and the ``lossy_low_`` set's lowest S21 from 10.18 to 10.09 dB. At the DC standby point every HBT now stays at most 1.25 V of VCE, 0.85 V of VBE and 1.25 V of reverse VCB at every corner (core_dc with ``--at standby=1``).

   A divider fed in proportion to a reference was not tried, because VCB would then follow the mode and take Q1's headroom in the sensitivity mode.

Clamps off the drawing grid
   The first drawing of the clamps failed DRC twice. The wires taken from the PCells' emitter centres sat 2.5 nm off the 5 nm grid (the npn13G2 emitter box is not centred on the device origin), and the vias drawn onto the emitters came within 0.22 um of the Via1 that the PCell already places there. The script now rounds those centres to the grid and joins each emitter on the PCell's own Metal2, with Via2 only for the ground drop.

Standby current
   The cascode-bias divider stays on in standby, so the macro draws 56.8 uA at typical (the tran bench's average from 110 to 120 ns with ``--at standby=1``), and 40.6 to 70.2 uA over the corners 1 us after the step into standby in the mode-change bench. The aim of 10 uA is not met. Turning the divider off with the references would take VCB to GND, leave Q2 and Q4 with their bases pulled down through Rb2 and Rb4 and their collectors at VCC, and need a switch driven from the references, and it was not tried.

Operating point at zero current
   The standby point converges by gmin stepping at the hot corners and directly elsewhere. core_dc's post step (``measure.tcl op``) reads the deck's log and fails the run when ngspice fell back to a transient operating point, which it notes only as "Transient op started". It passes at every corner in both modes.

Mode-change bench
   benches/modes.spice starts from the nominal operating point and steps the references through standby, nominal, low gain, sensitivity and nominal, 2 us each, with 10 ns edges of the pin drivers (a Norton source in an on-mode, 10 kohm to GND in standby). The settled stage currents come from an operating point at each pair computed in the same deck before the transient. With ngspice's default trapezoidal integration the run stopped with "timestep too small" at Q1 during the wake-up at slow_hbt_fast_res_hot, so the deck uses gear integration with trtol = 1. Against runs with a 0.5 ns step, the settling times then agree within 1.3 ns at tt and 2.1 ns at slow_cold, and the device peaks within 6 mV. The run takes 3.4 s of wall time at slow_cold (``signoff sim`` of the bench alone, 0.94 s of it ngspice).

   The slowest settling is the wake-up from standby, 63.8 and 66.5 ns for the two stages at fast_hbt_slow_rc_cold, inside the 100 ns aim, and every other change settles within 34 ns. The largest VCE of a fed device during the changes is 1.430 V (Q1, 14.5 ns into the wake-up at fast_cold).

Mismatch sweep at slow_hbt_fast_rc_hot
--------------------------------------

The mismatch row s21_mismatch_worst holds 20 samples at slow_hbt_fast_rc_hot, where the lowest in-band S21 has the least margin. ``make mismatch-sweep`` (tools/mismatch_sweep.tcl, outside CI) runs 200 fixed-seed samples of sparam and noise there on the extracted core, first with every device varying and then with one group of devices varying at a time. A group is held at nominal by giving every other device ``mm_ok=0`` in a copy of the extracted netlist, which the kit's mismatch models read, and tools/mismatch_sweep.toml simulates that copy in place of the extraction. With every device varying the copy gives the same samples as ``signoff sim`` on the extraction itself, to the last digit (four samples compared). The record is build/records/mismatch_sweep/summary.txt; the run took 731 s with two runs at a time.

================  ========  ==========  ==========  ==========  =========  ==========
Group varying     HBTs or   S21 mean    S21 sigma   Lowest S21  Variance   NF sigma
                  devices                                       share
================  ========  ==========  ==========  ==========  =========  ==========
all               52        11.432 dB   0.378 dB    10.382 dB   1.000      0.073 dB
stage 1 HBTs      6         11.527 dB   0.145 dB    11.111 dB   0.147      0.055 dB
stage 2 HBTs      4         11.466 dB   0.318 dB    10.576 dB   0.710      0.018 dB
Q3 alone          1         11.513 dB   0.268 dB    10.795 dB   0.502      0.017 dB
Q4 alone          1         11.488 dB   0.220 dB    10.825 dB   0.338      0.005 dB
X3 clamps         2         11.538 dB   0.001 dB    11.536 dB   0.000      0.002 dB
mirror 1 HBTs     2         11.547 dB   0.109 dB    11.268 dB   0.084      0.037 dB
mirror 2 HBT      1         11.542 dB   0.047 dB    11.444 dB   0.015      0.005 dB
cascode bias      1         11.538 dB   0.000 dB    11.538 dB   0.000      0.000 dB
resistors         17        11.534 dB   0.088 dB    11.325 dB   0.054      0.014 dB
capacitors        21        11.538 dB   0.013 dB    11.507 dB   0.001      0.000 dB
================  ========  ==========  ==========  ==========  =========  ==========

None of the 200 samples falls under 10 dB, and the lowest is 10.382 dB with a sigma of 0.378 dB, against about 10.0 dB and 0.44 dB that a review of the LNA quoted from another draw of 200, which was not rerun here. The shares add to more than one because a group's spread also moves the others' operating points. Stage 2's two HBTs carry 71% of the variance, Q3 half and Q4 a third. Each is one Nx = 10 instance, and the kit draws one area factor per instance (sigma 10%, whatever its Nx), so a single large device gets the full draw. Stage 1's pair (two instances each) carries 15%, and the passives little. Splitting Q3 and Q4 into two Nx = 5 instances each would halve their draws' variance. That is a change to the drawn core and to every row, so it was not made here: a scratch run cannot show that it costs no row on the extraction, and it waits for the next layout revision with a full sign-off run.

First cut of the down-converter
-------------------------------

The down-converter is built to its plan as a first cut on the schematic: the eight xschem leaves, ``irm_core`` wiring them with estimated wire loads, ``irm`` adding the two coils (Lb 0.55 nH into RFX and Le 0.1 nH shared by both driven transconductors) with the LNA's coil model, and ``rx`` joining the LNA's extracted core to it. Every figure in this section comes from ``signoff run signoff/irm.toml`` on the schematic (run folder build/signoff/irm), unless it names a run by hand. The core is not drawn yet.

================  ===============================================================  ===========
Block             What sets its sizes                                              Current
================  ===============================================================  ===========
irm_rf_in         0.6 pF DC block, 1 kohm bias feed at BX; Lb and Le outside       
irm_mixer (x2)    T1 driven and T2 AC-grounded, Nx = 6 at 1.5 mA each, 44 ohm      3.0 mA each
                  ballasts bypassed at RF, quad 4 x Nx = 2, 167 ohm loads, 0.5 pF
irm_lo_in         0.4 of the LO on Q1's base (30 + 20 ohm termination), Nx = 2     2.0 mA
                  pair with 220 ohm loads, outputs AC-coupled onto VLB (0.87 VCC)
irm_lo_poly       two RC-CR stages, 200 ohm with 38.8 and 29.1 fF                  
irm_lo_buf (x2)   Nx = 1 pair, 150 ohm loads, quads' bases 0.18 V under VCC        2.4 mA each
irm_if_poly       three stages, 1.5, 2 and 3 kohm, zeros at 60.2, 94.2, 147.6 MHz
irm_if_buf        two Nx = 6 followers, 0.6 mA sinks                               1.2 mA
irm_bias          Nx = 1 reference at 100 uA, 1 kohm ballast, Nx = 10 beta helper  
================  ===============================================================  ===========

The supply draws 29.16 mW at tt with the LO and the three tones on (tran), under the 30 mW budget, and the channel 38.36 mW (rx). Every tail is an npn13G2 mirror output from VT with 0.1 V of ballast, and the transconductors are mirror outputs biased through their base feeds with no tail under them, as H1 asks.

Stack and headroom
   core_dc prints the I mixer's stack term by term. At slow_cold (1.8 V, -40 C) it is 0.076 V of degeneration, 0.628 V of VCE on T1, 0.809 V on the quad and 0.284 V of load drop, 1.797 V in all at the core's VCC. The smallest VCE of any HBT at DC is 0.486 V (the LO input pair's tail at slow_cold), the largest 1.370 V, and the quads' base-collector junctions are at most 0.115 V forward. The IBM pin sits 0.038 V under VCC at slow_cold (1.759 V), because the beta helper puts two VBE under it. A current source on that pin needs that compliance, and the datasheet says so.

LO offset at the quads (a failure and its fix)
   In the first assembly the LO input pair, driven on one base, shifted its collectors' mean apart by 28.7 mV at 0 dBm and 78 mV at +6 dBm at slow_cold (transients by hand, build/work/int/diag). The polyphase passed that DC to the buffers, which are DC-coupled and gain about seven, so the quads' bases sat 80 and 206 mV off centre. At +6 dBm the quads stopped switching: conversion gain fell by 11 dB and IRR to 10 dB. The pair's outputs are now AC-coupled (0.93 pF) onto VLB, 0.87 VCC from a divider with 3.8 pF. The offset at the quads' bases fell to 1.6 and 4.0 mV, and the mixers' IF amplitude at 0 dBm rose by 2.5 dB.

Attempts at the conversion gain
   The conversion gain is 8.91 dB at tt and 14.27 dB at fast_hbt_slow_rc_cold, but 3.99 dB at slow_hot and 1.32 dB at slow_hbt_fast_rc_hot, against 6 dB. It follows the LO: at tt it is 3.8 dB at -6 dBm and 9.5 dB at +6 dBm. The LO buffers reach only about 0.11 V of differential amplitude at the quads' bases at tt, so they do not limit and the quads switch partly. Three attempts were made, each with ``signoff sim`` of tran_edge at tt, slow_hot and slow_hbt_fast_rc_hot:

   1. Q1's share of the LO raised from 0.4 to 0.7. The gain rose by 1 to 4 dB, but IRR at the band edges fell by 4 to 5 dB (to 20.1 dB at slow_hot), so it was taken back.
   2. Nx = 1 quads with 220 ohm buffer loads, to halve the load on the buffers. In the full run the gain fell by 0.7 dB at tt and to 0.09 dB at slow_hbt_fast_rc_hot, and IRR by 2 dB, so it was taken back.
   3. The power trims below, which lowered the LO input pair's current from 3 to 2 mA with its loads raised from 150 to 220 ohm to keep the swing.

   The gain rows stay unmet and pending. A limiting LO chain needs more gain at 24 GHz than one pair gives into the quads' capacitance, for example a second buffer stage, and that does not fit the power budget as the blocks stand.

Image rejection
   IRR at IF 100 MHz is 34.2 dB at tt and at least 32.2 dB (slow_cold) over the corners, at 70 MHz at least 30.5 dB and at 130 MHz at least 32.7 dB. The quadrature bench holds the LO chain to 0.60 degree and 0.0015 dB for a small LO and the IF polyphase to -47.6 dB, so the larger part of the error arises in large signal (LO quadrature under drive, below). At +6 dBm IRR falls to 19.2 dB at slow_cold. The single-ended input pair puts 48 GHz common mode on all four polyphase outputs, and the buffers turn it into an I/Q error. Over 20 mismatch samples IRR falls to 15.0 dB at tt and 12.3 dB at slow_cold. Because the quads switch only partly, each mixer's gain follows its own buffer's swing, so the two buffers' mismatch becomes a gain error between I and Q. Both misses share the cause of the low gain and stay pending; a group sweep like the LNA's was not run for the down-converter.

LO quadrature under drive (a failure, not fixed yet)
   The quadrature rows take the LO chain in ac at its DC point, but the budget of 1.0 degree and 0.1 dB is for the quads' bases at the LO drive. A transient by hand of a copy of the quadrature deck at tt on the schematic, with the LO at 0 dBm and 24.025 GHz from 50 ohm, RFIN in 50 ohm and the IF in 1 kohm, gave 1.20 degree and 0.08 dB at the quads' bases against 0.59 degree in ac. The figure is the tone phasor of the differential I and Q over whole LO periods, and it was the same from 30 to 60 ns. The cause has not been traced. The buffers swing about 0.11 V there and do not limit, so the chain is still in its weakly nonlinear range. No bench measures the driven quadrature yet, and the item stands in signoff/pending.

Large signal and power-up
   With the LO at +6 dBm and a 0 dBm RF tone, ngspice's safe-operating-area check finds VCE over 1.6 V at five corners, in the IF followers, the LO input pair and the bias helper (``large_vce``, pending). That run needed gear integration at a 1 ps step; the trapezoidal rule and gear at 2 ps stopped on "timestep too small" at the quads. The rows count warnings from the window's start at 30 ns. During the supply ramp, before the window, the bias helper reaches 2.02 V of VCE at slow_cold while it carries no current; no row judges it.

Power trims
   The first assembly drew 31.6 mW at tt. The LO input pair went from 3 to 2 mA (loads 150 to 220 ohm) and the IF followers from 0.8 to 0.6 mA a side, for 29.2 mW. The followers still swing 0.25 V a side into 1 kohm at the trough of their sink current.

Input P1dB and noise
   A run by hand on the mixers at tt lost 0.41 dB at -20 dBm and 0.84 dB at -17 dBm, an input P1dB of about -16.5 dBm against the -3.7 dBm that the channel needs (H2). The load drop is held at 0.3 V by the IF level and the quads' base-collector limit, so at a fixed conversion gain the P1dB is bound by the load swing, and more current alone does not raise it. The channel's compression at -25 dBm is 2.8 to 5.9 dB (rx). The noise estimate is 16.5 dB against 11.5 dB. Its IF part is 87% of the total, led by the IF polyphase's last-stage resistors behind the mixers' low gain, so the trade between this row and P1dB has not been reached yet: more gain ahead of the polyphase (the limiting LO above) comes first.

Noise estimate
   ngspice has no periodic noise analysis, so the SSB noise figure is an estimate from .noise with the LO held at DC (benches/irm_noise.spice and rx_noise.spice, post benches/irm_noise.tcl). A 40 ns transient (LO 0 dBm, one -40 dBm tone at 24.125 GHz, window 30 to 70 ns) gives the conversion gain A = abs(V_IF) / abs(EMF) and the LO waveform at the I quad's bases. In the switched state a 0.5 mA DC source between each buffer's inputs holds it switched. In the crossing state nothing is injected and every quad sits balanced.

   * RF part: .noise at the signal and image frequencies, output at the I mixer's differential output, the 50 ohm source noisy and the 1 kohm IF load noiseless. Only the sources that reach the IF through the transconductors are counted: the source, the RF input and coils, the transconductors with their ballasts and feeds, and the bias. F_rf = 1 + (N_signal + N_image) / (2 S_signal), with the source's contribution S_signal scaled to 290 K. Each path's own noise folds in from both bands and the two paths add in power, while the signal adds in amplitude and the source's image-band noise is rejected with the image.
   * IF part: .noise at 100 MHz at the IF output in both states, summing every other device. The states are weighted by the share of time c that the LO waveform at the bases spends within 2 kT/q of its centre: N_if = (1 - c) N_switched + c N_crossing.
   * F_ssb = F_rf + N_if / (4 k T0 Rs A^2).

   Left out: the quad between the two states, folding from 3 f_LO and above (up to 0.9 dB on the transconductors' share for a hard switch), any mismatch between the two paths, and the IF-band transconductor noise that an off-centre LO would pass straight to the output. tests/irm_noise_test.tcl checks the post on a circuit whose figure is known by hand: a matched 3 dB pad at 290 K as the RF part (F_rf = 2) and a resistor behind a known gain as the IF part, at 290 K and at 85 C, within 0.05 dB. At tt the estimate is 16.50 dB (nf_rf_db 7.51, IF share 0.874, c = 0.33), and for the channel 4.81 dB against the LNA's 2.13 dB, 2.68 dB above it.

CPU
   The table is from ``signoff run signoff/irm.toml`` (build/signoff/irm), with each run's seconds at slow_cold read from its run folder (deck written to post written), eight runs at a time on 8 cores. The whole run took 864 s of wall time and 6540 s of CPU, within the 15 minutes that the down-converter has in CI.

   ===========================  =========================================  =============  =======  ==============  ==========
   Bench                        Runs a corner                              Corners        Samples  Seconds a run   CPU
   ===========================  =========================================  =============  =======  ==============  ==========
   tran (pair)                  1                                          8                       103             824 s
   tran_edge                    band edges 2, LO ends 2, large 1, quiet 1  8, LO ends 3            54, 54, 71, 21  1924 s
   tran_edge, mismatch (pair)   1 a sample                                 tt, slow_cold  20       60              2400 s
   quadrature, sparam, core_dc  1 each                                     8                       under 1 each    about 20 s
   noise, rx_noise              1 each                                     tt                      33, 67          100 s
   rx (pair and large tone)     1                                          8                       142             1136 s
   faults                       none yet                                                                           0
   ===========================  =========================================  =============  =======  ==============  ==========
