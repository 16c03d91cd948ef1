Design failures
===============

Each failure met while designing gebq, with its cause and its fix. Every
figure is from an ngspice simulation of the schematic with the kit's models,
except those credited to the design review, which are its hand calculations
and device decks.
A named bench means ``signoff sim signoff/gebq.toml BENCH`` at tt unless
another corner is given. A device deck or block deck is a short deck run
outside signoff while designing, with the kit's tt, ss or ff section.

Core
----

Reference diode left unconnected
   The first bias netlist put the reference diode on its own VBN net, and IREF
   reached no device, so VBN sat at 0 V and every branch was off (block deck
   of the core with ideal 54 Mohm and 20 pF passives). The diode is
   now drawn on IREF itself, and IREF is also the buffers' VBN.

Pull gate drifting to 0.22 V
   The class-AB pull gate GN was held at VBN by an nfet switch alone. With
   SETTLE low that device sits at Vgs = -VBN and conducts less than GN's own
   drain junction leaks, so the operating point put GN at 0.22 V against
   0.36 V and the buffers carried almost no current (X at 0.59 V, same block
   deck). A
   pfet_01v8_lvt with its well on VBN now holds GN, so GN carries no junction
   at all.

Pull-gate pseudo-resistor too low and too noisy
   With its gate on VBN (Vgs = 0) that pfet was 12.8 Gohm at tt and 65 to
   73 Mohm at ff_hot. Its thermal noise reached the input at about
   5.5 uV/rtHz at tt, which ngspice under-reports, and at ff_hot its corner of
   2.8 kHz left the pull half a fixed current in band (design review, F3 and
   F4). An inverter of SETTLE now drives its gate: to VSS while SETTLE is high,
   so the same device resets GN, and to VDD otherwise, which leaves it deeply
   off. The nfet switch on GN is gone, and GN sits exactly on VBN at tt (an
   operating point of the offset bench with no mismatch).

X loop unstable at ss_cold
   The first full ``signoff run`` gave a margin of -33 degrees at ss_cold,
   and every function failed there. With the old pull-gate network GN sat at 0.20 V
   against VBN at 0.40 V at ss_cold, because the SETTLE switch's n+ junction
   leaked more than the Vgs = 0 pseudo-resistor conducted in the cold, so the
   pull half was almost off. The new network leaves no junction on GN, and
   the margin at ss_cold is 59 degrees (60 with the 141-unit strings). The old
   buffers with the new strings still gave -29 degrees (loop bench at
   ss_cold, and an operating point of the offset bench for GN).

Input parts at L = 0.15 um
   At 0.3 nA a 10 um part at L = 0.15 um needs only 0.03 V of source-gate
   voltage at ff_hot (0.18 V at tt), which leaves no room for the diodes
   under its drain. L = 0.2 um needs 0.20, 0.33 and 0.42 V at ff_hot, tt and
   ss_cold, and the lvt diodes sit 0.12 V or more below that (device decks at
   the three corners).

Second DC state with X and A at VDD
   In the first offset run (30 mismatch samples at tt) half of the operating
   points had OUT at 0.6 V. There X and A both sit at VDD and the OTA sees
   no differential input, while the Z push device in triode supplies the
   5.5 nA that R2 draws from VCM, so the Z-Y loop holds the state. A
   pfet_01v8_lvt from VBP in series with each push device now caps the push
   current at 3 nA. A can then rise no higher than VCM + 3 nA x R2 (0.46 V at
   tt), and no sample latches.

Noise of 6.4 uV/rtHz
   With the buffers at 3 nA the input-referred noise at 100 Hz was
   6.4 uV/rtHz (limit 5, noise bench with ideal 54 Mohm strings). The buffers dominate, because the X buffer's current
   noise returns through the loop into Z and both reach A through R2. Four
   times the input-part area changed nothing, while halving the buffer current
   gave 4.5 uV/rtHz. The buffers now run at 1.5 nA on longer devices, and the
   reading is 3.7 uV/rtHz with ideal strings.

Margin of 40 degrees at 1.5 nA
   Halving the buffer current halved their gm, and the margin fell from 56 to
   40 degrees. The nulling resistor went from 5.9 to 17.7 Mohm and the Miller
   capacitor from 20 to 22 um a side, which gives 60 degrees at 3.3 kHz
   (loop bench with ideal strings).

f0 below the typical window
   With 147 string units (53.9 Mohm) range L came out at 34.95 Hz at tt,
   under the 35.8 to 36.9 Hz window that the corners leave, and ss_cold would
   fall under 26 Hz. The strings are now 141 units (51.7 Mohm), which gives
   36.47 Hz at tt.

Passive network
---------------

Kit resistor without temperature coefficient or noise
   An operating point at 0, 27 and 70 C gave 368.53, 368.53 and 368.52 kohm
   for one 50 um unit of res_xhigh_po, and .noise saw only the heads
   (1.9 nV/rtHz against 78 nV/rtHz for the body, device deck). The kit's body is a
   behavioural resistor. ``gebq_rstring`` now adds, once per string, a linear
   resistor of the body's nominal value with the kit's tc1, tc2 and tnom, in
   series with a noiseless resistor of minus that value. The string bench
   reads the result within 0.02 % of the kit's equation at 0 and 70 C and
   within 0.02 % of 4kTR.

Resistor model inside a subcircuit
   ``R a b {expr} model`` inside a subcircuit failed with "unknown parameter
   (model)", and a negative ``rsh`` is clamped to 1 mohm. The restoration uses
   the kit's own form, ``R a b model r={expr}``, with an explicit negative
   ``r``.

Code block that netlists as its default text
   An xschem code block whose value does not parse is written out as the
   symbol's default text with no error. Braces in the value must be escaped
   once, and ``tcleval`` works in values only, not in instance names or labels.

Extension sized on three times the node-E term
   Node E's 0.44 pF reaches the top node only in range H, so it enters the
   extension four times, not three. The extension is 35 squares of 30 um
   (63.6 pF) against 60 pF plus three times the common parasitic plus four
   times node E's (63.2 pF).

Node E set by gmin
   In range H, E's DC level is set by ngspice's default gmin (1 pS on every
   junction), which exceeds the kit's diffusion leakage: E settles at 67 mV
   (tt) and 181 mV (ff_hot) with the default and at 0.21 and 0.23 V with
   gmin = 1e-15 (block decks of the bank). The thd bench uses the default gmin, so its range-H figure
   does not yet model the leakage-set level of E.

Measurements
------------

Integer division in the THD window
   ``$periods / $freq`` with 4 and 40 gave 0 in Tcl, and the window had no
   length. Every division in the measurement library now goes through
   ``double()``.

Coarse -3 dB edges
   Two-point interpolation of the -3 dB edges in dB moved the notch Q by 1 to
   10 % at 20 points a decade. The edges are now found from a quadratic in
   |H|^2 over ln f through three points, and the notch minimum is fitted on
   |H|^2, whose floor is smooth where |H| has a V shape.

NaN accepted as a number
   ``string is double`` accepts NaN and Inf, so a garbled file could pass. The
   reader checks every field against a strict number pattern.

Testbenches
-----------

Loop gain with Y tied to Z
   A return ratio taken at X with the channel intact showed 20 dB and 180
   degrees at DC, because the Z-Y path is a positive loop about as strong as
   the X loop there. The loop bench now holds Y at VCM and lets Z drive its
   own R2 and C2, which isolates the X loop.

Tian's formula taken on trust
   The textbook form of the two-injection formula gave -2.9 dB on a test loop
   of known gain 0 dB, because ngspice counts the source current the other
   way (block deck of a known loop). The bench now solves the two runs for
   the driver impedance, the load impedance and the forward gain, and gives
   -3.52 dB on a loaded loop whose exact value is -3.52 dB.

Operating point from a PWL source
   The first ac deck drove RNG from a PWL, whose value at time zero (0 V) is
   what the operating point takes, so every run was in range H. RNG is now a
   DC source in the AC decks.

ngspice string tests and noise measures
   ``if $range eq 'h'`` is never true in ngspice, so every function ran with
   all inputs at zero. The deck now loops over numbers. ``meas`` refuses a
   noise plot, so the noise bench runs one point at 100 Hz and reads it
   directly.

Planted fault that did not fail
   The first planted fault widened the Z push device, which the 3 nA push cap
   hides, and the function row stayed met. The fault now widens the Z pull
   half from 3 to 4 um, which gives a response error of 41 %.

A missing node read as zero noise
   With its output pointed at a node that does not exist, the noise bench
   printed 0 uV/rtHz and the noise row read as met. The noise and power
   benches now print their figures only when they are positive, so a broken
   run leaves its row unmeasured, which fails.

THD of a record cut between rows
   A tone file cut at a row boundary that still held four periods would have
   been measured on the wrong stretch. thd_post.tcl now demands the bench's
   stop time (0.5 s) as the record's last time.
