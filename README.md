# Huallo

Huallo is a 5.15 to 5.85 GHz WLAN receive LNA on IHP SG13G2 (npn13G2 SiGe HBTs,
1.425 to 1.575 V, -20 to 85 C). Its input is a common-base stage whose 1/gm is
the 50-ohm match. A PTAT constant-gm bias cell holds that gm over temperature, so
the match does not depend on a base coil that pad and wiring parasitics would
detune. A degenerated common-emitter gain stage and an emitter follower drive
the mixer (200 fF in parallel with 1 kohm).

```
          on chip                                                     mixer
 rfin o--||--+--------[Q1]-------+--tap--[Q2]------+--||--[Q3]---+--o rfout
        5 pF |   CB, 32 units    |       CE, RE    |      EF     |
             Le                  L1 (to rail)      R2 + L2       sink
             |        ^ vb1                ^ vb2   (to vdd)  ^ vb3
            vss       |                    |                 |
                      +------ ptat_bias ---+-----------------+---- rail (Q1)
                                   ^ pd
```

The three coils (Le 3.3 nH, L1 5.3 nH, L2 0.6 nH) are lumped models with a Q
of 10 at 5.5 GHz, in the top level `spice/huallo.spice`, outside the blocks.

## Blocks

| Block | Ports | Contents |
|---|---|---|
| `cb_stage` | rfin e c rail vb vss | 5 pF input DC block, Q1 as 32 single-emitter npn13G2, 3 pF base bypass and a 2 kohm base feed, 5 pF rail bypass |
| `ce_stage` | in out lp vb vss | Capacitive tap (0.56) into Q2 (2 x Nx=7), RE 64 ohm rsil, R2 105 ohm rsil load to lp |
| `ef_buffer` | in out vb vdd vss | Coupling capacitor, 2 kohm base feed, 20 ohm base stopper, Q3 (2 x Nx=6), 176 ohm sink |
| `ptat_bias` | pd vb1 vb2 vb3 rail vdd vss | 4:32 delta-VBE core with R_ptat of 20% rsil and 80% rhigh, PMOS mirrors, a replica per stage, Q1's rail feed and clamp, start-up and power-down |

Compared with the architecture, `cb_stage` and `ce_stage` have no vdd port
because nothing in them uses it, and `cb_stage` has no de-Q resistor across the
tank, because it added noise that the corners could not afford.

| Pin | Description |
|---|---|
| rfin | RF input, DC-isolated on chip |
| rfout | Output into the mixer, DC level 0.44 V at tt |
| pd | Power-down, active high. Low at most 0.3 V, high at least 1.0 V |
| vdd | 1.425 to 1.575 V |
| vss | Ground |

## Results

All figures below are schematic figures (estimated wire loads, no layout yet)
from `signoff run signoff/huallo.toml` at the commit that added this table.
The rin row is the worst of 30 mismatch samples at tt.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Noise figure, worst in band (dB) | at most 4.0 | 3.37 | **4.08** | 3.49 | 2.68 |
| S11, worst in band (dB) | at most -9 | -16.2 | -15.7 | -12.7 | -17.2 |
| Gain into the mixer, lowest in band (dB) | at least 12 | 20.5 | 17.3 | 18.4 | 19.6 |
| Input 1/gm, 30 samples (ohm) | 42.5 to 57.5 | 45.3 to 53.5 | | | |
| Supply power (mW) | at most 14 | 11.9 | | | |
| Stability factor mu, smallest | above 1 | 1.13 | 1.10 | 1.13 | 1.17 |
| Largest Vce, any state (V) | at most 1.6 | 1.505 | 1.429 | 1.430 | 1.596 |
| Largest Vce while biased (V) | at most 1.4 | **1.474** | 1.267 | **1.403** | **1.581** |
| Peaking, 10 to 30 GHz over in-band (dB) | at most 0 | -14.3 | -14.0 | -14.5 | -10.6 |
| Buffer's own peaking (dB) | at most 0.5 | 0.003 | 0.019 | 0.004 | 0.001 |
| Output ripple, no input (mV) | at most 1 | 0.034 | 0.042 | 0.044 | 0.026 |
| Ripple decay after a kick | at most 0.5 | 0.011 | 0.015 | 0.016 | 0.007 |
| Transient gain, -30 dBm tone (dB) | at least 12 | 22.9 | 19.5 | 20.7 | 23.6 |
| Start-up (us) | at most 1 | 0.17 | 0.20 | 0.22 | 0.14 |
| Supply current in power-down (uA) | at most 10 | 1.17 | 1.92 | 1.07 | 1.67 |
| Q2 collector above base, idle (V) | at least 0 | 0.068 | 0.021 | 0.046 | 0.105 |
| rfout DC level, idle (V) | at least 0.35 (0.42 at tt) | 0.441 | 0.443 | 0.374 | 0.445 |
| IIP3 on the model (dBm) | at least -14 | not built | | | |
| Model gain against transistors (dB) | at most 0.5 | not built | | | |

Figures in bold miss their limit and are on the pending list
(`signoff/pending`), with the reason. Stretch rows at tt: the noise figure is
3.37 dB against 3.0 dB (missed) and S11 -16.2 dB against -12 dB (met).

## Building and checking

The project needs ngspice 45, xschem, Tcl with tcllib, Python 3 with the
packages in `requirements.txt`, the IHP SG13G2 kit under `PDK_ROOT`, and
`signoff`, the sign-off command installed on the machine. signoff judges every
row of the specification from our benches. Its last line is the verdict, and
only SIGNOFF PASS means signed off. SIGNOFF OPEN says that everything that
failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | Builds the netlists, runs the rf, stab, rin and tran benches at tt and prints the results table |
| `make check` | The test command. Builds the netlists, runs the tests (pytest) and the whole `signoff run` at every corner with the mismatch samples, then prints `signoff/pending` |
| `make jopt` | The J_opt study of npn13G2, which writes `doc/jopt.csv`, `doc/jopt_count.csv` and `doc/jopt.png` |
| `make records` | Runs that are too long for CI (300 mismatch samples, the rin cross-checks, a two-tone run at fast_cold), written to `doc/records.txt` |
| `make twotone` | The whole-chain two-tone run at fast_cold alone |

`.ci/run` installs what CI needs and runs `make check`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | The four leaf blocks and their symbols |
| `spice/huallo.spice` | Top level and the coil model |
| `benches/` | ngspice decks, and `benches/measure/` the Tcl measurements that read their output |
| `jopt/` | J_opt study (Python) |
| `signoff/` | Sign-off configuration, the copy of the locked limits and the pending list |
| `records/` | Configuration of the runs kept outside CI |
| `doc/` | Design review, design failures, J_opt curves and records |
| `tests/` | Tests of the measurements and the J_opt fit, with their inputs in `tests/cases/` |

## J_opt

The study (`make jopt`, schematic-level device runs) sweeps NF_MIN of a single
npn13G2 at 5.5 GHz, fitting the noise parameters from `.noise` runs at several
source impedances. The kit model puts
J_opt at 1.22 mA/um2, and NF_MIN stays within 0.1 dB of its minimum down to
0.257 mA/um2. Q1 is 32 units, the count at that low-density end, which also
gives the input stage's best noise figure at the slow_hot band edge
(`doc/jopt.png`). Measured silicon can put J_opt elsewhere, since the figure
comes from the kit's model only.
