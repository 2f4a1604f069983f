# 24 GHz low-noise amplifier on IHP SG13G2

This is a hard macro for the receive channel of a contactless vital-sign radar: a two-stage, single-ended cascode LNA for 23.5 to 24.75 GHz on the open IHP SG13G2 kit. Both stages use inductive emitter degeneration, and each stage is biased by its own npn13G2 mirror from its own reference pin. The core holds the HBTs, the mirrors and every MIM capacitor. The five coils are lumped models with a Q of 15 at 24.125 GHz and sit outside the core.

```
RFIN -[Cin]- BX ~Lb~ B1 --- Q1 --- Q2 --- C1 ~Lc1~ S1 -[Rs1]- VCC
                        |     |      |      |         |
                 Rb1 ---+    E1     Cb2    [Cc]      Cs1
                  |          ~Le1    |      |
     IB1 --- mirror 1         |     GND     B3 --- Q3 --- Q4 --- C2 ~Lc2~ S2 -[Rs2]- VCC
                             GND            |      |      |      |         |
                                     Rb3 ---+     E3     Cb4   [Cout]     Cs2
                                      |           ~Le2    |      |
                          IB2 --- mirror 2         |     GND   RFOUT
                                                  GND
  ~L~ coil (in lna, outside the core)   [C] cap_cmim in series   Q2, Q4 common base
  Cp2 from C2 and Ro from RFOUT to GND   cascode bases from one VBE-tracking bias
  damped 64 pF bulk decoupling on VCC
```

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC-blocked on die |
| RFOUT | output | 50 ohm RF output, DC-blocked on die, 2 kohm to GND |
| VCC | supply | 2.0 V typical, 1.8 to 2.2 V |
| GND | ground | the only ground |
| IB1 | input | stage-1 reference, 250 uA into the pin |
| IB2 | input | stage-2 reference, 150 uA into the pin |

The core cell `lna_core` has a further pin for each coil terminal (BX, B1, E1, C1, S1, E3, C2, S2).

## Results

The figures come from the schematic (the six xschem leaves with estimated wire loads, no layout yet), in the run `signoff run signoff/lna.toml` at the commit that carries this table. Corners are the locked tt, slow_hot, slow_cold and fast_cold plus two crossings of fast HBTs with slow resistors and capacitors at 2.2 V (-40 and 85 C).

| Figure | Limit | Typical | Worst corner |
|---|---|---|---|
| S21 at 24.125 GHz (sparam) | | 15.3 dB | |
| Lowest S21, 23.5 to 24.75 GHz | at least 10 dB | 13.9 dB | 11.5 dB (fast_cold) |
| Highest S11 in band | at most -7 dB | -13.6 dB | -10.9 dB (fast_cold) |
| Lowest mu, 1 to 75 GHz | above 1 | 1.028 | 1.0235 (fast HBT, slow RC, 85 C) |
| Noise figure at 24.125 GHz | at most 4.0 dB | 1.82 dB | 2.76 dB (slow_hot) |
| Noise figure, stretch | at most 3.2 dB at typical | 1.82 dB | |
| Transient gain, -40 dBm tone | at least 10 dB | 15.5 dB | 12.7 dB (slow_hot) |
| Supply power, no signal | at most 18 mW | 9.06 mW | |
| Lowest S21 over 20 mismatch samples | at least 10 dB | | 13.0 dB |
| Noise figure over 20 mismatch samples | at most 4.0 dB | | 1.89 dB |
| Stage currents (core_dc) | 2.0 to 3.0 mA, 1.2 to 1.8 mA | 2.52 mA, 1.54 mA | 2.45 mA, 1.51 mA (slow_hot) |
| Q1 and Q3 VCE (core_dc) | 0.5 to 1.6 V | 0.82 V, 0.81 V | 0.63 V, 0.61 V (slow_cold) |
| Residual swing after the tone | at most 0.5 mV | 0.039 mV | 0.058 mV (slow_cold) |

Input P1dB and the model's S21 wait for the real-number model, so they are not measured yet. Every open item is listed in `signoff/pending`.

## Using it

The project needs the `signoff` sign-off tool, ngspice 45, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from signoff is signed off. While rows are still listed in `signoff/pending`, signoff ends with `SIGNOFF OPEN` and the macro is not signed off.

| Command | What it does |
|---|---|
| `make sim` | netlists the leaves and runs the four benches at typical in plain ngspice, then prints their figures |
| `make check` | the measurement tests, then `signoff run` on each configuration in `signoff/`, then `signoff/pending` (the test command) |
| `make supply-check` | sparam with ideal AC grounds on the supply nodes, beside the real network |

Each bench is a plain ngspice deck in `benches/` that also runs by hand at typical (`cd build/sim/X && ngspice -b ../../../benches/X.spice` with the kit's `.spiceinit` beside it). `benches/measure.tcl` turns the rawfiles that the decks write into figures (S-parameters and mu, noise figure and each device's share, transient gain, power and ring-down).

## Files

| Path | Contents |
|---|---|
| `xschem/` | the six leaf schematics and the netlisting rc |
| `spice/lna_core.spice` | the core: leaves, cascode bias and bulk decoupling |
| `spice/lna.spice` | the macro: core, coil model and coils, estimated wire loads |
| `benches/` | sparam, noise, tran and core_dc decks, the netlist and supply includes, `measure.tcl` |
| `signoff/` | `lna.toml`, the locked `lna.limits.toml` and `pending` |
| `tests/` | tests of `measure.tcl` on resistor pads and hand-written rawfiles |
| `doc/` | design notes and the design review |
