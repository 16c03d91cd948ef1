# gebq

gebq is the channel filter of a wearable biopotential monitor chip, hard IP on
SKY130. One CCII+ and a passive network of two poly resistor strings and two
switched MIM banks form a multiple-input single-output biquad. The chip applies
the LNA output to the inputs that select low-pass, band-pass, notch or
high-pass, and pin RNG selects range L (EEG, about 36 Hz) or range H (ECG,
four times higher). It runs from a 0.57 to 0.66 V rail over 0 to 70 C,
untrimmed.

The CCII+ follows the bulk-cum-quasi-floating-gate technique of Gautam and
Sharan, "Bulk Cum QFG-Driven FVF Double Recycling Current Mirror Subthreshold
OTA Based CCII+ Cell and Applications" (Sections III and IV), and the biquad is
the single-CCII+ MISO filter of its Section VI.A (equation 15, Table III). The
input pair is split pfet_01v8 parts, three a side, each driven at its n-well
and coupled to its gate. Each gate returns through a cut-off pseudo-resistor
of two pfet_01v8 halves in anti-series to a source follower of its own well,
so its DC follows the input and the pair keeps its full transconductance at
DC. They feed a double recycling current-mirror OTA, and two matched class-AB
buffers form X and Z. The core (bias, OTA and both buffers) is drawn in Magic
with the split pair in common centroid in 89267 um2 (the area that
signoff reports for the layout of this tree), and every
bench simulates it extracted.

```
            V2 ──R2──┐                          ┌── C1 ── V1
                     │   ┌────────────────┐     │
                     A ──┤Y         X, XS ├─R1──┤ OUT
                     │   │    gebq_ccii   │     │
                     ├───┤Z               │   0.3 pF load
                     │   └────────────────┘
            V3 ──C2──┘    IREF  SETTLE  VDD VSS
  C1, C2: 20 pF unit + 64 pF extension switched by RNG (gebq_cbank)
  R1, R2: res_xhigh_po strings (gebq_rstring)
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
| gebq_bias | xschem | reference diode on IREF (10 nA), 24 nA mirror diode of pfet_01v8_lvt with a 30 nA tail copy, and the buffers' bias: a Widlar copy of the mirror diode whose source resistor is three units of the nulling resistor's poly, about 2.7 nA at tt into the pull reference VBN, so that the buffers' gm follows 1/R |
| gebq_ota | xschem | three pfet_01v8 parts a side (L = 0.18 um, 64 um a unit, part A three units) driven at their n-wells, each gate coupled by 1.8 pF a unit and returned through a symmetric pseudo-resistor (two pfet_01v8 of L = 0.15 um) to a 0.2 nA nfet_01v8_lvt follower of its well, reset to it by a SETTLE-gated nfet; parts B and C recycled into the other side's A node; mirrors nfet_01v8_lvt and output loads pfet_01v8_lvt at W = 8, L = 2 um |
| gebq_xbuf | xschem | class-AB buffer at 1.4 nA: pfet_01v8_lvt push of 16/8 with a 5 nA cap of four devices in series, nfet_01v8 pull of three in series whose gate is coupled to the push gate by 2.45 pF and held to VBN while SETTLE is high by a pfet_01v8_lvt pair limited to the same current (about 0.3 nA by hand) either way, 6.3 pF Miller capacitor with a 25.6 Mohm nulling resistor |
| gebq_zbuf | xschem | matched copy of gebq_xbuf |
| gebq_rstring | xschem | 141 units of res_xhigh_po, 0.35 by 50 um (51.7 Mohm at tt); every deck gives res_xhigh_po the kit's sheet at the corner's temperature (benches/kit_terms.spice), and the noise decks put a noise injector across each string (benches/string_noise.spice) |
| gebq_cbank | xschem | 20 pF unit, 63.6 pF extension and its nfet_01v8_lvt T switch |
| gebq_ccii | SPICE | the core: bias, OTA and both buffers; drawn by layout/gebq_ccii.tcl |
| gebq_channel | SPICE | the core, two strings and two banks |

![gebq_ccii as drawn](doc/gebq_ccii.png)

## Results

Every figure below is from the extracted core (gebq_ccii drawn and
extracted by signoff with its capacitance) with the strings and banks as
schematics, which is why signoff marks each row "on the schematic". Every
res_xhigh_po carries the kit's sheet at the corner's temperature. The rows
that the buffers' pull-gate hold can move were run on the drawn hold, one
bench at a time with `signoff sim signoff/gebq.toml BENCH --corner C` on
commit 2c6a317: the loop, overload, relax, THD, release, start-up, mode, kick
and offset rows, and the model agreement on eb9f234, whose swing deck holds
SETTLE high. The other rows (ac, notch, noise,
prnoise, string and power benches) are from the `signoff run
signoff/gebq.toml` that `.ci/run` made of commit 87a5e03 on a clean clone,
on the earlier pull-gate reset, and have not been remade on the hold. The
offset draws 30 fixed-seed mismatch samples at tt. The misses stand in
signoff/pending.

| row | limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| Band-pass f0, range L | 26 to 54 Hz | 36.54 | 26.42 | 53.04 |
| Ratio of f0, H over L | 3.84 to 4.16 | 4.006 | 4.022 | 3.965 |
| Band-pass Q, range L | 0.85 to 1.15 | 1.012 | 1.010 | 1.007 |
| Band-pass Q, range H | 0.85 to 1.15 | 1.068 | 1.059 | 1.079 |
| Worst response error of low-pass, band-pass and notch | 10 % | 5.97 | 5.05 | 7.05 |
| Worst high-pass response error | 10 % | 1.69 | 1.17 | 2.78 |
| Notch depth below the passband, both ranges and loads | 40 dB or more | 23.6 | 25.1 | 22.2 |
| Notch floor under mismatch, mean + 3 sigma, range L / H | none | 27.8 / 19.6 dB | - | - |
| X loop phase margin, SETTLE low | 45 deg or more | 63.7 | 52.1 | 68.3 |
| X loop phase margin, SETTLE high | 45 deg or more | 75.3 | 79.1 | 78.5 |
| OTA output swing 97 to 117 ms after X is pulled to a rail, worst of four cases | 1000 uV | 97.7 | 157.8 | 178.4 |
| Low-pass THD, range H, 100 mV at 40 Hz, 1.4 to 1.5 s | -40 dB | -70.7 | -55.4 | -68.4 |
| Low-pass THD after SETTLE falls at the negative peak | -40 dB | -69.2 | -46.6 | -64.0 |
| Tail source-drain voltage at the positive peak | 0.1 V | 0.085 | 0.024 | 0.202 |
| Offset, mean and 3 sigma | 12 mV | 7.76 | - | - |
| Input-referred noise at 100 Hz, low-pass, range H | 5 uV/rtHz | 2.49 | 2.71 | 3.24 |
| Pseudo-resistor noise against 4kT Re(Z) | 10 % | 0.23 | 0.41 | 0.03 |
| Start-up, 1 ms and 50 ms ramps | 500 ms | 124.2 | 100.2 | 101.3 |
| Start-up, 10 us ramp | 500 ms | 124.2 | 100.2 | 101.3 |
| Recovery after an RNG change inside SETTLE | 500 ms | 123.3 | 100.2 | 100.9 |
| OUT error after overload inside SETTLE, worst case | 2 mV | 0.259 | 0.017 | 0.089 |
| Departure 250 to 300 us after a 10 mV kick at V3, range H / L | 200 uV | 174.1 / 54.3 | 30.7 / 33.4 | 22.5 / 15.8 |
| String resistance against the kit on the corner sheet | 1 % | -0.016 | -0.015 | -0.017 |
| String noise against 4kTR | 10 % | 0.105 | 0.095 | 0.115 |
| Model against transistors, band-pass f0, worse range | 3 % | 0.62 | 0.22 | 0.86 |
| Model against transistors, high-pass f0, Q and gain, worst (project row) | 3 % | 0.51 | 1.51 | 3.64 (missed, pending) |

The supply power at tt is 0.045 uW (power bench, same run). Every transient
figure comes from a circuit whose operating point the kick bench shows to
be stable at 20 ns steps at every corner in both ranges. The low-pass THD
tone runs 1.5 s with ngspice's default integration at 100 us steps, and is
read over its last four periods.

The notch row is pending after three recorded attempts (doc/attempts):
the X loop's lag leaves 22 to 25 dB in range H, and no lead capacitor
reached 40 dB there without moving the notch off f0. Under mismatch the
notch is shallower still. Over the 30 fixed-seed samples at tt the floor
(|H| at the notch over the passband gain, mean + 3 sigma of its linear
value) lies 27.8 dB below the passband in range L and 19.6 dB in range H,
and the mean floor 38.3 and 23.8 dB. These rows carry no limit, and come
from `signoff sim signoff/gebq.toml notch --corner tt` on commit 571ec9b,
read by `tclsh scripts/notch_mc.tcl` as `make mc` does, not from the CI
run above. The Z copy's matching accounts for nearly all of that floor
(Design budget, "Notch floor", in the datasheet). With SETTLE low each
buffer's pull gate is still held only by a junction, and the mismatch of
its rest level, which SETTLE's fall stores, is not measured; both are
listed in signoff/pending with the design review's findings. The largest
band-pass input that keeps -40 dB has not been run at resolved steps
yet.

## Run time

The benches of signoff/gebq.toml in `.ci/run` on the clean clone of
87a5e03 ran for 49.0 minutes on this machine's 8 cores, from the first
start to the last end, with at most 8 runs at once; that run was stopped
before its planted faults (above), so its total wall time was not
recorded. The table gives each bench's wall time at each corner in that
run, in minutes, from its run folders (`tclsh scripts/run_times.tcl
build/signoff/gebq`); a bench with several runs at a corner (mismatch
samples, both ranges of the kick bench) shows their sum. Each run is one
ngspice thread, so a run's wall time stands for its CPU time; this
ngspice build's `rusage` reports elapsed rather than CPU time, so no
separate CPU figure is given. The overload bench of that run held five
cases a run and was stopped; its line is from the split bench
(`signoff sim signoff/gebq.toml overload` on f3c9de6), four runs a corner, shown as their sum.

| bench | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| gebq ac | 0.4 | 1.4 | 0.5 |
| gebq kick | 6.7 (2 runs) | 7.6 (2 runs) | 8.4 (2 runs) |
| gebq loop | 0.7 | 0.7 | 1.7 |
| gebq mode | 1.7 | 1.7 | 1.8 |
| gebq model | 3.1 | 3.5 | 4.0 |
| gebq noise | 0.1 | 1.0 | 0.1 |
| gebq notch | 0.4 | 1.4 | 0.4 |
| gebq offset | 3.5 (30 runs) | - | - |
| gebq power | 0.2 | - | - |
| gebq prnoise | 0.0 | 0.0 | 0.0 |
| gebq release | 3.6 | 9.8 | 2.9 |
| gebq startup | 3.8 | 13.9 | 4.5 |
| gebq startup_fast | 1.7 | 7.3 | 2.8 |
| gebq string | 0.0 | 0.0 | 0.0 |
| gebq thd | 5.0 | 5.0 | 5.1 |
| gebq overload | 12.3 (4 runs) | 63.6 (4 runs, case 3 still running) | 45.6 (4 runs) |

The relax bench (four runs a corner) and the notch bench's 30 mismatch
samples at tt are newer than that run and are not in the table; on the
loaded machine of the design work the relax bench took 20.6, 26.7 and
27.5 core-minutes at ss_cold, tt and ff_hot (four runs each, 5.3 to 7.1
minutes side by side; `tclsh scripts/run_times.tcl` on the runs of
`signoff sim` on 2c6a317), and the notch samples about 2 minutes each.

The notch bench's 30 mismatch samples at tt came after that run and are
not in the table. In `signoff sim signoff/gebq.toml notch --corner tt -j 2`
on 571ec9b the nominal run and the samples took 61.5 core-minutes (2.0
minutes a run) while the machine carried other work, against 0.4 minutes
for the notch run at tt above.

## Ports

| port | direction | level | note |
| --- | --- | --- | --- |
| VDD, VSS | supply | 0.57 to 0.66 V, 0 V | VSS is the substrate |
| V1, V2, V3 | input | mid-rail signal, VSS or VCM | see the function table |
| OUT | output | mid-rail | high impedance; load at most 0.3 pF and no DC path |
| RNG | input | 1.8 V CMOS (1.62 to 1.95 V) | high selects range L |
| SETTLE | input | 1.8 V CMOS | high resets the quasi-floating gates |
| IREF | input | 10 nA into the pin | reference current |

SETTLE must be high during the supply ramp and for at least 100 ms after it,
and for at least 100 ms around every change of RNG and every input overload.
A change of function moves the inputs' DC levels as an overload does, so it
takes the same pulse, although no bench changes the function while running. The inputs should sit at VCM when SETTLE falls:
the gates are reset to their followers, whose gain is about 0.8, so a release
during a 100 mV peak stores up to 14 mV of offset, which the pseudo-resistor
bleeds off over minutes at ss_cold (Design review, "Review of the corner-closure amendment", A5).

## Use

```
make typ     # netlists, the drawn core, then f0, Q and gain of the four functions in both ranges at typical
make test    # the tcltest suite, then signoff run on every configuration in signoff/
```

`make core` draws the core and signs it off on its own (DRC in KLayout and
Magic, LVS with netgen, extraction and its noise row). `make corners` (best
with -j) and `make mc` run the channel's benches at every corner and the
fixed-seed mismatch samples of the offset and notch benches, and record the
results in build/reports whether met or not. `make mc` then reads the notch
samples' run folders and prints the notch floor's depth in dB
(build/reports/notch_mc.txt). `make model` compiles the Verilog-A model
of the CCII+ with OpenVAF, runs the model bench at every corner (block
benches on the extracted core, the fit, and the channel on both views) and
then the long records through the fitted model, whose results go to
build/reports/model whether met or not. `make datasheet` remakes the plots
of doc/datasheet.rst from runs that it makes, `make schematic-plots` the
schematic plots, and `make doc/gebq_ccii.png` the plot of the core.
`bash .ci/run` is what CI runs.

## The model

models/gebq_ccii.va is a behavioural CCII+ that reads like the conveyor's
equations: X follows Y through alpha with the X loop's pole and the
pair's feed-forward zero, behind its own impedance and inside its voltage
and current limits, Z delivers beta times the X current with its
admittance taken to X, and Y presents its own admittance. The model bench
(scripts/model_bench.tcl, with the fit in scripts/model_fit.tcl and the
block decks in benches/model) fits it afresh at every corner and compares
the channel on the model with that on the core, on the band-pass f0 and on
the high-pass f0, Q and gain, and doc/datasheet.rst gives the fitted
parameters. The model carries no SETTLE behaviour and no gates, so the
long records judge the filter, not the resets.

## Tools

The project needs xschem, ngspice, Magic, OpenVAF, tclsh with tcltest and
tcllib, GNU make, the sky130A kit under `$PDK_ROOT`, and `signoff`, the
sign-off command installed on the chip machine. `make datasheet` installs
Debian's gnuplot-nox where it is missing, and `make schematic-plots`
librsvg2-bin and pngquant. signoff's last line is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which CI prints. The plot of the core is drawn by
KLayout's Python module in `$PYTHON_EXE`, because Magic writes blank images
without a display and the machine has none.

## Layout of the tree

| folder | content |
| --- | --- |
| cells | xschem leaf cells and the hand-written levels above them (gebq_ccii, gebq_channel) |
| layout | the Magic Tcl script that draws gebq_ccii |
| benches | ngspice decks, one a bench; the model's block decks and long records in their own folders |
| scripts | Tcl measurements run after the decks, the model bench and its fit, the long records, the datasheet's plots and the plots of the core and schematics |
| signoff | the configuration, the locked limits and the pending list |
| tests | tcltest suite, its cases and the planted faults |
| models | the Verilog-A CCII+ and its view under the core's name |
| doc | datasheet and its plots, design review and failure notes |
