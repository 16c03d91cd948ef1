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
buffers form X and Z. The pair's tail and the buffers take their bias from
one Widlar, so the X loop holds over the reference's tolerance (IREF 7 to
13 nA). Every block is drawn in Magic, each by a script of its own: the core
(bias, OTA and both buffers) with the split pair in common centroid and the
two buffers' push devices, push caps and pull stacks interleaved in one row
about one centre, in 107105 um2; each string as one row of its units between
dummies inside a substrate ring; each bank as a seven by seven array of MIM
units with the unit's and the extension's centroids at its centre, inside a
ring of dummies. Every bench simulates the channel extracted, with every
poly resistor body's fringe capacitance added from Magic's own extraction
of the drawn bodies (`make pex`).

```
            V2 ──R2──┐                          ┌── C1 ── V1
                     │   ┌────────────────┐     │
                     A ──┤Y         X, XS ├─R1──┤ OUT
                     │   │    gebq_ccii   │     │
                     ├───┤Z               │   0.3 pF load
                     │   └────────────────┘
            V3 ──C2──┘    IREF  SETTLE  VDD VSS
  C1, C2: 20 pF unit + 65.6 pF extension switched by RNG (gebq_cbank)
  R1, R2: res_xhigh_po strings of 137 units (gebq_rstring)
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
| gebq_bias | xschem | reference diode on IREF (10 nA), 24 nA mirror diode of pfet_01v8_lvt, and the Widlar: a copy of the mirror diode whose source resistor is three units of the nulling resistor's poly, about 2.7 nA at tt into the pull reference VBN, so that the buffers' gm follows 1/R; an nfet fold copies twice the Widlar's current into the diode of the 30 nA tail and of the buffers' push caps, so that the OTA's Gm follows the same reference |
| gebq_ota | xschem | three pfet_01v8 parts a side (L = 0.18 um, 64 um a unit, part A three units) driven at their n-wells, each gate coupled by 1.8 pF a unit and returned through a symmetric pseudo-resistor (two pfet_01v8 of L = 0.15 um) to a 0.2 nA nfet_01v8_lvt follower of its well, reset to it by a SETTLE-gated nfet; parts B and C recycled into the other side's A node; mirrors nfet_01v8_lvt and output loads pfet_01v8_lvt at W = 8, L = 2 um |
| gebq_xbuf | xschem | class-AB buffer at 1.4 nA: pfet_01v8_lvt push of 16/8 with a cap of four devices in series (5 nA at tt, from the fold), nfet_01v8 pull of three in series whose gate is coupled to the push gate by 2.45 pF and held to VBN while SETTLE is high by a pfet_01v8_lvt pair limited to the same current (about 0.3 nA by hand) either way, 6.3 pF Miller capacitor with a 25.6 Mohm nulling resistor |
| gebq_zbuf | xschem | matched copy of gebq_xbuf |
| gebq_rstring | xschem | 137 units of res_xhigh_po, 0.35 by 50 um (50.2 Mohm at tt), drawn by layout/gebq_rstring.tcl; every deck gives res_xhigh_po the kit's sheet at the corner's temperature (benches/kit_terms.spice), and the noise decks put a noise injector across each string, sized by benches/string_size.spice |
| gebq_cbank | xschem | 20 pF unit of 11 squares, 65.6 pF extension of 36 and its nfet_01v8_lvt T switch, drawn by layout/gebq_cbank.tcl |
| gebq_ccii | SPICE | the core: bias, OTA and both buffers; drawn by layout/gebq_ccii.tcl |
| gebq_channel | SPICE | the core, two strings and two banks |

![gebq_ccii as drawn](doc/gebq_ccii.png)

![gebq_rstring as drawn](doc/gebq_rstring.png)

![gebq_cbank as drawn](doc/gebq_cbank.png)

## Results

Every figure below is from the extracted core (gebq_ccii drawn and
extracted by signoff with its capacitance) with the strings and banks as
schematics, which is why signoff marks each row "on the schematic". Every
res_xhigh_po carries the kit's sheet at the corner's temperature. The
figures are from CI's `signoff run --release signoff/gebq.toml` on a clean
clone of 0967869 (`.ci/run`, read from its values.csv). They equal those of
the run of every bench on 7105976 that the README gave before, except the
pseudo-resistor noise, whose bench now probes the gate's resistance by the
noise bench's AC method in place of two differenced operating points
(0.23, 0.41 and 0.03 % with the old probe, nearly all of it the probe's
own error). The offset rows draw 30 fixed-seed mismatch samples at tt. The
misses stand in signoff/pending, each out of reach with the records of its
three attempts (doc/attempts).

| row | limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| Band-pass f0, range L | 26 to 54 Hz | 36.52 | 26.40 | 53.15 |
| Ratio of f0, H over L | 3.84 to 4.16 | 4.002 | 4.017 | 3.965 |
| Band-pass Q, range L | 0.85 to 1.15 | 1.011 | 1.009 | 1.008 |
| Band-pass Q, range H | 0.85 to 1.15 | 1.067 | 1.055 | 1.077 |
| Worst response error of low-pass, band-pass and notch | 10 % | 6.13 | 5.06 | 6.89 |
| Worst high-pass response error | 10 % | 1.38 | 1.02 | 2.22 |
| Notch depth below the passband, both ranges and loads | 40 dB or more | 23.8 | 25.7 | 22.4 |
| Notch floor under mismatch, mean + 3 sigma, range L / H | none | 28.7 / 19.8 dB | - | - |
| X loop phase margin, SETTLE low | 45 deg or more | 63.0 | 52.5 | 67.7 |
| X loop phase margin, SETTLE high | 45 deg or more | 74.7 | 78.3 | 78.3 |
| OTA output swing 97 to 117 ms after X is pulled to a rail, worst of four cases | 1000 uV | 91.5 | 157.9 | 166.8 |
| Low-pass THD, range H, 100 mV at 40 Hz, 1.4 to 1.5 s | -40 dB | -70.7 | -55.7 | -68.4 |
| Low-pass THD after SETTLE falls at the negative peak | -40 dB | -70.1 | -47.1 | -64.1 |
| Tail source-drain voltage at the positive peak | 0.1 V | 0.085 | 0.024 | 0.202 |
| Band-pass THD, range L, 100 mV at 40 Hz, 20 us steps, 1.4 to 1.5 s (stretch) | none | -64.1 | -56.5 | -51.9 |
| Swing of A under that tone, least / greatest (V, stretch) | none | 0.154 / 0.446 | 0.148 / 0.422 | 0.223 / 0.437 |
| Offset at the operating point, mean and 3 sigma | 12 mV | 9.76 | - | - |
| Offset 0.45 to 0.5 s after SETTLE falls, mean and 3 sigma | 12 mV | 8.70 | - | - |
| Input-referred noise at 100 Hz, low-pass, range H | 5 uV/rtHz | 2.57 | 2.78 | 3.30 |
| Pseudo-resistor noise against 4kT Re(Z) | 10 % | 2.8e-05 | 0.00041 | -7.2e-05 |
| Start-up, 1 ms and 50 ms ramps | 500 ms | 123.9 | 100.2 | 101.2 |
| Start-up, 10 us ramp | 500 ms | 124.2 | 100.2 | 101.2 |
| Recovery after an RNG change inside SETTLE | 500 ms | 123.1 | 100.2 | 100.9 |
| OUT error after overload inside SETTLE, worst case | 2 mV | 0.253 | 0.045 | 0.130 |
| Departure 250 to 300 us after a 10 mV kick at V3, range H / L | 200 uV | 159.8 / 155.9 | 32.0 / 34.0 | 22.4 / 15.7 |
| String resistance against the kit on the corner sheet | 1 % | -0.016 | -0.015 | -0.017 |
| String noise against 4kTR | 10 % | 0.105 | 0.095 | 0.115 |
| Model against transistors, band-pass f0, worse range | 3 % | 0.51 | 0.98 | 0.21 |
| Model against transistors, high-pass f0, Q and gain, worst (project row) | 3 % | 1.10 | 0.98 | 1.49 |

The supply power at tt is 0.045 uW (power bench, the same CI run). Every transient
figure comes from a circuit whose operating point the kick bench shows to
be stable at 20 ns steps at every corner in both ranges. The low-pass THD
tone runs 1.5 s with ngspice's default integration at 100 us steps, and the
range-L band-pass tone at 20 us steps, and each is read over its last four
periods.

The notch row is pending after three recorded attempts (doc/attempts):
the X loop's lag leaves 22 to 26 dB in range H, and no lead capacitor
reached 40 dB there without moving the notch off f0. Under mismatch the
notch is shallower still. Over the 30 fixed-seed samples at tt the floor
(|H| at the notch over the passband gain, mean + 3 sigma of its linear
value) lies 28.7 dB below the passband in range L and 19.8 dB in
range H, and the mean floor 39.4 and 24.2 dB (the same CI run, read
by `tclsh scripts/notch_mc.tcl` as `make mc` does). These rows carry no
limit. The Z copy's matching accounts for nearly all of that floor
(Design budget, "Notch floor", in the datasheet).

Low-pass THD in range H reaches -40 dB at 182.3 mV peak at tt, 144.1 mV
at ss_cold and 232.2 mV at ff_hot, so about 144 mV is the largest low-pass
input that holds -40 dB at every corner (the sweep of the thd bench at ten
inputs from 10 to 300 mV on the extracted core, by `make datasheet` on a
fresh clone of ff06f6b; doc/plots/thd_sweep_lp_h.png). The largest range-L band-pass input that
keeps -40 dB at every corner is 125 mV peak, set by ss_cold, where THD
crosses -40 dB at about 141.5 mV (`make thd-sweep-bp` at 100, 125 and
150 mV on 3fba7b6 and a7b2c40, before the buffers were interleaved;
doc/plots/thd_sweep_bp_l.png).

The gain from VDD to OUT is the same in all four functions. It is -45.4 dB
at 50 Hz at tt in both ranges, and at worst -32.9 dB at ff_hot in range L
at 50 Hz, near that corner's f0 (psr bench on the extracted core, by
`make datasheet` on a fresh clone of ff06f6b; datasheet, "Supply
rejection"). With SETTLE low each buffer's pull gate is
held only by CB and a junction, so a supply step after SETTLE falls moves
it (droop bench: +22.4, +32.9 and -4.1 mV against VBN at tt, ss_cold and
ff_hot, `signoff sim` on 7105976, extracted core), which stands in
signoff/pending with the two holds that were tried. A supply change should
be followed by a SETTLE pulse.

## Run time

`.ci/run` on a clean clone of 0967869 exited 0 after 73.6 minutes on this
machine's 8 cores, with nothing else running. It judged signoff/gebq.toml
in 70.3 minutes (SIGNOFF OPEN, with the two rows that are out of reach) and
signoff/gebq_ccii.toml in 2.7 minutes (SIGNOFF PASS), both under the
release bars, and the tcltest suite and the netlists took the rest. The
benches of signoff/gebq.toml ran for 60.3 minutes from the first start to
the last end, with at most 8 runs at once and 475.8 core-minutes in all,
and its two planted faults took 9.9 minutes after them. The table gives
each bench's wall time at each corner in that run, in minutes, from its run
folders (`tclsh scripts/run_times.tcl build/signoff/gebq`). A bench with
several runs at a corner (mismatch samples, both ranges of the kick bench,
the overload and relax cases) shows their sum. Each run is one ngspice
thread, so a run's wall time stands for its CPU time. This ngspice build's
`rusage` reports elapsed rather than CPU time, so no separate CPU figure
is given.

| bench | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| gebq ac | 0.5 | 5.7 | 0.4 |
| gebq kick | 13.3 (2 runs) | 14.1 (2 runs) | 13.4 (2 runs) |
| gebq loop | 0.9 | 1.6 | 1.1 |
| gebq mode | 2.2 | 2.6 | 2.0 |
| gebq model | 4.3 | 10.7 | 3.3 |
| gebq noise | 1.4 | 2.4 | 0.1 |
| gebq notch | 77.7 (31 runs) | 5.3 | 0.3 |
| gebq offset | 15.7 (30 runs) | - | - |
| gebq overload | 14.4 (4 runs) | 15.4 (4 runs) | 41.3 (4 runs) |
| gebq power | 0.2 | - | - |
| gebq prnoise | 0.0 | 0.0 | 0.0 |
| gebq relax | 21.2 (4 runs) | 20.1 (4 runs) | 18.6 (4 runs) |
| gebq release | 5.5 | 11.9 | 4.0 |
| gebq startup | 5.5 | 5.5 | 5.5 |
| gebq startup_fast | 2.9 | 3.0 | 2.9 |
| gebq string | 0.0 | 0.0 | 0.0 |
| gebq thd | 6.5 | 7.4 | 6.7 |
| gebq thd_bp | 32.8 | 33.1 | 32.4 |

signoff starts the benches in the order of the first row that reads each,
so the rows of the longest benches come first in signoff/gebq.toml and the
short ones fill the cores at the end. With that order the benches' span
(60.3 minutes) lies at the bound that their core-minutes set on 8 cores
(475.8 / 8 = 59.5 minutes), against 70.0 minutes for 419.6 core-minutes in
the CI of 8a69b69, whose order left the band-pass tone to start at minute
40. The runs took about 13 % longer each than in that CI, for reasons not
measured here. CI does not reach 30 minutes, because that would
take half the core-minutes, and no run is shortened below what its row
needs and no step is made coarser. The largest shares are the range-L
band-pass tone (1.5 s at 20 us steps, about 33 minutes a corner), the 30
notch samples (most of each sample's time goes into operating points that
need gmin stepping under mismatch, about 16 s each against 1.6 s without
mismatch, read on a copy of sample 22's deck at tt from the CI of
8a69b69), and the overload, relax and kick cases.

## Ports

| port | direction | level | note |
| --- | --- | --- | --- |
| VDD, VSS | supply | 0.57 to 0.66 V, 0 V | VSS is the substrate |
| V1, V2, V3 | input | mid-rail signal, VSS or VCM | see the function table |
| OUT | output | mid-rail | high impedance; load at most 0.3 pF and no DC path |
| RNG | input | 1.8 V CMOS (1.62 to 1.95 V) | high selects range L |
| SETTLE | input | 1.8 V CMOS | high resets the quasi-floating gates |
| IREF | input | 10 nA +-30 % (7 to 13 nA) into the pin | reference current, untrimmed |

SETTLE must be high during the supply ramp and for at least 100 ms after it,
and for at least 100 ms around every change of RNG and every input overload.
A change of function moves the inputs' DC levels as an overload does, so it
takes the same pulse, although no bench changes the function while running. The inputs should sit at VCM when SETTLE falls:
the gates are reset to their followers, whose gain is about 0.8, so a release
during a 100 mV peak stores up to 14 mV of offset, which the pseudo-resistor
bleeds off over minutes at ss_cold (Design review, "Review of the corner-closure amendment", A5).

## Use

```
make typ     # netlists, the drawn blocks and their netlists, then f0, Q and gain of the four functions in both ranges at typical
make test    # the tcltest suite, then signoff run --release on every configuration in signoff/, side by side
```

`make layout` draws the core, the string and the bank, and `make pex`
writes the netlists that the benches simulate: Magic's extraction of the
core and the string (`signoff extract`) with each poly body's fringe added
at the figure that Magic's own extraction of the drawn bodies as plain poly
gives (scripts/bodies.tcl, scripts/perimeter.tcl). `make core` signs the
core off on its own (DRC in KLayout and Magic, LVS with netgen, extraction
and its noise row); signoff/gebq_rstring.toml and signoff/gebq_cbank.toml do
the same for the string and the bank. `make corners` (best with -j) runs the
channel's benches at every corner, and at both ends of IREF (7 and 13 nA,
`make corners-iref`, into build/corners_iref), and `make mc` the fixed-seed
mismatch samples of the offset and notch benches; each records its results
in build/reports whether met or not. `make mc` then reads the notch samples'
run folders and prints the notch floor's depth in dB
(build/reports/notch_mc.txt). These targets run targets/gebq_long.toml,
which is signoff/gebq.toml with the rows that carry no limit and run too
long for CI: the notch floor under mismatch and the range-L band-pass tone.
`make model` compiles the Verilog-A model of the CCII+ with OpenVAF, runs
the model bench at every corner (block benches on the extracted core, the
fit, and the channel on both views) and then the long records through the
fitted model, whose results go to build/reports/model whether met or not.
`make datasheet` remakes the plots of doc/datasheet.rst from runs that it
makes (with the low-pass THD sweep on the extracted core), `make
thd-sweep-bp` the range-L band-pass sweep, which takes hours and is kept
out of it, `make schematic-plots` the schematic plots, and `make
doc/CELL.png` the plot of a drawn cell. `bash .ci/run` is what CI runs.

## The model

models/gebq_ccii.va is a behavioural CCII+ that reads like the conveyor's
equations: X follows Y through alpha with the X loop's pole and the
pair's feed-forward zero, behind its own impedance and inside its voltage
and current limits, Z delivers beta times the X current with its
admittance acting on Z against X and its current returned through the drive
node, and Y and XS (the pair's X side, which the channel joins to X)
present their own admittances. The model bench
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
`SIGNOFF PASS` is signed off. `make test` judges every configuration
against signoff's release bars (`--release`), under which a row may stay open
only if it is out of reach with the records of its three attempts
(doc/attempts). `SIGNOFF OPEN` then means that everything that failed is such
a row and stands in `signoff/pending`, which CI prints. `.ci/run` prints each
configuration's own verdict and wall time, and fails unless every one is
`SIGNOFF PASS` or `SIGNOFF OPEN`. The plots of the drawn cells are drawn by
KLayout's Python module in `$PYTHON_EXE`, because Magic writes blank images
without a display and the machine has none.

## Layout of the tree

| folder | content |
| --- | --- |
| cells | xschem leaf cells and the hand-written levels above them (gebq_ccii, gebq_channel) |
| layout | the Magic Tcl scripts that draw gebq_ccii, gebq_rstring and gebq_cbank |
| benches | ngspice decks, one a bench; the model's block decks and long records in their own folders |
| scripts | Tcl measurements run after the decks, the model bench and its fit, the long records, the datasheet's plots and the plots of the core and schematics |
| signoff | the configurations, the locked limits and the pending list |
| targets | the configuration of the rows without a limit that make mc, make corners and the THD sweeps run |
| tests | tcltest suite, its cases and the planted faults |
| models | the Verilog-A CCII+ and its view under the core's name |
| doc | datasheet and its plots, design review and failure notes |
