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
about one centre, its port spines outermost (Z, Y, XS, X, VSS, IREF, SETTLE,
VDD from the edge in) and its MIM capacitors on the narrowest top-plate
contact, in 107498 um2; each string as one row of its units between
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

Every figure below is from the extracted channel: the core, both strings
and both banks drawn and extracted by signoff, with every poly resistor
body's fringe added to the netlists of the core and the strings (`make
pex`), so that no row is judged on a schematic. Every res_xhigh_po carries
the kit's sheet at the corner's temperature. The figures are from the
benches of CI's `signoff run --release signoff/gebq.toml` on a clean clone
of 0dec55f (`.ci/run`), read from each run's own log, because that run did not
end in time (Run time), with three benches taken from later runs, because
their decks changed after it. In that CI the THD and mode benches' operating
points at ss_cold came from a transient ramp, which is no DC solution, and
the model bench at ss_cold passed signoff's time limit. The THD and mode
benches at ss_cold are from `signoff sim signoff/gebq.toml thd --corner
ss_cold` and `... mode --corner ss_cold` with the decks of 602ac75, and the model bench at
every corner from `signoff sim signoff/gebq.toml model` on 9f3ccf1 (Design
failures, "THD and mode benches about a point from a transient ramp" and
"Strings singular to the default solver in the terminal deck"). A dash is
a figure that the run did not give. The offset rows draw 30 fixed-seed
mismatch samples at tt, whose draws moved with the bias's new devices. The
misses stand in signoff/pending, each out of reach with the records of its
three attempts (doc/attempts). The datasheet gives every row before and
after the passives were drawn and the tail moved to the Widlar
(Electrical characteristics).

| row | limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| Band-pass f0, range L | 26 to 54 Hz | 36.54 | 26.41 | 53.17 |
| Ratio of f0, H over L | 3.84 to 4.16 | 4.008 | 4.029 | 3.974 |
| Band-pass Q, range L | 0.85 to 1.15 | 1.014 | 1.006 | 1.008 |
| Band-pass Q, range H | 0.85 to 1.15 | 1.078 | 1.082 | 1.075 |
| Worst response error of low-pass, band-pass and notch | 10 % | 7.92 | 7.22 | 7.68 |
| Worst high-pass response error | 10 % | 1.46 | 0.93 | 1.99 |
| Notch depth below the passband, both ranges and loads | 40 dB or more | 22.9 | 22.9 | 23.5 |
| X loop phase margin, SETTLE low | 45 deg or more | 59.2 | 60.1 | 63.8 |
| X loop phase margin, SETTLE high | 45 deg or more | 72.0 | 80.9 | 77.9 |
| X loop phase margin, SETTLE low, IREF 7 / 13 nA | 45 deg or more | 62.0 / 51.0 | 69.2 / 50.3 | 58.0 / 61.4 |
| X loop phase margin, SETTLE high, IREF 7 / 13 nA | 45 deg or more | 60.1 / 76.1 | 70.4 / 82.6 | 67.5 / 84.8 |
| OTA output swing 97 to 117 ms after X is pulled to a rail, worst of four cases | 1000 uV | 95.0 | 185.5 | 131.7 |
| Low-pass THD, range H, 100 mV at 40 Hz, 1.4 to 1.5 s | -40 dB | -70.7 | -55.7 | -67.3 |
| Low-pass THD after SETTLE falls at the negative peak | -40 dB | -70.3 | -46.5 | -63.9 |
| Tail source-drain voltage at the positive peak | 0.1 V | 0.084 | 0.026 | 0.193 |
| Input-gate mean under the THD tone against its rest level | 10 mV | 0.353 | 0.191 | 0.336 |
| Offset at the operating point, mean and 3 sigma | 12 mV | 8.77 | - | - |
| Offset 0.45 to 0.5 s after SETTLE falls, mean and 3 sigma | 12 mV | 8.14 | - | - |
| Input-referred noise at 100 Hz, low-pass, range H | 5 uV/rtHz | 2.51 | 2.74 | 3.25 |
| Pseudo-resistor noise against 4kT Re(Z) | 10 % | 2.8e-05 | 0.00041 | -7.2e-05 |
| Start-up, 1 ms and 50 ms ramps | 500 ms | 124.5 | 100.2 | 101.1 |
| Start-up, 10 us ramp | 500 ms | 124.5 | 100.2 | 101.1 |
| Recovery after an RNG change inside SETTLE | 500 ms | 123.7 | 100.2 | 100.9 |
| OUT error after overload inside SETTLE, worst case | 2 mV | 0.259 | 0.011 | 0.095 |
| Departure 250 to 300 us after a 10 mV kick at V3, range H / L | 200 uV | 23.4 / 19.3 | 51.1 / 62.1 | 18.0 / 9.1 |
| String resistance against the kit on the corner sheet | 1 % | -0.016 | -0.015 | -0.017 |
| String noise against 4kTR | 10 % | 0.099 | 0.084 | 0.111 |
| Model against transistors, band-pass f0, worse range | 3 % | 0.37 | 0.73 | 0.14 |
| Model against transistors, high-pass f0, Q and gain, worst (project row) | 3 % | 0.31 | 1.32 | 1.09 |
| Supply power, range H | 2 uW (stretch 1.2) | 0.049 | - | - |

Every transient figure comes from a circuit whose operating point the kick
bench shows to be stable at 20 ns steps at every corner in both ranges.
The low-pass THD tone runs 1.5 s with ngspice's default integration at
100 us steps and is read over its last four periods. The X loop's rows at
7 and 13 nA run in CI. The benches of `make corners-iref` ran at both ends
of IREF at every corner on 602ac75 and 9f3ccf1 (datasheet, "Reference current"): every
row met apart from the two out of reach, the low-pass THD at -53.9 and
-56.7 dB at ss_cold (7 and 13 nA), the release THD at -43.9 dB at ss_cold
and 7 nA, and the kick's departure at most 104.6 uV (tt, 7 nA). The offset
deck's point with SETTLE low at ss_cold and 13 nA came from a transient
ramp there, which fae0d75 mends.

The range-L band-pass tone's rows carry no limit and run under `make
thd-sweep-bp` and `make corners` (targets/gebq_long.toml). At 100 mV they
read -64.0, -55.9 and -50.1 dB at tt, ss_cold and ff_hot, with A between
0.148 and 0.446 V (`signoff sim targets/gebq_long.toml thd_bp` on 9582541),
and the ff_hot record is still moving at 1.5 s. The largest range-L
band-pass input that kept -40 dB at every corner was 125 mV peak, set by
ss_cold, on 3fba7b6 and a7b2c40, before the passives were drawn; the 125
and 150 mV points were not run again.

The notch row is pending after three recorded attempts (doc/attempts): the
X loop's lag leaves 22.9 to 23.5 dB in range H, and no lead capacitor
reached 40 dB there without moving the notch off f0. The notch floor under
mismatch carries no limit and runs under `make mc` (targets/gebq_long.toml).
Its mean + 3 sigma lies 28.2 dB below the passband in range L and 19.6 dB
in range H (`make mc` on 9f3ccf1, its last step rerun with scripts/notch_mc.tcl of
9bd8090), against 28.7 and 19.8 dB on the schematic passives
(CI on 0967869). The Z copy's matching accounts for nearly all of that
floor (Design budget, "Notch floor", in the datasheet).

On the drawn passives the low-pass THD sweep against input level holds
-40 dB at every corner up to about 143 mV, set by ss_cold (`make -j3
datasheet SIM_CORES=3` on a641df8), and the pull gates' droop after a
supply step reads +22.4, +31.7 and -5.0 mV against VBN, and at most
-7.2 mV at ff_hot at the ends of IREF (`make
build/reports/corners/droop.log build/reports/corners_iref/droop.log` on
a641df8). The supply rejection reads -45.7 dB at 50 Hz at tt in range L
and at worst -30.8 dB (ss_cold, range H, band-pass, 100 Hz), on DC
operating points once the psr deck starts from gmin stepping. psr_tran,
the same rejection from a sine after a SETTLE pulse, reads -46.80 dB at
50 Hz in range L and -32.60 dB at 100 Hz in range H at ss_cold, on DC
operating points once it starts from gmin stepping on KLU (datasheet,
"Supply rejection"). With SETTLE low each buffer's pull gate
is held only by CB and a junction, which stands in signoff/pending with the
two holds that were tried, so a supply change should be followed by a
SETTLE pulse.

## Run time

`.ci/run` on a clean clone of 6371a0a with nothing else running took 39.0
minutes and passed. `make test` runs the tcltest suite and the four
configurations side by side under the release bars. signoff/gebq.toml ended
SIGNOFF OPEN on the two rows out of reach after 38.5 minutes: its benches
took 35.6 minutes, 276.5 core-minutes with at most 8 runs at once, and its
planted faults 3.0. signoff/gebq_ccii.toml took 5.2 minutes,
signoff/gebq_rstring.toml 39 s and signoff/gebq_cbank.toml 22 s, each
SIGNOFF PASS, and the tcltest suite gave 453 passed. The table gives each
bench's wall time at each corner in that run, in minutes, from its run
folders (`tclsh scripts/run_times.tcl build/signoff/gebq`). A bench with
several runs at a corner (mismatch samples, the ends of IREF, both ranges
of the kick bench, the overload and relax cases) shows their sum.

| bench | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| gebq ac | 1.1 | 2.0 | 2.4 |
| gebq kick | 13.8 (2 runs) | 13.5 (2 runs) | 13.3 (2 runs) |
| gebq loop | 2.1 (3 runs) | 4.4 (3 runs) | 2.9 (3 runs) |
| gebq mode | 2.0 | 2.1 | 2.1 |
| gebq model | 1.8 | 2.5 | 2.7 |
| gebq noise | 0.9 | 1.8 | 1.3 |
| gebq notch | 1.4 | 3.1 | 3.3 |
| gebq offset | 18.4 (30 runs) | - | - |
| gebq overload | 15.3 (4 runs) | 14.6 (4 runs) | 13.5 (4 runs) |
| gebq power | 0.3 | - | - |
| gebq prnoise | 0.0 | 0.0 | 0.0 |
| gebq relax | 22.6 (4 runs) | 22.0 (4 runs) | 22.3 (4 runs) |
| gebq release | 6.8 | 7.9 | 3.5 |
| gebq startup | 5.8 | 5.9 | 5.8 |
| gebq startup_fast | 2.5 | 2.7 | 2.4 |
| gebq string | 0.0 | 0.0 | 0.0 |
| gebq thd | 7.7 | 8.3 | 7.7 |

The model bench's wall time is the longest of its runs, not their sum: it
runs the terminal deck, the swing deck's Y sweep, its X load and Z sweeps
and the channel on the core at once, one ngspice process each, and the
channel on the fitted model after the fit.

CI took 73.6 minutes on 0967869 with 475.8 core-minutes of benches, and
61.3 minutes on 7801806, where it failed on thd_gate_shift at ss_cold
(Design failures, "THD and mode benches about a point from a transient
ramp") and the model fault's model bench took most of the 17.8 minutes
after the benches. It then took 49.8 minutes on 2db17e2, 40.6 on bdd7bf2
46.5 on 443969e, 41.1 on 58b82b9 and 45.4 on a7b6b96, each passing.
bdd7bf2 and 443969e run the same benches, in 272.2 and 303.7 core-minutes,
and so do 58b82b9 and a7b6b96, in 295.8 and 322.0, so the machine's speed
alone moved CI by 4 to 6 minutes between such runs. These changes were
made for CI's time, each without a coarser step, a shorter record or a
dropped case:

- The notch floor's 30 mismatch samples (77.7 core-minutes in the CI of
  0967869) and the range-L band-pass tone (98.3) carry no limit and moved
  to `make mc` and `make thd-sweep-bp` (targets/gebq_long.toml).
- The overload bench runs on KLU, because the default solver's fill-in on
  range L's matrix made each case at ff_hot about five times slower: 3.1
  against 17.5 minutes for case 1 side by side, measured for b0256ff
  (Design failures, "Default solver's fill-in in the overload bench"). KLU
  gained nothing on the range-H tones or the start-up decks, which keep the
  default solver.
- The ac deck solves only the operating points that each bench reads, 8 of
  its 22 for the ac bench and the model bench's channels and 18 for the
  notch bench. At ss_cold the ac run fell from 405 to 160 s, measured for
  cc18ba8.
- The model bench's terminal and swing decks run on KLU. The terminal deck
  at ss_cold took 813 s on the default solver and 75 s on KLU, with the
  deck of the CI of 0dec55f run by hand (Design failures, "Strings singular
  to the default solver in the terminal deck"), and the model bench at
  ss_cold, past 30 minutes in the CI of 0dec55f, took 7.9 in the CI of
  2db17e2.
- The swing deck's points go to gmin stepping after 40 Newton iterations
  rather than 400, with the same points, in 2304f2e: 69 against 175 s at
  ss_cold side by side, with the decks of the model bench's run on 9f3ccf1
  run by hand (Design failures, "Newton iterations spent before each swing
  point's stepping").
- The model bench runs its four decks that need no fit at once, with the
  swing deck in two parts, in 58b82b9. The planted model fault, which
  reruns the model bench at every corner after the benches, took 2.8
  minutes in the CI of 58b82b9 against 7.1 in that of 443969e, and the
  model bench at ss_cold 3.5 against 5.3 minutes. The model bench's 61
  printed figures at each corner, and every value in the channel's
  values.csv, are the same in the CIs of 443969e and 58b82b9.
- The tcltest suite runs beside the configurations instead of before them,
  in 58b82b9.
- The noise bench probes its seven gates in one AC analysis and takes its
  figures from the spectrum's sweep, so it solves 5 operating points in
  place of 12, in a641df8. On copies of the CI of a7b6b96's run folders,
  three at once outside the project, its figures were those of that CI to
  2e-9 and the gate resistances to 4e-5. In the CI of 6371a0a the noise
  bench took 4.0 core-minutes against 8.2 in that of a7b6b96, and
  gebq_ccii's copy of it 5.5 against 15.3, and lp_noise and gebq_ccii's
  core_lp_noise at ss_cold, which moved by 2e-9, are the only values of the
  two configurations' values.csv that differ. The rest of the 45.5
  core-minutes between those two CIs went in benches whose decks did not
  change (the start-up bench took 17.5 against 22.7), so most of it is the
  machine's speed, and some may be the gebq_ccii noise runs that no longer
  share the cores.
- The drawn blocks' own configurations run beside the channel's.
- The longest benches' rows come first in signoff/gebq.toml, because
  signoff starts the benches in the order of the first row that reads each;
  the locked rows' benches start before them, and release_thd's row comes
  after the kick's, so that the release bench's runs start before the relax
  and overload cases.

Other changes cost time. The drawn passives hold more nodes than the
schematics did, so every run takes longer (the thd tone 7.7 against 6.5
minutes at tt and the offset samples 18.4 against 15.7, in the CIs of
6371a0a and 0967869). The ac, notch, noise, thd, mode, offset, psr and
psr_tran decks and the model's terminal deck start
each operating point from gmin stepping with 1000 iterations a step
(benches/dc_start.spice), because at ss_cold the default stepping left
points that were no DC solution. The planted model fault reruns the model
bench at every corner after the benches, and the loop bench runs at both
ends of IREF.

CI does not reach the aim of 30 minutes: the benches' 276.5 core-minutes
alone set 35 minutes on 8 cores. Where that time goes was measured with
ngspice's `rusage all` on copies of run folders of the CIs of 443969e and
a7b6b96, on the extracted core, strings and banks, outside the project.
The copies of a7b6b96 ran with the start-up file that signoff gives
every run (`ngbehavior=hsa` among its settings). The copy of the loop at
ss_cold from 443969e ran without it, as its 1730 iterations show, and the
relax copy at tt, case 1, from the same CI was not run again with it:

- A transient's steps are set by its deck's maximum step (12046 points in
  the 120 ms of a relax case at 10 us), and each takes 2 to 2.3 Newton
  iterations, where 2 is the least. 10 ms of the relax case at tt took
  13.5 s of transient time, of which 9.3 s loading the matrix; with the
  strings' kit bodies replaced by plain resistors of the same value, a copy
  made only for this measurement, the same 10 ms took 2.8 s. So most of
  every channel transient is the evaluation of the kit's behavioural
  res_xhigh_po bodies, which the design keeps: the two strings' extracted
  netlists hold 278 of them, with their dummies. With the start-up file,
  30 us of the kick bench at tt in range H took 40.6 s for 1524 points, of
  which 27.2 s loading the matrix, on KLU, and 44.0 s on the default solver.
- A small-signal run's time is its operating points. At ss_cold the loop
  deck's first point took 1846 Newton iterations in 19.9 s with the
  start-up file, where dynamic gmin stepping fails and true gmin stepping
  completes, and 1730 in 11.7 s without it, and its ac sweep 0.2 s. ngspice
  solves the point again for every ac and noise analysis, also when only an
  AC source has changed, so the loop, notch, noise and ac benches spend
  almost all their time in such points.
- No other way to the point paid off, on copies of the CI of a7b6b96's
  run folders with the start-up file, three to six at once. spice3
  stepping (`gminsteps=8`) failed on the loop deck's first point at
  ss_cold and went on to source stepping, 619 iterations in all. Source
  stepping alone (`gminsteps=0`) took 352 there, but points of the loop
  and ac decks at ss_cold fell back to a transient ramp, and the ac deck at
  ff_hot took 156 s against 120 s in that CI. 200 iterations a gmin step
  (`itl2=200`) took 1079 on that point, but the ac deck at ss_cold 277 s
  against 96 s. The points that these ways reach lie up to 1.2 mV apart at
  Z, and the loop's margin at ss_cold moved by up to 0.4 degrees with
  them, which is as closely as ngspice's tolerances fix that point.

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
make test    # the tcltest suite and signoff run --release on every configuration in signoff/, side by side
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
in build/reports whether met or not, and fails where a simulation or post
script failed (scripts/sim_verdict.tcl). `make mc` then reads the notch samples'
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
