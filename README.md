# gebq

gebq is the channel filter of a wearable biopotential monitor chip, hard IP on
SKY130, and gebq_cascade two of its channels as one fourth-order filter. One CCII+ and a passive network of two poly resistor strings and two
switched MIM banks form a multiple-input single-output biquad. The chip applies
the LNA output to the inputs that select low-pass, band-pass, notch or
high-pass, and pin RNG selects range L (EEG, about 37 Hz) or range H (ECG,
four times higher). It runs untrimmed from a 0.57 to 0.66 V rail over 0 to
70 C on about 49 nW in range H and 33 nW in range L at tt (extracted, CI on
dbace6a), where RNG also runs the OTA's tail at a quarter.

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
| gebq_rstring | xschem | 135 res_xhigh_po units of 0.35 by 50 um (49.5 Mohm at tt) |
| gebq_cbank | xschem | 20 pF unit, 65.6 pF extension and its nfet_01v8_lvt T switch |
| gebq_ccii | SPICE | the core: bias, OTA and both buffers |
| gebq_channel | SPICE | the core, two strings and two banks, the connectivity that the macro's LVS holds |
| gebq_follow | SPICE | the follower between the cascade's channels: the core's bias, OTA and X buffer, no Z copy |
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
mid-rail has no room for its tail at 0.57 V. It is the core's bias, OTA and
X buffer at the core's sizes, simulated as a schematic with estimated wire
loads until it is drawn. That first cut is not yet a working cascade at
every corner: without the Z copy the follower's loop holds 22 to 45 degrees
by function, and at ss_cold in range H the cascade did not start (doc/datasheet.rst,
"Fourth-order cascade"). Its power row is in CI. Its other rows run in `make
cascade` (targets/gebq_cascade.toml) and stand in signoff/pending.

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

RESULTS_TEXT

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
checked by `make pex`; datasheet, "Macro"). The cascade is not drawn yet.

## Use

| command | what it does |
| --- | --- |
| `make typ` | netlists, the drawn blocks and their netlists, then f0, Q and gain of the four functions in both ranges at tt, for the channel and then the cascade |
| `make test` | the tcltest suite and `signoff run --release` on every configuration in signoff/, side by side |
| `make corners` | every channel bench at every corner, and at both ends of IREF (`make corners-iref`), into build/reports |
| `make mc` | the fixed-seed mismatch samples of the offset, notch and loop benches, and the notch floor in dB |
| `make cascade` | the cascade's benches not yet in CI, every corner, into build/reports/cascade |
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
adds to signoff/gebq.toml the rows that run too long for CI, and make
cascade runs targets/gebq_cascade.toml.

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
| targets | the configurations of the rows that the long targets and make cascade run |
| tests | tcltest suite, its cases and the planted faults |
| models | the Verilog-A CCII+ and its view under the core's name |
| doc | datasheet and its plots, design review, failure notes, attempts and CI run time |
