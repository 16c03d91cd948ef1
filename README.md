# gebq

gebq is the channel filter of a wearable biopotential monitor chip, hard IP on
SKY130. One CCII+ and a passive network of two poly resistor strings and two
switched MIM banks form a multiple-input single-output biquad. The chip applies
the LNA output to the inputs that select low-pass, band-pass or notch, and pin
RNG selects range L (EEG, about 36 Hz) or range H (ECG, four times higher). It
runs from a 0.57 to 0.66 V rail over 0 to 70 C, untrimmed.

The CCII+ follows the bulk-cum-quasi-floating-gate technique of Gautam and
Sharan, "Bulk Cum QFG-Driven FVF Double Recycling Current Mirror Subthreshold
OTA Based CCII+ Cell and Applications" (Sections III and IV), and the biquad is
the single-CCII+ MISO filter of its Section VI.A (equation 15, Table III). The
input pair is split pfet_01v8 parts, three a side, each driven at its n-well
and coupled to its gate, which a cut-off nfet holds at VSS. They feed a double
recycling current-mirror OTA, and two matched class-AB buffers form X and Z.

```
            V2 ──R2──┐                          ┌── C1 ── V1
                     │   ┌────────────────┐     │
                     A ──┤Y            X  ├─R1──┤ OUT
                     │   │    gebq_ccii   │     │
                     ├───┤Z               │   0.3 pF load
                     │   └────────────────┘
            V3 ──C2──┘    IREF  SETTLE  VDD VSS
  C1, C2: 20 pF unit + 64 pF extension switched by RNG (gebq_cbank)
  R1, R2: res_xhigh_po strings (gebq_rstring)
```

| function | V1 | V2 | V3 |
| --- | --- | --- | --- |
| low-pass | VSS | IN | VSS |
| band-pass | VSS | VCM | IN |
| notch | IN | IN | VSS |

| cell | form | content |
| --- | --- | --- |
| gebq_bias | xschem | reference diode on IREF (10 nA), tail mirror of pfet_01v8_lvt (3 nA), bias of the push cap |
| gebq_ota | xschem | three pfet_01v8 parts a side (L = 0.2 um) driven at their n-wells, each gate coupled by 1.8 pF and held at VSS by a SETTLE-gated nfet; parts B and C recycled into the other side's A node |
| gebq_xbuf | xschem | class-AB buffer at 1.5 nA: pfet_01v8_lvt push with a 3 nA cap, nfet_01v8 pull whose gate is coupled to the push gate, Miller capacitor with a nulling resistor |
| gebq_zbuf | xschem | matched copy of gebq_xbuf |
| gebq_rstring | xschem | 141 units of res_xhigh_po, 0.35 by 50 um (51.7 Mohm at tt), with the kit's temperature coefficient and thermal noise restored for simulation |
| gebq_cbank | xschem | 20 pF unit, 63.6 pF extension and its nfet_01v8_lvt T switch |
| gebq_ccii | SPICE | the core: bias, OTA and both buffers |
| gebq_channel | SPICE | the core, two strings and two banks |

## Results

The table below is spec/table.md of `signoff run signoff/gebq.toml`, kind
models. Every leaf cell is simulated from its xschem netlist with estimated
wire loads, at the corners tt, ss_cold and ff_hot, and the offset row draws 30
fixed-seed mismatch samples at tt. No figure comes from an extracted layout or
from the Verilog-A model yet. The rows that are missed stand in
signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Band-pass f0, range L | at least 26, at most 54 | 26.381 | Hz | ss_cold | 26.381 | 51.846 | met on the schematic |
| Ratio of f0, range H over range L | at least 3.84, at most 4.16 | 3.9096 |  | ff_hot | 3.9096 | 4.0086 | met on the schematic |
| Band-pass Q, range L | at least 0.85, at most 1.15 | 1.0127 |  | tt | 0.9917 | 1.0127 | met on the schematic |
| Band-pass Q, range H | at least 0.85, at most 1.15 | 1.0693 |  | ff_hot | 1.0483 | 1.0693 | met on the schematic |
| Low-pass THD, range H, 100 mV peak at 40 Hz | at most -40 | -36.146 | dB | ff_hot | -56.54 | -36.146 | missed on the schematic |
| Input-referred noise at 100 Hz, low-pass, range H | at most 5 | 4.2412 | uV/rtHz | ss_cold | 3.1019 | 4.2412 | met on the schematic |
| Input-referred offset, untrimmed, mean and 3 sigma | at least -12, at most 12 | 46.527 | mV | tt, 3sigma of 30 samples | -35.924 | 46.527 | missed on the schematic |
| Supply power, range H | at most 2 | 0.011388 | uW | tt | 0.011388 | 0.011388 | met on the schematic |
| Worst response error of the three functions in both ranges | at most 10 | 6.5713 | % | tt | 6.5713 | 6.5713 | met on the schematic |
| Worst response error of the three functions in both ranges | at most 10 | 6.5713 | % | tt | 4.9304 | 6.5713 | met on the schematic |
| X-terminal loop phase margin under its resistor load, both ranges | at least 45 | 56.483 | deg | tt | 56.483 | 70.217 | met on the schematic |
| Settling after a supply ramp, quasi-floating gates included | at most 500 | 75.6 | ms | ss_cold | 44.3 | 75.6 | met on the schematic |
| Verilog-A model against transistors, band-pass f0, both ranges | at most 3 |  | % |  |  |  | not measured |
| Supply power, range H | at most 1.2 | 0.011388 | uW | tt | 0.011388 | 0.011388 | met on the schematic (stretch) |
| Low-pass THD, range H, 100 mV peak at 40 Hz | at most -46 | -36.146 | dB | ff_hot | -56.54 | -36.146 | missed on the schematic (stretch) |
| String resistance at 0 C against the kit's tc1 and tc2 | at least -1, at most 1 | -0.016336 | % | ff_hot | -0.016336 | -0.013942 | met on the schematic |
| String resistance at 70 C against the kit's tc1 and tc2 | at least -1, at most 1 | -0.019174 | % | ff_hot | -0.019174 | -0.016755 | met on the schematic |
| String noise power density against 4kTR | at least -10, at most 10 | 0.019302 | % | ff_hot | 0.01169 | 0.019302 | met on the schematic |
| Recovery after an RNG change inside its SETTLE pulse | at most 500 | 34.017 | ms | tt | 10.248 | 34.017 | met on the schematic |

At tt the ac bench of the same run gives these figures for each output (ac_post.tcl, as `make typ` prints them).

| function | range | f0 (Hz) | Q | gain (V/V) |
| --- | --- | --- | --- | --- |
| low-pass | L | 36.18 | 1.020 | 1.0003 |
| band-pass | L | 36.47 | 1.013 | 1.0036 |
| notch | L | 36.47 | 1.013 | 0.9996 |
| low-pass | H | 140.96 | 1.091 | 0.9998 |
| band-pass | H | 145.51 | 1.058 | 1.0012 |
| notch | H | 147.13 | 1.028 | 0.9998 |

The start-up and recovery figures are below the 100 ms SETTLE hold, because
releasing SETTLE moves OUT by less than the 2 mV band.

Note that ngspice reports only part of the thermal noise of a MOS
pseudo-resistor held at zero drain-source voltage (doc/design_review.rst,
finding F4). The class-AB pull gate's pseudo-resistor is now held deeply off,
so its noise lies far below the band, but the input gates' pseudo-resistors
have not been checked that way, so the noise row may read low at ff_hot.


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
and for at least 100 ms around every change of RNG, every change of function
and every input overload.

## Use

```
make typ     # netlists from the schematics, then the channel at typical in both ranges
make test    # the tcltest suite, then signoff run on every configuration in signoff/
```

`make corners` (best with -j) and `make mc` run the same benches at every
corner and the fixed-seed mismatch samples of the offset bench, and record the
results in build/reports whether met or not. `bash .ci/run` is what CI runs.

## Tools

The project needs xschem, ngspice, tclsh with tcltest and tcllib, GNU make, the
sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on
the chip machine. signoff's last line is its verdict, and only `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which CI prints.

## Layout of the tree

| folder | content |
| --- | --- |
| cells | xschem leaf cells and the hand-written levels above them (gebq_ccii, gebq_channel) |
| benches | ngspice decks, one a bench |
| scripts | Tcl measurements run after the decks |
| signoff | the configuration, the locked limits and the pending list |
| tests | tcltest suite, its cases and the planted faults |
| doc | design review and failure notes |
