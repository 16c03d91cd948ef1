# gebq

gebq is the channel filter of a wearable biopotential monitor chip, hard IP on
SKY130, and gebq_cascade two of its channels as one fourth-order filter. One CCII+ and a passive network of two poly resistor strings and two
switched MIM banks form a multiple-input single-output biquad. The chip applies
the LNA output to the inputs that select low-pass, band-pass, notch or
high-pass, and pin RNG selects range L (EEG, about 37 Hz) or range H (ECG,
four times higher). It runs untrimmed from a 0.57 to 0.66 V rail over 0 to
70 C on about 49 nW in range H and 33 nW in range L at tt (extracted, CI on
1e06ea7), where RNG also runs the OTA's tail at a quarter.

The CCII+ follows the bulk-cum-quasi-floating-gate technique of Gautam and
Sharan, "Bulk Cum QFG-Driven FVF Double Recycling Current Mirror Subthreshold
OTA Based CCII+ Cell and Applications" (Sections III and IV), and the biquad is
the single-CCII+ MISO filter of its Section VI.A (equation 15, Table III). The
input pair is split into three pfet_01v8 parts a side, each driven at its
n-well and coupled to its gate, whose DC returns through a cut-off
pseudo-resistor to a follower of its own well. The parts feed a double
recycling current-mirror OTA, and two matched class-AB buffers with Miller
compensation form X and Z. One Widlar biases the pair's tail and both
buffers, so the X loop holds over the reference's tolerance. The core,
the strings and the banks are each drawn by a Magic script of their own,
and a fourth script places them in the channel macro and wires them. Every
bench simulates the drawn leaves extracted, with the macro's top-level
wiring as extracted beside them. doc/datasheet.rst gives the design, its
budgets and its curves.

```
            V2 ──R2──┐                          ┌── C1 ── V1
                     │   ┌────────────────┐     │
                     A ──┤Y         X, XS ├─R1──┤ OUT
                     │   │    gebq_ccii   │     │
                     ├───┤Z               │   0.3 pF load
                     │   └────────────────┘
            V3 ──C2──┘    IREF  SETTLE  VDD VSS
  C1, C2: 20 pF unit + 65.6 pF extension switched by RNG (gebq_cbank)
  R1, R2: res_xhigh_po strings of 135 units (gebq_rstring)
  X (buffer output) and XS (the pair's X side) are joined at the channel
```

| function | V1 | V2 | V3 |
| --- | --- | --- | --- |
| low-pass | VSS | IN | VSS |
| band-pass | VSS | VCM | IN |
| notch | IN | IN | VSS |
| high-pass | IN | VCM | VSS |

| cell | form | content |
| --- | --- | --- |
| gebq_bias | xschem | reference diode on IREF, mirror diode, Widlar and the fold that copies its current into the tail |
| gebq_ota | xschem | split input pair with quasi-floating gates and their resets, double recycling current-mirror OTA |
| gebq_xbuf, gebq_zbuf | xschem | matched class-AB buffers with Miller capacitor, nulling resistor and pull-gate hold |
| gebq_fbias, gebq_fota | xschem | the follower's bias cell and OTA: the core's at three times every width but the reference diode's |
| gebq_fbuf | xschem | the follower's class-A X buffer: push from VDD, pull on VBN, Miller capacitor and nulling resistor |
| gebq_rstring | xschem | 135 res_xhigh_po units of 0.35 by 50 um (49.5 Mohm at tt) |
| gebq_cbank | xschem | 20 pF unit, 65.6 pF extension and its nfet_01v8_lvt T switch |
| gebq_ccii | SPICE | the core: bias, OTA and both buffers |
| gebq_channel | SPICE | the core, two strings and two banks, the connectivity that the macro's LVS holds |
| gebq_follow | SPICE | the follower between the cascade's channels: its bias, OTA and X buffer, no Z copy |
| gebq_cascade | SPICE | channel 1, the follower and channel 2 |

![the channel macro as drawn](doc/gebq_channel.png)

## Fourth-order cascade

```
  V1A V2A V3A ─┐                                    V1B V2B V3B ─┐
               │  ┌───────────┐        ┌──────────┐              │  ┌───────────┐
               └──┤ channel 1 ├── outa ┤Y follow X├── FOUT ─ chip ┴──┤ channel 2 ├── OUT
                  └───────────┘        └──────────┘    wiring        └───────────┘
  RNG, SETTLE, VDD, VSS to all three; IREF (3 x 10 nA) to the three reference diodes
```

The chip wires channel 2's inputs from FOUT, VCM or VSS by the function
table above, so the cascade holds no switch. Channel 1's OUT, a 50 Mohm
node, has no pin, and channel 1 is observed at FOUT. The follower,
gebq_follow, keeps the core's bulk-driven input, since a gate-driven pair at
mid-rail has no room for its tail at 0.57 V: it is the core's bias and OTA
at three times every width and current, with a class-A X buffer of its own
(gebq_fbuf) and no Z copy, drawn by layout/gebq_follow.tcl with its own
configuration (signoff/gebq_follow.toml). The three offsets add through the
low-pass, so the channel's push and well followers are larger than its first
cut's, and the follower's threefold width cuts its own offset by the root of
3 (design review, "Offset split and the drawn follower"). The
cascade's rows are in CI beside the channel's, on the extracted follower.
Its response error stands out of reach: the two extracted channels with an
ideal unity follower in place of the schematic one already read 9.0 to
10.5 % in range H's notch over the corners (copies of cascade_ac's run
decks of d5b03c6 and bc398a4, doc/attempts, cascade_function_4), and the
follower's input capacitance on channel 1's OUT adds to it.

| port | direction | level | note |
| --- | --- | --- | --- |
| V1A, V2A, V3A | input | mid-rail signal, VSS or VCM | channel 1's V1, V2, V3 |
| FOUT | output | mid-rail | channel 1 through the follower, to channel 2's inputs |
| V1B, V2B, V3B | input | FOUT, VCM or VSS | channel 2's V1, V2, V3 |
| OUT | output | mid-rail | channel 2's; load at most 0.3 pF and no DC path |
| RNG, SETTLE | input | 1.8 V CMOS | to all three blocks, with the channel's SETTLE rules |
| IREF | input | 30 nA +-30 % (21 to 39 nA) into the pin | the three reference diodes joined |
| VDD, VSS | supply | 0.57 to 0.66 V, 0 V | VSS is the substrate |

## Results

Every figure below is from the extracted channel: the core, both strings
and both banks drawn and extracted by signoff, with every poly resistor
body's fringe added (`make pex`), the macro's top-level wiring beside them
(gebq_top), and every res_xhigh_po on the kit's sheet at the corner's
temperature. The cascade's rows add the drawn and extracted follower. The table is signoff/gebq.toml's report in the CI run
`.ci/run` on a clean clone of 47d095f with an empty HOME, written from that
run's report by `tclsh scripts/doc/results_table.tcl --limited
build/signoff/gebq signoff/gebq.limits.toml signoff/gebq.toml`, and gives
the rows with a limit. Each cell is the row's worst value at that corner
over the row's ranges, IREF ends and cases. A row over 30 fixed-seed
mismatch samples gives its mean less or plus 3 sigma, whichever lies toward
its limit, and a dash is a corner that the row does not hold. The rows
without a limit, which give each range's figures where a row takes the
worse range, and the drawn blocks' own configurations (gebq_ccii,
gebq_rstring, gebq_cbank and gebq_channel, SIGNOFF PASS in the same run)
are in the datasheet, "Electrical characteristics".

| row | parameter | limit | tt | ss_cold | ff_hot | status |
| --- | --- | --- | --- | --- | --- | --- |
| bp_f0_l | Band-pass f0, range L | 26.0 to 54.0 Hz | 36.7 | 26.54 | 53.23 | pass |
| f0_ratio | Ratio of f0, range H over range L | 3.84 to 4.16 | 4.048 | 4.061 | 4.026 | pass |
| bp_q_l | Band-pass Q, range L | 0.85 to 1.15 | 1.033 | 1.036 | 1.027 | pass |
| bp_q_h | Band-pass Q, range H | 0.85 to 1.15 | 1.076 | 1.072 | 1.072 | pass |
| lp_thd | Low-pass THD, range H, 100 mV peak at 40 Hz | at most -40.0 dB | -71.65 | -52.47 | -67.81 | pass |
| lp_noise | Input-referred noise at 100 Hz, low-pass, range H | at most 5.0 uV/rtHz | 2.478 | 2.686 | 3.243 | pass |
| offset | Input-referred offset, untrimmed, mean and 3 sigma | -12.0 to 12.0 mV | -5.009 | - | - | pass |
| power | Supply power, range H | at most 2.0 uW | 0.04868 | - | - | pass |
| function_typ | Worst response error of the three functions in both ranges | at most 10.0 % | 8.441 | - | - | pass |
| function | Worst response error of the three functions in both ranges | at most 10.0 % | 8.441 | 8.104 | 8.176 | pass |
| loop_pm | X-terminal loop phase margin under its resistor load, both ranges | at least 45.0 deg | 54.74 | 58.18 | 55.69 | pass |
| startup | Settling after a supply ramp, quasi-floating gates included | at most 500.0 ms | 130 | 100.3 | 101.2 | pass |
| model_f0 | Verilog-A model against transistors, band-pass f0, both ranges | at most 3.0 % | 0.1605 | 0.6876 | 0.2126 | pass |
| power_stretch | Supply power, range H | at most 1.2 uW (stretch) | 0.04868 | - | - | stretch |
| thd_stretch | Low-pass THD, range H, 100 mV peak at 40 Hz | at most -46.0 dB (stretch) | -71.65 | -52.47 | -67.81 | stretch |
| loop_pm_mismatch | X-terminal loop phase margin, range H, IREF 13 nA, mean less 3 sigma | at least 45.0 deg | 39.1 | - | - | open, out of reach |
| loop_pm_settle_mismatch | X-terminal loop phase margin with SETTLE high, range H, IREF 13 nA, mean less 3 sigma | at least 45.0 deg | 62.52 | - | - | pass |
| loop_pm_mismatch_ss_cold | X-terminal loop phase margin at ss_cold, range H, IREF 13 nA, mean less 3 sigma | at least 45.0 deg | - | 38.85 | - | open, out of reach |
| loop_pm_settle_mismatch_ss_cold | X-terminal loop phase margin with SETTLE high at ss_cold, range H, IREF 13 nA, mean less 3 sigma | at least 45.0 deg | - | 68.08 | - | pass |
| lp_thd_l | Low-pass THD, range L, 100 mV peak at 10 Hz | at most -40.0 dB | -72.77 | -65.68 | -65.61 | pass |
| lp_thd_l_stretch | Low-pass THD, range L, 100 mV peak at 10 Hz | at most -46.0 dB (stretch) | -72.77 | -65.68 | -65.61 | stretch |
| kick_departure | Largest departure from the operating point 250 to 300 us after a 10 mV kick at V3, 20 ns steps, the channel's own response included | at most 200.0 uV | 42.5 | 42.81 | 53.18 | pass |
| release_thd | Low-pass THD, range H, after SETTLE falls at the tone's negative peak | at most -40.0 dB | -71.19 | -44.63 | -64.21 | pass |
| loop_relaxation | Peak-to-peak swing of the OTA output 97 to 117 ms after X is pulled to a rail for 2 ms, range L low-pass, SETTLE high and low | at most 1000.0 uV | 36.4 | 337.4 | 136.3 | pass |
| loop_pm_iref | X-terminal loop phase margin under its resistor load, both ranges, IREF at 7 and 13 nA | at least 45.0 deg | 49.48 | 50.47 | 50.24 | pass |
| loop_pm_settle_iref | X-terminal loop phase margin with SETTLE high, both ranges, IREF at 7 and 13 nA | at least 45.0 deg | 53.61 | 64.4 | 61.72 | pass |
| overload_recovery | OUT error after V2 at either rail for 100 ms inside its SETTLE pulse, 10 mV either way at Y | at most 2.0 mV | 0.2509 | 0.0029 | 0.1334 | pass |
| notch_depth | Notch depth below the passband, both ranges, OUT load 0 and 0.3 pF | at least 40.0 dB | 23.05 | 23.04 | 23.75 | open, out of reach |
| startup_fast_ramp | Settling after a 10 us supply ramp in both RNG states, quasi-floating gates included | at most 500.0 ms | 130 | 100.3 | 101.2 | pass |
| rng_recovery | Recovery after an RNG change inside its SETTLE pulse, both edges | at most 500.0 ms | 128.5 | 100.3 | 101 | pass |
| string_r | String resistance at the corner's temperature against the kit's equation on the corner's sheet | -1.0 to 1.0 % | -0.01565 | -0.01484 | -0.01727 | pass |
| string_noise | String noise power density against 4kTR | -10.0 to 10.0 % | 0.09944 | 0.08493 | 0.1117 | pass |
| offset_stored | Input-referred offset 0.45 to 0.5 s after SETTLE falls, untrimmed, mean and 3 sigma | -12.0 to 12.0 mV | -4.712 | - | - | pass |
| loop_pm_settle | X-terminal loop phase margin with SETTLE high, both ranges | at least 45.0 deg | 64.8 | 74.57 | 70.84 | pass |
| pr_noise | Input-gate pseudo-resistor noise power density against 4kT times its conductance | -10.0 to 10.0 % | 2.827e-05 | 0.0004136 | -7.167e-05 | pass |
| thd_gate_shift | Input-gate mean under the low-pass THD tone against its rest level | -10.0 to 10.0 mV | 0.2935 | -0.3982 | 0.297 | pass |
| thd_gate_drift | Input-gate mean, first against last measured period of the THD tone | -1.0 to 1.0 mV | -0.0059 | -0.0351 | 0.0139 | pass |
| tail_headroom | Tail source-drain voltage at the positive peak of the low-pass THD tone | at least 0.1 V | 0.07629 | 0.01953 | 0.1877 | open, out of reach |
| hp_function | Worst high-pass response error in both ranges | at most 10.0 % | 1.605 | 1.353 | 2.348 | pass |
| lp_noise_l | Input-referred noise at 25 Hz, low-pass, range L | at most 5.0 uV/rtHz | 3.172 | 3.017 | 3.843 | pass |
| power_l_ratio | Supply power in range L over that in range H | at most 0.75 | 0.6699 | - | - | pass |
| model_hp | Verilog-A model against transistors, high-pass f0, Q and gain, worst of both ranges | at most 3.0 % | 0.1842 | 1.539 | 1.086 | pass |
| model_range_l | Verilog-A model against transistors, range L band-pass Q and notch depth, worse of the two | at most 3.0 % | 1.023 | 0.4269 | 1.328 | pass |
| cascade_power | Cascade supply power, range H | at most 2.0 uW | 0.266 | - | - | pass |
| cascade_power_stretch | Cascade supply power, range H | at most 1.2 uW (stretch) | 0.266 | - | - | stretch |
| cascade_offset | Cascade input-referred offset at the low-pass output, untrimmed, mean and 3 sigma | -12.0 to 12.0 mV | -7.994 | - | - | pass |
| cascade_f0_l | Cascade band-pass centre, range L | 26.0 to 54.0 Hz | 36.54 | 26.44 | 52.26 | pass |
| cascade_f0_ratio | Ratio of the cascade's band-pass centres, range H over range L | 3.84 to 4.16 | 3.995 | 4.014 | 3.968 | pass |
| cascade_q_l | Cascade band-pass Q, range L | 1.32 to 1.79 | 1.609 | 1.616 | 1.596 | pass |
| cascade_q_h | Cascade band-pass Q, range H | 1.32 to 1.79 | 1.692 | 1.693 | 1.607 | pass |
| cascade_function | Cascade's worst response error of its four functions in both ranges against two ideal sections | at most 10.0 % | 16.72 | 15.98 | 18.45 | open, out of reach |
| cascade_lp_thd | Cascade low-pass THD, range H, 100 mV peak at 40 Hz | at most -40.0 dB | -62.72 | -43.39 | -57.54 | pass |
| cascade_lp_thd_stretch | Cascade low-pass THD, range H, 100 mV peak at 40 Hz | at most -46.0 dB (stretch) | -62.72 | -43.39 | -57.54 | stretch |
| cascade_lp_noise | Cascade input-referred noise at 100 Hz, low-pass, range H | at most 5.0 uV/rtHz | 3.204 | 3.567 | 4.386 | pass |
| cascade_startup | Cascade settling after a supply ramp in both RNG states, quasi-floating gates included | at most 500.0 ms | 129.7 | 105.7 | 100.8 | pass |
| cascade_rng_recovery | Cascade recovery after an RNG change inside its SETTLE pulse, both edges | at most 500.0 ms | 129.7 | 102.2 | 103.5 | pass |
| cascade_follow_loop | Follower X-terminal loop phase margin under each function's load, both ranges and SETTLE states, IREF at 7 and 13 nA | at least 45.0 deg | 66.44 | 68.05 | 66.89 | pass |

Four rows are out of reach and stand in signoff/pending with their best
figures, each after three recorded attempts (doc/attempts): the tail's
headroom at the THD tone's peak, the notch depth in range H, and the X
loop's margin under mismatch at IREF 13 nA at tt and at ss_cold. The X loop
holds 45 degrees on the nominal die at every corner and IREF end in both
SETTLE states and both ranges. gebq ended SIGNOFF OPEN on those four rows
with its three planted faults caught, and the four drawn configurations
SIGNOFF PASS. That CI took 45 min 7 s on 8 cores with other simulations
running beside it (doc/run_time.rst).

## Ports

| port | direction | level | note |
| --- | --- | --- | --- |
| VDD, VSS | supply | 0.57 to 0.66 V, 0 V | VSS is the substrate |
| V1, V2, V3 | input | mid-rail signal, VSS or VCM | see the function table |
| OUT | output | mid-rail | high impedance; load at most 0.3 pF and no DC path |
| RNG | input | 1.8 V CMOS (1.62 to 1.95 V) | high selects range L and runs the pair's tail at a quarter of range H's |
| SETTLE | input | 1.8 V CMOS | high resets the quasi-floating gates |
| IREF | input | 10 nA +-30 % (7 to 13 nA) into the pin | reference current, untrimmed |

SETTLE must be high during the supply ramp and for at least 100 ms after it,
and for at least 100 ms around every change of RNG and every input overload.
A change of function moves the inputs' DC levels as an overload does, so it
takes the same pulse, although no bench changes the function while running. The inputs should sit at VCM when SETTLE falls:
the gates are reset to their followers, whose gain is about 0.8, so a release
during a 100 mV peak stores up to 14 mV of offset, which the pseudo-resistor
bleeds off over minutes at ss_cold (Design review, "Review of the corner-closure amendment", A5).

## Integration

The channel macro is 594.4 by 600.4 um (0.357 mm2). `make macro` writes its
views into build/macro: gebq_channel.gds (the five leaves as subcells),
gebq_channel.lef (Magic's abstract), gebq_channel.spice (the LVS netlist)
and gebq_channel.v (a Verilog black box), then runs Magic's antenna check,
which fails it on any violation.

| pin | direction | layer | side | level |
| --- | --- | --- | --- | --- |
| V1 | input | met3 | left, y = 162.86 um | mid-rail signal, VSS or VCM |
| V2 | input | met3 | left, y = 6.46 um | mid-rail signal or VCM |
| V3 | input | met3 | left, y = 455.94 um | mid-rail signal or VSS |
| OUT | output | met3 | left, y = 11.22 um | mid-rail, high impedance |
| RNG | input | met2 | top, x = 8.97 um | 1.8 V CMOS |
| IREF | input | met2 | top, x = 361.79 um | 7 to 13 nA into the pin |
| SETTLE | input | met2 | top, x = 371.91 um | 1.8 V CMOS |
| VDD | supply | met5 | bottom, the ring's bottom side | 0.57 to 0.66 V |
| VSS | supply | met4 | bottom, x = 120 to 122 um | 0 V, the substrate |

Each met3 pin is 2 by 1.1 um and each met2 pin 1.1 by 2 um, on the sky130
router tracks. VDD runs as a met5 ring outermost and VSS as a met4 ring
inside it. The LEF obstructs li1 and met1 to met5 over the whole macro, pins
apart, because a chip wire over node A, X or a MIM plate would couple into
the filter, so the chip routes to the pins from outside the outline and
keeps its power straps off it. The channel's rows are judged on the drawn
leaves with the macro's own wiring beside them (gebq_top, written and
checked by `make pex`; datasheet, "Macro"). The cascade macro is not drawn
yet; its follower is drawn and judged by its own configuration.

## Use

| command | what it does |
| --- | --- |
| `make typ` | netlists, the drawn blocks and their netlists, then f0, Q and gain of the four functions in both ranges at tt, for the channel and then the cascade |
| `make test` | the tcltest suite and `signoff run --release` on every configuration in signoff/, side by side |
| `make corners` | every channel bench at every corner, and at both ends of IREF (`make corners-iref`), into build/reports |
| `make mc` | the fixed-seed mismatch samples of the offset, notch and loop benches, and the notch floor in dB |
| `make core` | DRC, LVS, extraction and the noise row of the drawn core (signoff/gebq_ccii.toml) |
| `make macro` | the macro's GDS, LEF, LVS netlist and Verilog black box, then its antenna check |
| `make model` | the Verilog-A model compiled by OpenVAF, fitted and compared at every corner, then the long records through it |
| `make datasheet` | the datasheet's plots from runs that it makes, with the low-pass THD sweep |
| `make thd-sweep-bp` | the range-L band-pass THD sweep, which takes hours |
| `make layout`, `make pex` | the drawn blocks and the macro, and the extracted netlists with each poly body's fringe added and the macro's top level |
| `make schematic-plots`, `make doc/CELL.png` | the schematic plots in doc/schematics, and the plot of a drawn cell |
| `bash .ci/run` | what CI runs: a clean build and `make test` |

The long targets record their results in build/reports whether met or not,
and fail on a failed simulation or post script or a row without a value
(scripts/records/sim_verdict.tcl). They run targets/gebq_long.toml, which
adds to signoff/gebq.toml the rows that run too long for CI.

## Tools

The project needs xschem, ngspice, Magic, OpenVAF, tclsh with tcltest and
tcllib, GNU make, the sky130A kit under `$PDK_ROOT`, and `signoff`, the
sign-off command installed on the chip machine. `make datasheet` installs
Debian's gnuplot-nox where it is missing, and `make schematic-plots`
librsvg2-bin and pngquant.

signoff's last line is its verdict, and only `SIGNOFF PASS` is signed off.
`make test` judges every configuration against signoff's release bars,
under which a row may stay open only if it is out of reach with the records
of its three attempts (doc/attempts). `SIGNOFF OPEN` then means that
everything that failed is such a row and stands in signoff/pending, which CI
prints. `.ci/run` fails unless every configuration ends `SIGNOFF PASS` or
`SIGNOFF OPEN`.

## Layout of the tree

| folder | content |
| --- | --- |
| cells | xschem leaf cells and the hand-written levels above them |
| layout | the Magic Tcl scripts that draw gebq_ccii, gebq_rstring, gebq_cbank and the macro gebq_channel |
| benches | ngspice decks, one a bench; the model's block decks and long records in their own folders |
| scripts | Tcl steps by flow: post (the bench posts and their measurement library), records (the long records and the recorded targets' verdict and reports), model (the model bench and its fit), pex (the body fringe and the macro's top level), macro (the macro's views) and doc (the datasheet, tables and plots) |
| signoff | the configurations, the locked limits and the pending list |
| targets | the configurations of the rows that the long targets run, and of the cascade's listed-miss fault |
| tests | tcltest suite, its cases and the planted faults |
| models | the Verilog-A CCII+ and its view under the core's name |
| doc | datasheet and its plots, design review, failure notes, attempts and CI run time |
