Design failures
===============

Each failure met while designing gebq, with its cause and its fix. Every
figure is from an ngspice simulation with the kit's models, of the schematic
in the sections up to corner and mismatch closure, of the extracted core
(strings and banks as schematics) from "Probes of the extracted core" to
"Supply rejection", and of the extracted core, strings and banks from
"Drawn string" on, except those credited to the design review, which are
its hand calculations and device decks. Where an entry names no commit,
git log of this file gives the commit that recorded it.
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
   within 0.02 % of 4kTR. That series pair was later replaced, because it
   ran away after a fast supply ramp at 70 C ("String restoration running
   away after the 10 us ramp" below).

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
   the squared magnitude over ln f through three points, and the notch
   minimum is fitted on the squared magnitude, whose floor is smooth where
   the magnitude has a V shape.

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

Corner and mismatch closure
---------------------------

Gates set by gmin
   With ngspice's default gmin (1 pS on every junction) the input gates sat
   50 to 90 mV below their follower at tt and ss_cold, because the
   pseudo-resistor is 1e12 to 1e14 ohm there. Thirty mismatch samples then
   gave 11.7 mV sigma, since each pseudo-resistor's own threshold spread set
   how far its gate was pulled. Every bench now sets gmin to 1e-18, far
   below the kit's diffusion leakage, which also lets node E of each bank
   settle where that leakage puts it (offset bench at tt; an independent
   single-gate deck agreed within 1 mV).

Parts crushed at the negative peak
   A sizing with the pair's source 70 mV lower than now (input parts at
   L = 0.15 um) met the tail's 0.1 V budget at ss_cold but left the parts
   20 to 30 mV across them at the negative peak of a 100 mV tone. The X
   loop's tracking error went asymmetric (+1.4 and -3.6 mV) and THD read
   -29 dB at tt and -27 dB at ss_cold (0.3 s transients, last period). At
   L = 0.18 um the source sits 0.17 to 0.25 V above the drain diodes and THD
   reads -68 dB (tt), -52 dB (ss_cold) and -72 dB (ff_hot) on the thd bench.
   The tail is left short of headroom at ss_cold instead (tail_headroom).

Second DC state with OUT at VSS
   With the push device as a regular-threshold pfet_01v8 (W = 32, L = 4) the
   OTA output had to sit near 0.03 V at ss_cold, and the operating point at
   tt came out with OUT, X and the OTA output at VSS (300 mV of error). The
   push device is now pfet_01v8_lvt at W/L = 2, which puts the OTA output at
   0.08 V (ss_cold) to 0.55 V (ff_hot).

Loop margin of 42 degrees
   Scaling the Miller capacitor to 7.7 pF for the 24 nA OTA with the old
   17.7 Mohm nulling resistor gave 42 degrees at tt (loop bench). A
   26.5 Mohm resistor puts the zero below the crossover and gives 65 to 79
   degrees over the corners.

Pseudo-resistor widened
   Widening the pseudo-resistor halves to 4 um pulled the gate 68 mV below
   its follower at tt, because their wells and junctions leak more than the
   wider channel conducts. Two fingers of 0.42 um hold it within 1.3 mV
   (block deck at tt).

Start-up from zero initial conditions
   With uic, a 1 ms ramp at ff_hot stopped ngspice with "timestep too small"
   on vsettle#branch at 0.58 ms, after every node had run off the rails (OUT
   at -319 kV). The first nodes to leave the rails, at 63 ns, are the two
   inner nodes of each string's restoration, where a noisy copy of the body
   meets its noiseless negative copy; their difference is only the
   temperature term, so a fast edge at X is magnified about fifteen times
   there at 70 C. No circuit on a 0.66 V rail reaches such levels, so the
   stop lies in the simulator and the restoration, not in the channel.
   reltol 1e-4, trap integration, a 10 us step limit and 1 fF on both inner
   nodes all stopped the same way. Started from the operating point at zero
   supply instead, the 1 ms and 50 ms ramps settle; the 10 us ramp still
   stops at ff_hot on the schematic, and on the extracted core it ran for
   more than 28 minutes without finishing, with branch currents of 1e-172 A
   at its first point (startup_fast bench). At tt and ss_cold it settles in
   116 and 100 ms.

X stuck low at ss_cold after start-up
   With the push cap drawn as one pfet_01v8_lvt of W = 16, L = 16 and the
   pull half as one nfet_01v8 of W = 8, L = 11, the startup bench ended at
   ss_cold with OUT 30 mV under VCM and the OTA output at VSS (0.002 V): the
   long push cap gave far less than its 3 nA, because its threshold differs
   from that of the L = 4 um tail mirror it copies. Both are now stacks of
   L = 4 um devices, four W = 16 in series for the cap and three W = 8 in
   series for the pull half, which keeps the mirror ratios at every corner
   and the area for matching.

Q of range H at ff_hot
   The Miller capacitor of 7.7 pF put the X loop's crossover at 2.4 kHz at
   ff_hot, and its phase lag raised the range-H Q to 1.136 and the notch
   response error to 13.1 % there (ac bench at ff_hot, schematic). With
   5.6 pF and the 26.5 Mohm nulling resistor the crossover is 2.8 to
   6.0 kHz, the margin 49 to 62 degrees, Q_H 1.09 and the error 7.3 % at
   ff_hot (loop and ac benches, schematic); 5.0 pF with a larger resistor
   left 38 degrees at ss_cold. On the extracted core 5.6 pF left 41 degrees
   at ff_hot, so the capacitor is now 6.3 pF with a 40 um follower, which
   gives 46 to 56 degrees and 10.66 % of response error at ff_hot (loop and
   ac benches on the extracted core; 5.9 and 6.1 pF gave 43.7 and 44.9
   degrees).

Unnamed nets of parts B and C
   In the extracted core the gate and drain nets of parts B and C came out
   with names made of coordinates, because the two parts are alike and LVS
   cannot say which is which. The layout script labels those eight nets
   with their schematic names.

Probes of the extracted core
   signoff rewrites neither probes nor element nodes that name an inner net
   of a listed leaf, and the extracted core is flat, so the benches name its
   inner nets as x_net (xdut.xccii.xota_gla), and the noise bench's
   restoration elements reach the gates by the same names. A wrong name
   leaves an element on a floating node, which ngspice reports as a
   singular matrix.

Restored noise counted twice
   The first restoration added the full 4kT/R at each gate, which at ff_hot
   came to 13.6 % above thermal equilibrium, because BSIM4 already gives
   13.4 % of it there (0.13 % at tt, 0.002 % at ss_cold; prnoise bench). The
   benches now take the kit's share from a lone copy of the pseudo-resistor
   and add only the rest, which puts one device within 2 % of 4kT Re(Z).

SETTLE stepping the gates
   On the extracted core, SETTLE's 1.8 V fall stepped the six quasi-floating
   gates by 7 to 11 mV, unequally on the two sides, and OUT by 2.4 mV at tt;
   the gates then took seconds to return, so the startup bench read 696 ms
   at tt and the overload bench 18 mV. The SETTLE track ran beside the gate
   tracks in the routing channel, at 0.4 um spacing for about 200 um. The
   layout script now keeps three empty tracks between them, which leaves
   steps of 2 to 4 mV and 0.4 mV at OUT (a short release deck at tt on the
   extracted core).

Gates slow to settle at tt
   With the pseudo-resistor halves at L = 0.25 um (6.8e11 ohm at tt) and
   then 0.2 um (about 2e11 ohm), the gates kept drifting after SETTLE fell
   toward the level that the kit's junction leakage sets, with time
   constants of 0.4 to 4 s, and the startup bench read 699 ms and then
   650 ms at tt (50 ms ramp). At L = 0.15 um the halves are 1.6e12 ohm at
   ss_cold and 1.9e8 ohm at ff_hot (prnoise bench), and the noise bench
   restores their larger noise at ff_hot.

Variable before a bracket in ngspice
   ``@rnoise_$gate[resistance]`` was read as an index of the variable gate,
   so the noise bench's correction for the kit's own share failed on every
   gate and the run was void. Each gate is now named in full there.

Response error at ff_hot from the X-loop gain
   At L = 0.15 um the worst response error at ff_hot read 10.66 % against
   10 % (ac bench, ff_hot). It was the range-H notch alone: its floor was
   0.119 at 209 Hz, while every other response stayed within 1.2 %. The
   floor followed the OTA's current and not the pseudo-resistor: with the
   reference at 8, 10 and 12 nA it read 0.165, 0.119 and 0.091 (notch
   deck, ff_hot, extracted core). The X loop there crossed over at 2.3 kHz,
   only 11 times the range-H centre, and it could not be widened because
   its phase fell from -124 to -235 degrees between 4 and 16 kHz: the
   poles of the L = 4 um mirrors, 64 um2 each at 2 to 7 nA. The mirrors and
   the output loads are now W = 8, L = 2 um, at the same W/L, and the tail
   runs at 30 nA instead of 24 nA. The worst response error is 7.32 % at
   ff_hot and 5.19 % at ss_cold (ac bench at both corners on the extracted
   core), and the offset is -8.34 mV at 3 sigma (offset bench).

X loop oscillating while SETTLE is high
   With the 50 ms supply ramp, the startup bench read 650 ms at tt, and the
   gates were not drifting: X was in a 680 Hz limit cycle of 190 mV peak to
   peak, which began at 37 ms, with the supply at 0.44 V, and lasted
   through the SETTLE pulse and after it (a copy of the startup deck at tt
   that wrote the waveforms, extracted core). While SETTLE is high, MH
   joins the pull gate to VBN, and at L = 1 um it was a low impedance
   beside CB at the loop's frequencies, so the pull lost its class-AB
   drive: the X loop's margin with SETTLE high was -1 degree at tt and
   -8.5 degrees at ff_hot (loop deck with SETTLE high, extracted core). The overload bench
   at tt, which holds SETTLE high for 200 ms, ran past its time limit in
   the same state. MH is now L = 8 um. It still brings GN to VBN within
   the pulse at all three corners (0.348, 0.399 and 0.276 V), no cycle
   starts, and the startup bench reads 123.6 ms at tt for both ramps. The
   margin with SETTLE high is still low at ff_hot (8 degrees in the loop
   deck with SETTLE high on the extracted core; 58.7 at ss_cold), which no run has shown as an
   oscillation; it is an open weakness of the hold switch.

Operating point off the rails
   On the new extracted core, the loop bench at ss_cold in range H
   converged to a false operating point with Z at -0.93 V and IREF at
   0.1 V, and its loop gain never reached 0 dB; the ac bench at ss_cold
   read a range-H band-pass at 80 Hz with Q 1.49, and two offset samples
   failed with a singular matrix. The channel benches now give Newton a
   first guess with ``.nodeset`` at VCM on X, A and OUT.

Planted fault that missed the extracted core
   The Z pull fault patched only the schematic, while every bench of the
   channel simulates the extracted core, so the faulty copy ran the same
   circuit and the fault went uncaught in CI. The layout script now lists
   the X and Z pull stacks as two sizes, MN_X and MN_Z, and the fault
   widens both the schematic and the MN_Z row, with the layout rebuilt in
   its build step.

Noise probe split across two operating points
   The noise bench measured each gate's resistance as the difference of two
   DC solutions, without and with a small test current. On the new core at
   ss_cold, one of them fell back to a transient operating point after gmin
   and source stepping failed, the difference came out negative and the run
   stopped (noise bench, ss_cold, extracted core). Each gate is now probed by a unit AC
   current at 1 uHz on a single operating point, and the bench reads
   3.01 uV/rtHz there.

Overload bench past its time limit at ss_cold
   With the first guess at VCM that the channel benches now carry, the
   overload bench at ss_cold ran past signoff's 30 minutes in the full run,
   while the same deck without it had taken 23.5 minutes, and 19 to 20
   minutes at tt and ff_hot. Its operating point had never failed, so the
   bench keeps no first guess, and its runs may take 60 minutes.

String restoration running away after the 10 us ramp
   At ff_hot the startup_fast bench never finished on the extracted core.
   In short runs of its deck the node between each string's noisy copy and
   its negative copy left the rails at 0.4 us and reached -630 kV by the
   end of the ramp, OUT followed to -226 kV by 0.48 ms, and there the step
   fell to 1 ps. The two copies add up to a negative resistor of the body's
   temperature term (-4.4 Mohm at ff_hot) between the capacitance at the
   string's end and that of its first unit, which gives a growing mode,
   here of about 75 ns. The stop at 1.7 ms and the runaway after a 1 ms
   ramp with uic (above, "Start-up from zero initial conditions") were the
   same mode, which that note took for the simulator's fault. The fix is
   below, "Restoration passive at every temperature".

Growing mode under a sustained tone at ff_hot
   The same mode broke every long transient above 25 C. The trapezoidal
   rule at a step h far longer than the mode's time constant tau grows a
   pole in the right half-plane by one e-fold every h^2/(4 tau) of
   simulated time, 33 ms at 100 us, so the runs looked clean until about
   0.5 s and the 0.5 s thd window hid it. Runs of 1 s at ff_hot, low-pass in
   range H with ngspice's default rule and a 100 us step (the thd deck with
   the tone at zero and X saved, run on the tree before the fix): X stayed
   within 0.14 uV peak to peak in each 0.1 s window up to 0.3 s, then grew
   to 3.0 uV in the window ending at 0.4 s, 63 uV at 0.5 s, 1.3 mV at 0.6 s,
   28 mV at 0.7 s and 98 mV at 0.8 s, with OUT at 12 mV peak to peak.
   At 20 ns steps the kick bench on the same tree read a departure of
   99 kV at OUT at 300 us at ff_hot, and at tt it stopped at 4.0 us with
   the step too small, because at 27 C the term is -0.26 Mohm and its mode
   faster still. Gear's rule damped the mode, so the start-up and overload
   benches, which use it, never showed it. With the passive restoration the
   same quiet run holds X within 0.05 uV peak to peak in every 0.1 s window
   from 0.1 to 1 s and within 0.5 uV of its operating point, and the kick
   bench returns at every corner.

Noise injector slowing the overload bench
   With the injector inside gebq_rstring, 31 minutes into the full run the
   overload bench had finished one of its five cases at ss_cold and none at
   ff_hot, against 16 minutes for all five at tt and 19 to 24 minutes a
   corner before. The first 200 ms of its first case at ss_cold, run
   alone, took 2089 points in 77 s without the injector (2090 in 82 s with
   the old restoration), while with it the run advanced about five times
   more slowly in simulated time from the quiet start. It was as fast with
   the injector and no temperature network, and as slow with the injector
   at zero gain, or with a voltage-controlled injector in its place, so the
   injector's presence alone, not its current, changes how the matrix of
   this poorly conditioned circuit is solved. Its cause in the solver was
   not measured; the kick bench's slowdown below, of the same kind, lay in
   the sparse solver's factorisation. The injector now lives in benches/string_noise.spice, which
   only the noise and string benches include, and takes the string's size
   and body from top-level parameters of the string's own netlist.

Kick bench past its time limit in range L at ss_cold
   In the full run after the injector moved out of the string, the kick
   bench's range-L run at ss_cold passed signoff's 30 minutes, while the
   other five took 6.5 to 7 minutes. Its first 3 us, run alone, took 26.6 s
   of transient time for 159 points, of which 20.9 s went to factorising
   the matrix, 66 ms a factorisation against 0.46 ms in range H: the
   default sparse solver's pivoting on this poorly conditioned matrix had
   filled it in. With KLU the same 3 us took 4.0 s (0.08 s of
   factorisation), and the operating point converged without gmin
   stepping. The kick bench now uses KLU. The noise decks keep the default
   solver, because KLU breaks noise analysis in ngspice.

String size taken from the netlist's header
   When the injector moved out, the string's size and body became
   top-level parameters in a header of its netlist, and the subcircuit
   read them from there. The model bench and the model's records copy the
   gebq_rstring subcircuit alone, so in the full run of cc6fdd6 the
   channel on the model failed to parse at every corner ("Formula()
   error") and model_f0 had no figure. The subcircuit reads its size from
   the drawn bus again, and the header keeps the same figures for the
   injector.

Shunt restoration losing the noise bench's operating points at ss_cold
   The first restoration without a negative series resistor shunted the
   string above 25 C and added a series resistor below, both chosen by the
   sign of the temperature term and written with temper, and took its noise
   from a noisy and a noiseless negative copy side by side across the
   string. It ran the 10 us ramp at ff_hot in 100.56 ms, but in the full run
   the noise bench's operating points at ss_cold failed (gmin and source
   stepping) and it read 5.68 uV/rtHz against 3.01. Because of temper,
   ngspice turned both elements into behavioural sources (i = v/expr, with
   max() to choose the side), and with them Newton hit singular matrices at
   the string units' inner nodes. The noise bench at ss_cold, rerun with the
   string's netlist edited one part at a time: the behavioural pair without
   the noise copies still needed true gmin stepping at every operating
   point; linear resistors of the same values at 0 C with the noise copies
   converged at every operating point after the first and read 3.008
   uV/rtHz. The behavioural elements were the cause.

Restoration passive at every temperature
   The string's units R are now in series with Rseries = R(1 + (1 + k)d)/k
   and shunted by Rshunt = (1 + k)R(1 + d), both linear resistors whose
   models carry the temperature terms, so that they follow the circuit
   temperature without temper and stay positive while (1 + k)|d| < 1
   (k = 5, d down to -0.112 at 70 C). The noise is injected by a current
   source that copies the short-circuit current of a shorted noisy copy of
   the body, which adds no conductance; the decks of noise analyses put it
   across each string (below, "Noise injector slowing the overload bench").
   No element of the restoration has negative resistance. On the extracted
   core, with the injector still inside the string (each bench at the
   corner named): the string bench reads the kit's equation within 0.034 % at 0
   and 70 C and 4kTR within 0.08 % at every corner; noise reads 3.011
   uV/rtHz at ss_cold and 3.204 at ff_hot; the 10 us ramp at ff_hot
   settles in 100.55 ms in 4 minutes; the kick bench returns to within
   19 to 60 uV of the operating point 250 us after a 10 mV kick at every
   corner in both ranges. The ac bench at ff_hot moved by at most 0.23 % of
   its response error (7.54 against 7.31 %), from the shunt's bypass of the
   units' capacitance.

Push half of X clipping on the range-L band-pass tone
   Split into a bench of its own and run for 1.5 s at a 100 us step with
   the default rule, the 100 mV band-pass tone in range L read -2.68 dB at
   tt, while ss_cold and ff_hot read -54.7 and -51.3 dB. From 0.30 s the tt
   record sat in a state that no circuit on a 0.6 V rail reaches, with A at
   -0.87 V and the OTA output at 1.61 V. Runs of the first 100 ms of the
   same deck at tt, saving the OTA output, X, A and the push source: at
   5 us steps the trapezoidal and Gear rules agree, and at every positive
   peak from 50 ms on the OTA output falls to 10 mV, the push source
   to 0.36 V and X runs 0.11 V above A's 0.455 V peak. C1's current at that
   swing exceeds the 3 nA push cap (design review F8), the OTA saturates
   driving the push, the coupled pull gate falls with it, and X cannot
   follow A down until the OTA recovers. A 20 us step shows the same
   events; at 100 us the trapezoidal rule skips past them, and the earlier
   thd deck at 125 us read -58.9 dB at tt because of it. The specification
   binds only the low-pass THD, so no row gates this tone. It is open with
   F8, and the thd_bp bench now prints A's swing and X's largest lead over
   A beside THD, so that a record that has left the rails shows.

   With the 5 nA cap (Design review, E9 and Q10) the push no longer clips.
   The sweep rule of ``make datasheet``, run as ``make
   doc/plots/thd_sweep_bp_l.png SWEEP_AMPLITUDES="100 125 150"`` with the
   three corners of each amplitude side by side, at 100 and 150 mV on
   3fba7b6 and at 125 mV on a7b2c40 (the same deck, netlists, layout and post
   script, extracted core with the strings and banks as schematics), read the
   figures below. A swung 1.46 times the input's peak at tt, 1.38 times at
   ss_cold and 1.07 times at ff_hot, where f0 lies at 53 Hz. The largest
   input that kept -40 dB at every corner was 125 mV peak, set by ss_cold,
   where THD crossed -40 dB at about 141.5 mV (interpolated in dB against the
   logarithm of the amplitude), while tt and ff_hot still held at 150 mV.

   .. list-table::
      :header-rows: 1

      * - input (mV peak)
        - THD, tt (dB)
        - THD, ss_cold (dB)
        - THD, ff_hot (dB)
        - A at ss_cold (V)
        - X over A at ss_cold (mV)
      * - 100
        - -63.8
        - -56.4
        - -52.3
        - 0.147 to 0.422
        - 1.9
      * - 125
        - -53.3
        - -47.1
        - -48.8
        - 0.113 to 0.456
        - 4.7
      * - 150
        - -43.2
        - -36.6
        - -45.1
        - 0.081 to 0.488
        - 19.5

   At 100 mV THD read -63.8, -56.4 and -52.3 dB (tt, ss_cold, ff_hot), A
   swung from 0.154 to 0.446 V, from 0.147 to 0.422 V and from 0.223 to
   0.437 V, and X led A by at most 1.5 to 2.1 mV, against 0.11 V with the
   3 nA cap. At 150 mV the lead at ss_cold grew to 19.5 mV. The ff_hot
   records had not settled by 1.5 s: THD over the windows ending at 0.5, 1.0
   and 1.5 s read -53.3, -52.7 and -52.3 dB at 100 mV and -47.6, -46.1 and
   -45.1 dB at 150 mV, while tt moved by less than 0.05 dB and ss_cold by at
   most 0.6 dB. The plot was drawn from these runs on 70008df. The rule's
   default list (50, 100, 125, 150, 200 and 300 mV) was not run, because each
   amplitude took 28 to 34 minutes, and the sweep has not been run again
   under ``make thd-sweep-bp``.

Injectors for the pseudo-resistors' noise
   The same current injector was tried in the noise and prnoise benches in
   place of each gate's noisy resistor and noiseless negative copy. At tt
   and ff_hot every figure held to the fourth digit, but at ss_cold every
   one of the noise bench's twelve operating points then failed dynamic
   gmin stepping with a singular matrix at the string units' inner nodes
   and converged only by true gmin stepping, the run took 402 to 456 s
   against 222 s, and lp_noise moved from 3.011 to 3.016 uV/rtHz. The
   pairs stay. They sit in parallel, carry no net conductance and run only
   in operating point, AC and noise analyses, so they give no mode.

Behavioural model
-----------------

Z capacitance taken to VSS
   The first model card took Z's output admittance, measured with Z driven
   and X held, as a conductance and a 6.9 pF capacitance behind 17.5 Mohm
   to VSS. With it the model put the range-H band-pass f0 at 127 Hz
   against the transistors' 146 Hz (13 %), and at 145.6 Hz with the
   capacitance left out. The capacitance is the Z buffer's Miller branch to
   the shared drive node. In the channel X and Z move together, so the X
   buffer's own Miller branch draws the same current and the two cancel in
   the copy. The model now takes Z's admittance to X, and the model bench
   reads 1.1 % at tt (block benches of the model bench at tt, with the
   channel run by hand decks first).

DC block sweeps past the time limit
   The first swing deck swept the core with X returned through the R1 string
   and Z held with R2 attached, and the model bench had not finished after
   30 minutes at tt. Under the sign-off's ngspice settings (its .spiceinit
   sets ngbehavior=hsa) every DC point through the strings' behavioural
   bodies needs gmin stepping: 13 points took 92 s with the strings and
   12 s without them, and the whole deck took 57 s with the strings when
   run without those settings, with the same AC results to six digits. At
   DC the strings only set the X current, so X now returns through a bench
   resistor of R1's size and Z is held without R2, on 61, 25 and 2 x 25
   points; the deck takes about 3 minutes at tt.

Model f0 off by 4.6 % at ff_hot
   With Y fitted as a conductance beside a capacitance, and X following Y
   through the loop's pole alone, the model put the range-H band-pass f0 at
   201.3 Hz against the core's 210.9 Hz at ff_hot (model bench, all three
   corners; tt and ss_cold were within 1.2 %). At ff_hot the Y admittance
   is no plain capacitance: its real part rises from 72 pS at 25 Hz to
   690 pS at 200 Hz. alpha also lags less than the loop's pole would make
   it (2.5 against 4.1 degrees at 200 Hz), because Y reaches the pair's
   gates through their coupling ahead of the loop. Y is now a conductance
   beside a series RC, like Z, X has a zero fitted from alpha's phase at
   the band, and while Y is driven Z moves with it, as the channel joins
   them. The model bench now reads 1.24, 0.28 and 1.51 % (tt, ss_cold,
   ff_hot).

Model's high-pass Q short at ff_hot
   The model put range H's high-pass Q at 1.048 against the core's 1.087
   at ff_hot (model_hp 3.64 %, model bench at ff_hot on 53c2779), and its
   band-pass gain at 0.937 against 0.996. A copy of the channel with zero
   volt sources in X, XS, Y and Z, run on both views at ff_hot with three
   inputs, gave each term of the conveyor as the channel sees it. On the
   core, X followed Vx = T Vy - Zx Ix and Z followed Iz = Ix - Yz (Vz - Vx)
   exactly, with T as the follow bench gives it, Zx about 3 % above the X
   bench's and beta at 1.0000. Cards with Zx, Yz, Yy and beta set to those
   channel values at 200 Hz moved the model's Q only to 1.015, and the loop's
   unity-gain frequency from 3.85 to 4.5 kHz moved it by 0.4 %, so neither
   the loop's lag, X's inductive rise, the Z copy's or Y's admittance nor
   the fit's 100 Hz explained the miss (hand decks of the model's channel
   on the card of that run). The term that the model lacked was XS. The X
   side of the input pair draws 0.71 + j1.06 nS at 200 Hz from X, as Y's
   side draws 0.68 + j1.04 nS from A, and the model left XS open. Z copies
   that current into A although it never passes R1 and C1, so beta times
   R1's share of the X current rises with frequency, and so does Q.

   Two smaller errors had masked part of it. The Z admittance's current ran
   through X, so the model doubled it whenever X was held, and the fit took
   alpha and beta from the benches as they read, although the model then
   adds X's own impedance and Z's admittance against X a second time. With
   only these corrected, range H's high-pass Q fell to 1.005. The model now
   has an XS terminal with its own admittance, the Z branch ends on VSS,
   and the fit takes the drop across Zx out of alpha and the share Yz Zx
   out of beta. The model bench on 134ff8e reads model_hp at 0.98, 1.06 and
   1.47 % and model_f0 at 0.42, 0.71 and 0.35 % (tt, ss_cold, ff_hot), with
   range H's high-pass Q at 1.071 against 1.087 at ff_hot.

Model bench blind to ngspice errors
   The model bench's old log scan looked for "error" followed by a Tcl
   backspace (its \b), so it never matched, and the swing deck's four and
   five "Error: ... out of range for ^" lines at ss_cold and ff_hot passed
   unseen. Once the scan was shared and matched whole words, make datasheet
   on a fresh clone of ff06f6b stopped there, and the same scan then caught
   the interleaved "Warning: singular matrix" inside a stdout line of the
   core's ac log at ss_cold (CI's run on 8a69b69). The overflow is a trial
   iterate of Newton in the kit's res_xhigh_po body, after which gmin
   stepping completes, so the scan now keeps it as a note when a stepping
   completes within eight lines and fails on it otherwise, and a singular
   matrix is a note wherever its warning stands in the line.

Kit terms and the X loop
------------------------

Nulling resistors at their 25 C value
   ngspice drops the tc1 and tc2 of every res_xhigh_po body, and the string
   restoration covered only the strings, so the buffers' 26.5 Mohm nulling
   resistors sat at their 25 C value at every corner. With every deck on
   the corner's sheet at its temperature (benches/kit_terms.spice) and the
   string's series and shunt removed, the loop bench on the buffers as
   they were read 58.1, 44.8 and 38.4 degrees (tt, ss_cold, ff_hot, full
   spec run of fb97dbb on the extracted core), against 58.3, 50.6 and
   48.6 before. The margin rested on the nulling zero cancelling the
   buffer's output pole, and the resistor times the buffer's gm spreads
   about 2 to 1 over the corners.

Model's swing sweep on false points
   With the kit terms in its decks, the model bench at tt read 4.86 %
   against 1.23 %: the channel on the model had Q of 0.87 in both ranges
   against the core's 1.01 and 1.07. The swing deck's DC sweep of Y had
   stepped onto false points (X at -0.87 V with Y at 0.20 V, 1.54 V at
   0.28 V), and the fit took the swing limit at 0.295 V, the operating
   point. The same deck run by hand without signoff's settings
   (ngbehavior=hsa in its .spiceinit) had none, and under those settings
   400 Newton iterations a point (itl2) removed them, as did a lower
   abstol; the default 50 ran out at those points, and the fallback
   landed on a false solution. The swing deck now sets itl2=400, and the
   model bench reads 1.26 % at tt.

Nulling resistors' thermal noise
   The kit's behavioural body also drops the nulling resistors' thermal
   noise. By hand, 26.5 Mohm gives 0.66 uV/rtHz in series with the 6.3 pF
   Miller capacitor. In the X buffer the loop suppresses it; in the Z copy
   it drives about 2.6 fA/rtHz into A at 100 Hz, 0.11 uV/rtHz across R2
   and C2 in range H, which is 0.2 % of the noise power at the input at
   tt (2.61 uV/rtHz). It is left out of the noise bench.

Fixed bias against the nulling window
   The OTA's Gm is about 390 nS at every corner against about 60 nS for the
   buffers' gm, so the nulling resistor held the margin only inside a
   window of roughly 1/gm < Rz < 1/gm + 0.7/Gm, while Rz gm spreads 2 to 1
   over the corners. Doubling the buffer current and sweeping Rz gave
   47.6 degrees at best, and a 10 % step in Rz moved ss_cold or ff_hot by
   15 to 30 degrees (loop decks kept out of the project, extracted core).
   Scaling the buffer current by T/R at each corner by hand gave 58, 58.6
   and 63 degrees. The buffers are now biased from a Widlar branch whose
   source resistor is the nulling resistor's poly, so their gm follows
   1/R, and the loop bench reads 65.0, 58.9 and 60.2 degrees (tt, ss_cold,
   ff_hot).

Nulling snake with an odd segment count
   With 57 segments the snake put RZ's two ends on opposite sides, and LVS
   failed on X and Z. It has 58 segments of 60 um.

Smaller push against the offset
   A push of 8/4 gave one to seven degrees more margin than 16/8, but the
   offset rose to 9.9 mV (30 samples at tt, design run). The push is 16/8,
   with 7.71 mV.

Reset switch shorting the coupling with SETTLE high
   The pull-gate reset of L = 8 um still conducted several times CB's
   admittance at the crossover at ff_hot, so with SETTLE high the pull had
   no class-AB drive and the margin was 3 degrees with the kit's terms.
   The switch is now 1/1 with its gate at the level of a diode-connected
   replica fed by 0.1 to 0.25 nA, which makes it about 6 nS; the margin
   with SETTLE high reads 74.4, 66.9 and 73.8 degrees.

Relaxation after a large disturbance
   In design runs at 5 us steps at ss_cold, with X or GN forced off at the
   start, the loop locked into a relaxation near 0.7 kHz, X swinging 0.16
   to 0.45 V and the OTA output rail to rail. The cause was the pull-gate
   reset. With its gate at a replica's level it passed at most the
   replica's current when GN was below VBN, where VBN is its source, but an
   exponentially growing one when GN was above VBN, where GN becomes its
   source. A large swing of the OTA output, coupled to GN through CB, was
   therefore rectified and pumped GN down until the pull starved. The relax
   bench, which pulls X to a rail with 100 nA for 2 ms, read 465 mV peak to
   peak on the OTA output 97 to 117 ms after the pull (X to VDD, SETTLE
   high, ss_cold), with GN pumped from 0.387 V to 0.011 V (a copy of the
   bench's deck on the extracted core of b0fe0cf, kept out of the
   project). In copies of the
   run with the reset replaced by an ideal 300 Mohm or 30 Gohm, or with GN
   tied to VBN, the loop came back with no relaxation. The reset is now a
   hold pair whose gates are referred to its own middle node (gebq_xbuf),
   limited to the same current whichever way it conducts.

Class-A reset against the relaxation
   A hard switch from GN to VBN (pfet_01v8_lvt 2/0.5 with its gate at VSS
   while SETTLE is high) removed the relaxation and the overload miss
   (0.40 mV in the failing case), but it makes the buffer class A while
   SETTLE is high, and the loop then kept 40.8 degrees at ff_hot. A
   nulling resistor 10 % larger gave 48.2 degrees there but only 47.8 in
   use at ss_cold, and no value gave more than about 3 degrees of margin in
   both states (runs of the loop bench on copies of the extracted netlist).
   It was not kept.

Hold pair with its wells on the middle node
   With the pair's n-wells on its middle node and its gate node lifted to
   VDD while SETTLE is low, the reference device's drain junction, on the
   gate node, was forward biased into the shared well, and the channel's
   operating point put GN at 0.54 V instead of VBN (0.34 V at tt; operating
   point of the loop bench's circuit on a copy of the extracted core of
   b0fe0cf with the hold edited in, kept out of the project). The wells
   are now on VBN, so GN keeps the zero-bias junction to VBN that held it
   before, and a SETTLE switch disconnects the reference's drain from the
   gate node while SETTLE is low.

Hold's middle node floating with SETTLE low
   With SETTLE low the first drawn hold left both its middle node HM and
   the pull gate GN held only by cut-off devices and junctions, and the THD
   bench's operating point at ss_cold fell through dynamic gmin, true gmin
   and source stepping; the point that ngspice then took put the input
   gates 20.4 mV off their rest level, against the 10 mV of thd_gate_shift
   (``signoff sim signoff/gebq.toml thd`` on 4955451). A pfet_01v8_lvt
   0.42/1 gated by SETTLE now ties HM to VBN while SETTLE is low, so GN sits
   behind one cut-off device on a defined level, as it did behind the
   earlier reset switch, and the same operating point converges in dynamic
   gmin stepping.

Kick bench reading the operating point's residual
   On the drawn hold the kick bench read 174 uV in range H at tt against
   its 200 uV (``signoff sim signoff/gebq.toml kick`` on 2c6a317), where
   the buffers as they were read 31 uV. A copy of the run that wrote the
   waveforms showed A and the input gates drifting by about 0.6 uV/us from
   the start, before the kick: at ngspice's default 1 pA the operating
   point leaves that much unbalanced on nodes that hold only junction
   currents. With 1 fA the same run read 23.6 uV, but the operating point
   then failed its gmin and source stepping at ss_cold and the runs read
   31 to 34 mV there, and 12.6 mV in range L at tt, so the bench stays at
   the default tolerance and its figure includes that drift.

Model's swing sweep losing its operating point at ss_cold
   On the drawn hold the model bench stopped at ss_cold: the swing deck's
   sweep of Z with X held low lost its operating point near 0.31 V, after
   gmin and source stepping and the transient operating point had all
   failed (``signoff sim signoff/gebq.toml model`` on 9dea280). The deck
   held SETTLE low, which leaves the pull gates on junction currents alone.
   It now holds SETTLE high, so the hold pairs define them; at DC the input
   gates sit at their followers' level in either state.

Overload level taken in the leakage state
   With the hold pair drawn, the overload bench read 3.55 to 3.65 mV in all
   four cases at ss_cold (``signoff sim signoff/gebq.toml overload`` on
   b314086). A copy of its run deck that printed the pull gates showed GN
   25 mV above VBN at 45 ms, where the bench took OUT's level before the
   pulse: the bench started from an operating point with SETTLE low, which
   leaves every quasi-floating node at its leakage level, and on the drawn
   hold that level is not VBN. After the pulse GN sat 6 mV below VBN, where
   the hold leaves it, and OUT had moved by the buffers' changed current.
   The channel never reaches the leakage state in use, because SETTLE is
   high through power-up, so the bench now starts with SETTLE high and lets
   it fall at 10 ms, and takes the level before the pulse from the state
   that a SETTLE pulse leaves.

Relax bench reading the input gates' recovery
   In its first form the relax bench judged the swing of X as well as of
   the OTA output, and read 10 mV at tt with X pulled to VSS and SETTLE low
   (``signoff sim signoff/gebq.toml relax`` on b314086), while the OTA
   output moved 45 uV. With SETTLE low, a pull of X to a rail drives the X
   side's wells there, the input gates follow through their coupling
   capacitors beyond the rails, and they lose charge through their
   junctions; X then drifts as the pseudo-resistors restore them, with no
   swing in the loop. The bench now judges the OTA output alone, which a
   relaxation swings nearly rail to rail, and prints X's swing.

Notch lead raising the zero
   A lead of 1.0 pF from X to OUT and 0.5 pF from X to node E of C1's bank
   deepened the notch to 44 dB at tt, but the numerator's s^2 term becomes
   1 - Cp/C1 while the denominator's stays 1, so the range-H notch sat 4 to
   5 % above the band-pass f0 and the worst response error rose to 10.15 %
   at tt and 10.35 % at ss_cold against 10 %. The lead took 13 degrees of
   loop margin at tt too. It is not kept (Notch depth, attempt 3).

Notch minimum too sharp for two passes
   With the lead, the range-L notch at tt was 83 dB deep, and two linear
   passes left the least point's neighbours 0.054 dB above it, so the post
   script refused the sweep as too coarse. The ac bench now makes three
   passes.

Unreadable notch hiding the Z pull fault
   With the notch's depth read by the ac bench's own post script, the
   planted Z pull fault broke the notch so that its least point lay at the
   fine sweep's end. The post script then refused the whole run, the
   function row had no figure, and signoff counted the fault as not
   caught, because only a failed row catches one (fault check of the
   tree of 166f1e0). The depth now has a bench of its own on the same
   deck, and the fault reads 33.8 % on the function row at tt.

Overload run on a false state
   In the clean-clone CI run of 87a5e03 the overload bench at tt read
   1271.8 mV in its third case (V2 at VDD, -10 mV at Y). A copy of its run
   deck that wrote the waveforms showed the channel following V2 to VDD and
   back, then at 0.185 s, with SETTLE still high, jumping to X at 1.56 V and
   the OTA output at -0.86 V, beyond both rails, which it kept to the end.
   With the absolute current tolerance at 1 fA instead of the default 1 pA,
   or the relative tolerance at 1e-4, the same case read 0.05 and 0.03 mV
   with X never above 0.585 V; at 100 iterations a time point (itl4) it
   still jumped. Branch currents here are tens of pA, so a 1 pA tolerance
   let Newton accept points that were not solutions. The overload deck now
   sets abstol to 1 fA. In the same CI run the bench had finished two of
   its five cases at ss_cold after 37 minutes, against about 22 minutes for
   all five on the buffers as they were, so each case is now a run of its
   own and the four run side by side. The fifth case, without the SETTLE
   pulse, printed a figure and gated nothing, and is no longer run.

   On the split bench the fourth case at ss_cold (V2 at VDD, +10 mV at Y)
   still ended with OUT at -0.89 V, 1188 mV from its level before the
   pulse, with abstol at 1 fA (``signoff sim signoff/gebq.toml overload``
   on f3c9de6). Runs of that case's deck with the relative tolerance at
   1e-4 or 1e-5 broke off before 700 ms, and with gmin at 1e-15 OUT reached
   -4.5 MV. A copy of its run deck that wrote the waveforms showed the X
   loop in the relaxation above from 0.19 s, with SETTLE still high, and
   the jump to the false state at 0.203 s. With the hold pair the case
   reads 0.37 mV in a copy of its deck (extracted netlist edited).

Pull gate moved by a supply step with SETTLE low
   With SETTLE low each pull gate keeps its level on CB and a zero-bias
   junction alone, so a supply step moves it with the OTA output and nothing
   brings it back. The droop bench (VDD stepped over 1 ms to the far end of
   the rail's range, 30 ms after SETTLE falls) moves the X pull gate
   against VBN by +22.4 mV at tt (0.60 to 0.66 V), +32.9 mV at ss_cold
   (0.57 to 0.66 V) and -4.1 mV at ff_hot (0.66 to 0.57 V), still there
   370 ms later, which nearly doubles the buffers' current at tt
   (``signoff sim signoff/gebq.toml droop`` at each corner on 7105976). Two
   always-on holds were tried on the schematic core of 53c2779, each from a
   copy of the configuration without the drawn cell, and neither was kept,
   so the fault stands (Design review, Q17).

   - The strong hold's reference left a diode at all times, with 0.3 pA
     from a divider on VBP while SETTLE is low in place of the lift of HG.
     The step's shift fell to 0.49, 0.54 and 0.00 mV, but at ff_hot the
     lvt reference conducts more than 0.3 pA at zero bias, so HG sat
     1.2 mV below HM, the pair stayed near its SETTLE-high strength, and the
     class-AB coupling was lost in band: the range-L band-pass tone at
     100 mV read -24.5 dB THD at ff_hot against -47.4 dB on the same
     schematic core without the change (thd_bp at its 100 us step).
   - A weak hold beside the strong one, a pair of 0.42/8 with a reference
     of four 0.42/20 in series at 0.3 pA, limited to about 3 pA either
     way. The shift fell to 0.59, 1.16 and 0.05 mV, but the band-pass tone
     read -38.5 dB at ff_hot: CB swings GN by hundreds of mV on that tone,
     so the hold runs at its limit through each half-period and moves GN
     by about 20 mV against the swing (by hand, 5 pA for 12.5 ms on 3 pF). To stay clear of the tone the limit
     must stay below about 0.5 pA at ff_hot, while the sink below the
     reference loses its headroom at ss_cold, and the lvt threshold's
     spread over the corners (about 0.29 V at a fixed current) leaves no
     reference current that satisfies both.

Start-up on a false operating point at tt
   With the buffers' push and pull devices interleaved, the start-up and
   start-up_fast benches stopped at tt at their first step (timestep too
   small at 0.5 ps) in the run of every bench on 7105976. The operating
   point at time zero, with the supply at 0 V, had converged to a false
   point with the string nodes at up to 742 V and 1.2 mA through the V2
   source; a copy of the deck run under signoff's own .spiceinit gave the
   same, and without it a sane point, so the ill-conditioned point at zero
   supply (every device off, gmin at 1e-18) leaves Newton free to wander.
   Both decks now set Newton's first guess at X, A and OUT to 0 V, their
   level with the supply at 0 V, and the copy then started from a point
   with every node near 0 V.

Supply rejection
----------------

Supply rejection taken in the leakage state
   The psr bench's AC analysis linearises the channel about the operating
   point with SETTLE low, which puts each pull gate on VBN, while a SETTLE
   pulse leaves it 4.6 to 8.4 mV below. A 10 mV sine on VDD after a pulse
   read -46.24 dB in range L at 50 Hz at tt against -45.38 dB in AC, and
   -31.54 against -32.92 dB at ff_hot (``signoff sim signoff/gebq.toml psr
   psr_tran`` on 89d6dc7). The same sine from the SETTLE-low operating point
   matched the AC to 0.01 dB at ff_hot (a copy of the psr_tran deck). ngspice
   takes an AC only about a DC operating point, so the AC bench stays as it
   is, psr_tran reads two figures after a pulse at every corner, and the
   datasheet gives both.

Supply rejection transient losing its operating point
   The first psr_tran deck tightened abstol to 1e-15 with vntol, chgtol and
   reltol. In range H at ss_cold its operating point with SETTLE high then
   fell through dynamic gmin, true gmin and source stepping to a transient
   one, which left OUT 11.7 mV off VCM and the pull gates 82 mV below VBN,
   and the run read -27.9 dB (``signoff sim signoff/gebq.toml psr_tran`` on
   8a3ed64). A copy at abstol 1e-14 failed the same way. The deck now
   tightens reltol alone, to 1e-5, and the same case converged in dynamic
   gmin stepping and read -33.95 dB. At tt the two settings gave -46.26 and
   -46.24 dB in range L at 50 Hz.

Supply spine beside the Z copy's pull gate
   The psr bench read up to 10.6 dB less rejection on 7724b37 than on
   a641df8. Built at ec55386 and at c6890fb, which moved the core's port
   spines outermost and gave its MIM capacitors the narrowest top-plate
   contact, the bench read -45.73 and -43.10 dB in range L at 50 Hz at tt,
   -45.67 and -42.01 dB in range H at 50 Hz and -36.74 and -35.22 dB at 100
   Hz, and at ff_hot and 7 nA -30.88 and -30.10 dB in range L at 50 Hz and
   -33.92 and -32.69 dB in range H (``signoff sim signoff/gebq.toml psr
   --corner tt`` and ``--corner ff_hot --at iref=7n``, in worktrees of those
   commits). The spine part of c6890fb alone, in a copy of the layout
   script, read -42.93, -41.80 and -34.90 dB at tt, and the contact part
   alone -46.10, -46.20 and -37.23 dB. The spine part had put VDD's spine
   two slots from zbuf_GN, the Z copy's pull gate, which with SETTLE low
   is held only by CB and a zero-bias junction: the extracted core's
   coupling from VDD to zbuf_GN rose from 0.59 to 6.83 fF, while xbuf_GN
   kept 0.53 fF. Z is an open current output into A, so the ripple that
   this coupling puts on the pull gate goes into A as a current, which the
   X loop does not see. With that one capacitor set back to 0.59 fF in
   c6890fb's extracted core the bench read -45.11, -44.79 and -36.57 dB at
   tt, and with every coupling from VDD set back -44.94, -44.69 and -36.57
   dB. At ss_cold the figures follow the operating point more than the
   layout: ec55386 read -54.56 dB in range L at 50 Hz, as a641df8 did, and
   -57.08 and -55.49 dB with the core's devices in two other orders, and
   c6890fb -47.24 and -45.82 dB, and range H's four functions, which
   present the same small-signal circuit, differ by up to 7 dB there.

   The core's script now puts bias_n's spine between the pull gates'
   spines and the empty slot before the ports' (1fb8fea), which takes the
   coupling from VDD to zbuf_GN to 0.57 fF and gives zbuf_GN 12.7 fF more
   to bias_n, a quiet net, than xbuf_GN has. On 1fb8fea against 0caaaa7
   the bench read, in range L and H at 50 Hz and in range H at 100 Hz:
   -35.51, -47.96 and -38.04 dB against -34.15, -41.87 and -35.14 dB at
   tt, -30.77, -36.51 and -34.08 dB against -29.26, -33.95 and -31.95 dB
   at ff_hot, and -29.05, -34.66 and -32.38 dB against -27.95, -32.78 and
   -30.81 dB at ff_hot and 7 nA, and at ss_cold -36.27 and -40.51 dB
   against -35.53 and -37.15 dB in range L and H at 50 Hz (low-pass). The
   core's rows at tt moved by little (``signoff sim signoff/gebq.toml ac
   loop --corner tt``): bp_q_h 1.0755 against 1.0770, function 8.42
   against 8.51 %, loop_pm 58.69 against 58.70 degrees, loop_pm_iref 51.20
   against 51.18 and loop_pm_mismatch 36.83 against 36.79 degrees, and
   signoff/gebq_ccii.toml passed with core_lp_noise at 3.248 uV/rtHz on
   both. Range L at tt still reads 7.6 dB less rejection than on c6890fb,
   whose range L ran the full tail. Range L's own tail and the macro's top
   level lie between the two, and that difference was not traced.

Drawn string
------------

Loop operating point overflowing on the drawn strings
   With both strings drawn and extracted, the loop bench at tt stopped on
   four "Error: ... out of range for ^" lines in the body of one string
   unit (b.xr1.x140.x0.brbody), trial iterates of the plain Newton solve
   before gmin stepping completed, and signoff voids a run on any ngspice
   error. The schematic string had converged without them. The deck now
   starts its operating point from gmin stepping (option noopiter), which
   found the same point (pm_l_deg 58.254 either way) with no overflow at
   any corner (``signoff sim signoff/gebq.toml loop``).

A string one unit short passes LVS
   signoff's LVS merges series resistors and does not compare resistor
   bodies, so a string drawn with 140 units matched the 141-unit
   schematic. One unit is 0.7 % of the string, inside the 1 % resistance
   row, so the string bench now reads the count from the extracted
   string's resistance and prints no figure when it disagrees with
   benches/string_size.spice (139.98 units for that drawing). The planted
   fault tests/faults/rstring_count_short.patch covers it.

Body fringe at an isolated edge's figure
   The first perimeter netlists gave every res_xhigh_po body 55.27 aF per
   um of outline, the figure of Magic's sky130A.tech for a poly edge with
   no neighbour, 6.03 fF a string unit. On the drawn strings the function
   row then read 10.59 % at ff_hot against 10 % (6.89 % before), and the
   loop lost 4.6 degrees at tt to the nulling resistors' term. The units
   stand 0.48 um apart and the snakes' segments as close, so each body's
   fringe is mostly shielded by its neighbours. Magic's own extraction of
   the bodies drawn as plain poly (scripts/pex/bodies.tcl) gives an inner
   string unit 5.08 fF to substrate, 2.01 fF of it the area term that the
   kit's model already carries, and 1.81 fF to each neighbour: 28.14 aF/um
   of fringe on the string and 28.84 aF/um on the core's snakes. The
   perimeter script now takes that figure from the bodies' extraction of
   each drawn cell. The neighbour coupling is left out, because adjacent
   units differ by one unit's drop and the bridge it forms lies near
   240 kHz.

Drawn bank
----------

Top-plate via on the MIM contact
   The first bank drew all 81 units in one generator call and took each top
   plate up to an m5 strap by a via4 on the plate. Magic's DRC refused every
   such via ("Can't overlap those layers" and "This layer can't abut or
   partially overlap between subcells"), because the generator's m4 top
   plate lies wholly over its capm contact and Magic does not stack a via4
   on that contact. Each column is now its own generator call, 0.44 um
   further from the next, and each top plate reaches left on an m4 tongue
   to a via4 in the column gap.

Top plate counted twice by the extraction
   With the generator's full top-plate contact, Magic's netlist of the bank
   held 2.98 pF from TOP to E and 0.98 pF from TOP to BOT beside the MIM
   devices (``signoff extract signoff/gebq_cbank.toml``): the m4 top plate
   over the m3 bottom plate at 84 aF/um2, about 74 fF a unit, which the capm
   between them shields in silicon. That is 4.8 % on both groups, which
   leaves the ratio but lowers f0 by about 4.5 % at every corner and would
   take range L's f0 at ss_cold under 26 Hz. The units now take the
   generator's narrowest contact (0.32 um along the left edge), which left
   0.30 and 0.10 pF with the m5 straps over them, 0.5 % of each group. The
   core's MIM capacitors take the same contact since, which took the
   capacitance beside each Miller capacitor from 274 to 9.3 fF, beside each
   CB from 110 to 9.0 and 9.9 fF and beside each coupling unit from 85 to
   9 to 13 fF, which the wiring between the plates' nets leaves. The
   X loop's margins, which that extra Miller capacitance had flattered,
   fell by up to 1.5 degrees (``signoff sim signoff/gebq.toml loop``: at tt
   58.1, 60.5 and 50.3 degrees at 10, 7 and 13 nA against 59.2, 62.0 and
   51.0; at ss_cold 58.9, 67.9 and 50.2 against 60.1, 69.2 and 50.3).

Loop margin about a point from a transient ramp
   On the drawn strings the loop bench's operating point failed at ss_cold
   and 13 nA in range H: dynamic gmin, true gmin and source stepping each
   ran out of iterations, and ngspice took the point from a transient ramp
   and went on. That point is no DC solution (X 11 mV off OUT, which no DC
   current joins), and the margin about it read 40.4 degrees while range L
   read 50.3. With plain Newton first, the same deck overflowed in a string
   unit's body at tt and 7 nA. The deck now starts from gmin stepping with
   up to 1000 Newton iterations a step, which solved every case as a DC
   point (X equal to OUT), and the loop, noise, ac and notch benches and
   the model bench's decks refuse any run whose log shows a transient
   operating point (``ngspice::check_dc``). That check then found the same
   fallback, unseen until then, in every range-H point of the ac deck at
   ss_cold on the drawn banks, in one point of the noise bench at ss_cold
   and in the model bench's terminal deck at ss_cold. The ac and noise
   decks start the same way now; at ss_cold the ac bench then read
   f0_ratio 4.029 and resp_err_pct 7.22 against 4.019 and 7.73 about the
   ramp's points. The terminal deck still took 3 of its 5 points from the
   ramp with the same options, in 813 s at ss_cold, and with its default
   stepping it ran past 24 minutes with the same fallbacks, so it keeps the
   new options, the model bench holds only its channel decks to a DC
   solution, and the terminal deck stands in the pending list.

THD and mode benches about a point from a transient ramp
   The CI of 7801806 failed thd_gate_shift at ss_cold, 11.88 mV against
   its 10 mV. The THD bench's operating point at ss_cold had fallen through
   dynamic gmin, true gmin and source stepping, and ngspice took it from a
   transient ramp, so the gates' rest level that the row compares with was
   wherever the ramp stopped. The mode bench's point at ss_cold fell back in
   the same way, and the CI of 0dec55f shows both (its run logs). Neither
   bench was held to a DC solution. Both decks now start from gmin stepping
   with up to 1000 Newton iterations a step, which solved both at ss_cold in
   dynamic gmin stepping. ``signoff sim signoff/gebq.toml thd --corner
   ss_cold`` then read thd_gate_shift 0.191 mV, lp_thd -55.7 dB and
   tail_headroom 26 mV, and the mode bench read rng_recovery 100.17 ms. The
   THD, release, mode, kick, offset, power, relax and overload benches
   now run ``scripts/post/op_post.tcl`` after each run, so that a run of any bench that compares a node
   with its operating point fails when that point came from a ramp. That
   check then failed the offset bench at ss_cold and 13 nA in the runs at
   the ends of IREF (``signoff sim targets/gebq_long.toml ... offset
   --samples 0 --at iref=7n,13n`` on 9f3ccf1): its point with SETTLE low
   came from a ramp after 634 s. With the same start the offset deck solved
   it as a DC point in 52 s (vos_mv 0.370 mV), and at tt it took 35 s
   against 36 s, with vos_mv -0.047 against -0.044 mV at 13 nA
   (``signoff sim signoff/gebq.toml offset --corner ss_cold,tt --samples 0
   --at iref=13n``).

Supply rejection benches about a point from a transient ramp
   The psr and psr_tran benches run under ``make datasheet`` and ``make
   corners`` only, so they were left out when the benches in CI were held
   to DC solutions. Their first runs on the drawn passives (``make -j3
   datasheet SIM_CORES=3`` and ``make build/reports/corners_iref/psr.log``
   on a641df8) took four of psr's eight points at ss_cold from a transient
   ramp, and points of it at both ends of IREF at ss_cold, and psr_tran's
   range-H point at ss_cold too, where the pull gates stood 82 mV below VBN
   and the range-H figure read -22.1 dB. Both benches now run
   ``scripts/post/op_post.tcl``, and the psr deck starts from gmin stepping as
   the others do, after which it solved every point at ss_cold as a DC one
   (``signoff sim signoff/gebq.toml psr --corner ss_cold``). psr_tran's
   range-H point at ss_cold fell back to a ramp also from that start, at
   the reltol of 1e-5 that OUT's ripple of tens of uV needs, so its check
   failed and ``make datasheet`` stopped there. Copies of the deck with
   only that point lost it from gmin stepping on the default solver and
   from a plain Newton solve on KLU, and solved it from gmin stepping on
   KLU, 60 nV at OUT from the point that the default solver reached at
   1e-4. The deck now starts from gmin stepping on KLU, and ``signoff sim
   signoff/gebq.toml psr_tran --corner ss_cold`` on c5bbab7 solved both
   points as DC ones and read -46.80 dB in range L at 50 Hz and -32.60 dB
   in range H at 100 Hz. The same command at tt and ff_hot moved the
   figures by at most 0.005 dB, all of it from KLU (a copy at tt with gmin
   stepping alone stayed within 1e-4 dB of the old figures).

Strings singular to the default solver in the terminal deck
   In the model bench's terminal deck at ss_cold the default sparse solver
   reported pairs of the string's unit nodes singular at every stepping,
   and 3 of the 5 operating points came from a transient ramp, in 813 s,
   with gmin stepping at 1000 iterations a step as with the default
   stepping. The matrix holds 137 units of about 350 kohm in series between
   a 1 ohm hold and 10 kohm sources, which the solver's pivoting does not
   resolve at gmin = 1e-18. On KLU, with the same options, all five points
   converged in dynamic gmin stepping and the deck took 75 s standalone at
   ss_cold (the deck of the CI of 0dec55f run by hand in a folder of its
   own, kept out of the project); at tt KLU and the default solver gave the
   same responses within 1e-4 in the median and 0.6 % at worst, at 1 mHz
   where the admittances are near 1e-12 S. The deck runs on KLU, and the
   model bench now holds all four of its decks to a DC solution. ``signoff
   sim signoff/gebq.toml model --corner ss_cold`` then ended in 8 minutes
   with every point a DC solution, and read model_f0 0.73 % and model_hp
   1.32 %.

Drawn macro
-----------

Vias off the 0.01 um grid
   The macro script rounds every rectangle to 0.01 um, and a via centred
   on a leaf's port at x.xx5 um came out 0.25 um wide, too small for Magic
   to stream a cut. The strings' substrate taps then reached the VSS ring
   only through the substrate, which LVS accepts as a join, and the
   hierarchical extraction showed the drop as a node of its own. Every via
   is now centred on the grid before it is drawn.

Antenna ratio of RNG's column
   Magic's antenna check on the first draft of the macro, before the jumpers
   were committed, found RNG's 440 um column on
   m2 joined to the banks' switch gates alone, a ratio of 424 against 400
   on m2. Each bank's lead now meets the column through an m3 jumper, so
   the column is joined to the gates only once m3 is etched, and make
   macro fails on any violation.

Merge adjustments of the hierarchical extraction
   In Magic's hierarchical extraction of the macro the parent's own nodes
   carry its wiring's capacitance (x 33.0, a 34.3, OUT 42.5 fF to
   substrate, the same as the wiring extracted with the leaves deleted),
   and its merges carry adjustments of -29.4, -29.9 and -38.6 fF on the
   same nets, which would leave the top level at 16.1, 18.8 and 16.7 fF
   (Magic's extraction of the drawn macro in make pex, in the CI of
   48f1455). The flat macro less its leaves reads 35.8, 35.3 and 49.2 fF on
   the same extractions, and about
   87 aF/um of m3 puts the 578 um OUT track alone near 50 fF, so the
   adjustments do not describe the flat macro. The check of make pex
   leaves them out (Design review, M3).

Leaves' labels lost in the flat macro
   With gebq_channel listed in signoff/gebq.toml, a deck that called the
   channel got the flat macro, and a deck that called a leaf still got
   that leaf's own netlist (a scratch configuration with both in one deck).
   The flat macro is extracted from a flattened GDS, which keeps none of
   the leaves' labels, so the core's nets that LVS cannot tell apart (the
   input parts' B and C gates, xota_glb to xota_grc) came out as ``net_...``
   names, and the noise bench's probes of them met floating nodes ("singular
   matrix: check node xdut.xccii_xota_grb", noise at tt). The leaves stay
   listed, and the decks include the channel's copy that calls gebq_top.

Run time
--------

Model's mode record stopping at ff_hot
   In ``make -j3 datasheet SIM_CORES=3`` on a clean clone of ebf80d5 the
   Verilog-A model's mode record at ff_hot stopped at the RNG edge, with
   "Timestep too small" at 20.003 ms on vrng#branch, after the model bench
   had fitted its card on the core with its narrowest MIM contacts. Copies
   of the deck with a 100 us edge and on KLU stopped the same way (at
   20.027 and 20.003 ms). Every other record at every corner was written.
   That corner's card sets x_low at 41 mV and x_zero at 29.4 kHz, where
   tt's holds 34 uV and 1e12 Hz, so the fit, not the deck's edge, is the
   first suspect. Under the trapezoidal rule the same deck ran through at
   every corner and read OUT back within 2 mV 37.5, 50.2 and 26.0 ms after
   the change at tt, ss_cold and ff_hot, against 37.7 and 50.3 ms under
   Gear's rule at tt and ss_cold and 26.2 ms at ff_hot through a641df8's
   card, so the record now takes the trapezoidal rule (copies of the
   record's run folders, outside the project). ``make -j3 datasheet
   SIM_CORES=3`` on a clean clone of fe9ea02 then ran to its end, the
   record reading 37.6, 50.3 and 26.2 ms. Why Gear's rule stops with this
   card was not traced.

   On the split tail (ca499b8) the record under Gear's rule at ff_hot ran
   through with the model that ignored RNG, through a card fitted on that
   tree with the same x_low (41.0 mV) and an x_zero of 30.2 kHz, and read
   26.0 ms, so the old stop did not reproduce there. The model fitted per
   range then stalled under Gear's rule: past the RNG edge, at 117.7 ms
   with the channel quiet, its steps fell from 250 us to 0.4 to 1.5 us
   and took seconds each. The nodes of the channel moved by nV there, and
   the only quantities that moved were seven implicit unknowns that OpenVAF
   had added to the model, one for each ddt() whose factor depended on RNG
   through the range's parameters (a capacitance, the X inductance, a pole's
   time constant). The model that ignored RNG had none. With every such
   parameter moved inside ddt(), as a charge or a flux, or the pole's
   equation scaled to range H's constant time constant, the model has no
   implicit unknown, and the record at ff_hot runs through under Gear's rule
   in 1,866 points and reads 26.48 ms, against 26.43 ms under the trapezoidal
   rule (the mode deck alone through a card fitted per range at ff_hot).
   The record takes Gear's rule again. Through the cards that the model
   bench then fitted at each corner, the mode deck alone under Gear's rule
   ran through at every corner and read OUT back within 2 mV 37.96, 50.98 and
   26.46 ms after the change at tt, ss_cold and ff_hot, with OUT stepping by
   -0.32, -0.25 and -3.39 mV, because range L's offset differs from range
   H's (-3.04 against +0.18 mV at ff_hot in its card). The other records
   were not rerun.

One operating point for both of Tian's injections
   The loop deck takes each range and SETTLE state's margin from two AC
   analyses, one for each injection, about the same operating point, and
   ngspice solves that point again for each. In a copy of the deck at tt
   (range H), the second ac after the two sources' AC magnitudes were
   swapped by ``alter``, with no ``reset``, took 638 Newton iterations, as
   many as the first, and ``option noopac`` is ignored in a nonlinear
   circuit. ngspice's S-parameter analysis, which solves every port's
   excitation about one point, stopped with a segmentation fault at its
   first frequency in copies of the deck with the break as one port and X
   as the other, with port impedances from 1 ohm to 1e15 ohm, with the
   schematic core, and with both ports in shunt. It ran on small decks of
   the kit's devices, the string and the bank, and on the channel once
   nothing but the port reached the X buffer's output. The loop deck
   therefore still solves eight points a run.

Default solver's fill-in in the overload bench
   The overload bench runs range L on Gear's rule at abstol 1e-15. At
   ff_hot each of its four cases took about 10 minutes (41.3 in all in the
   CI of 0967869) against 3.6 at tt. On KLU the same case 1 at ff_hot took
   3.1 minutes against 17.5 on the default solver side by side on this
   machine, and read 0.1328 against 0.1304 mV. KLU gained nothing on the
   range-H tones (thd, release) or on the start-up decks, which keep the
   default solver.

Operating points solved for no figure
   The ac deck solves an operating point before each of its sweeps, 22 in
   all, and at ss_cold each needs about 18 s of dynamic gmin stepping. The
   ac bench read only the coarse sweeps of the four functions, the notch
   bench only the band-pass and the two notch loads with their fine passes,
   and the model bench's channels the four functions, yet each ran all 22.
   The deck now takes the notch bench's depth = 1 from its rows and runs 8
   points for the ac bench and the model bench and 18 for the notch bench.
   At ss_cold the ac run fell from 405 to 160 s with equal figures.

Newton iterations spent before each swing point's stepping
   The CI of 2db17e2 ended green in 49.8 minutes, of which the planted
   faults took 8.5, most of it the model fault's model bench at ss_cold
   (7.9 minutes in the benches of the same run). Its swing deck spent most
   of that on 136 DC sweep points, each of which ran out of its 400 Newton
   iterations under signoff's settings (ngbehavior=hsa) and then converged
   in dynamic gmin stepping; without those settings only 9 points stepped
   and the deck took 12 s. On KLU every stepping completes, so the 400
   iterations that guarded against the false points of the default solver
   (above, "Model's swing sweep on false points") only delay it. With 40
   a point the deck took 69 s against 175 s at ss_cold, side by side, and
   gave the same points to 16 nV at ss_cold and 23 nV at tt and ff_hot, in
   the same number of steppings (the decks of the model bench's run on
   9f3ccf1, run by hand with signoff's .spiceinit in folders kept out of the
   project). The swing deck now takes 40. With the decks of 2304f2e the whole
   model bench took 3.0, 4.0 and 4.2 minutes at tt, ss_cold and ff_hot side
   by side, and read model_f0 0.37, 0.73 and 0.14 % and model_hp 0.31, 1.32
   and 1.09 % as before (``signoff sim signoff/gebq.toml model``).

Model fit short of the push limit at ff_hot
   With the push caps on the Widlar's fold (about 7 nA at ff_hot), the
   model bench's X load sweep through 51.7 Mohm drew at most 6.4 nA from X
   and left it at its level, so the fit found no current limit and the
   model bench stopped at ff_hot ("X still holds its level at a load of
   0.0 V"), in the run of a clean clone of 9582541 and in the CI of
   0dec55f. The load sweep now runs through 17 Mohm, and the Z sweeps keep
   51.7 Mohm.

Model fault's range-H points by true gmin stepping
   In the CI of dbace6a the planted fault that undersizes the Z copy's
   Miller capacitor took 1010 s, most of it in one ngspice run, the model
   bench's channel deck on the faulty core at ss_cold. Run by hand on
   e85a423 (``signoff sim signoff/gebq.toml model --corner ss_cold`` with
   NGSPICE_RUNS=2), that deck took 939 s against 101 s on the nominal core. Each of its seven
   range-H points found a pair of R2's unit nodes singular in dynamic gmin
   stepping and completed in true gmin stepping, 1 to 4.4 minutes a point.
   The fault changes no DC element. The faulty core's extracted netlist
   holds the nominal one's devices, the Miller capacitor's size apart, in
   another order, because Magic writes them in the order of the layout, and
   the default solver's pivoting on the strings (above, "Strings singular
   to the default solver in the terminal deck") follows that order. A deck
   of range H's low-pass point alone at ss_cold fell to true gmin stepping
   on the fault's order (265 s) and on 8 of 12 random orders of the nominal
   core's devices (32 to 197 s, one of them then taking its point from a
   transient ramp), and completed in dynamic gmin stepping in 7 to 10 s on
   the nominal order and the other four. On KLU it completed in dynamic
   gmin stepping on all 14 orders, in 6 to 13 s. A first guess does not
   help: with a .nodeset on every node at KLU's point, the default solver
   still took true gmin stepping on the fault's order (52 s).

   Both channel decks of the model bench, the core's and the model's, now
   run on KLU (a021708), and the faulty core's deck at ss_cold took 132 s
   (CI run time, "The model bench on KLU"). The model's figures did not
   move, and model_f0 on the faulty core read 13.36, 12.97 and 13.98 % at
   tt, ss_cold and ff_hot against 13.36, 12.81 and 13.98 % before. On the
   nominal core model_f0 read 0.29, 0.72 and 0.18 % against 0.28, 0.70 and
   0.18 %, model_hp 0.24, 0.75 and 1.06 % against 0.26, 0.63 and 1.06 %,
   and model_range_l 0.85, 2.94 and 1.58 % against 1.02, 2.34 and 1.67 %.
   The move of model_range_l at ss_cold is the core's range-L notch, 27.58
   against 27.41 dB, and it is no more than the order of the devices gives
   on either solver. The range-L part of the same deck at ss_cold on the
   nominal order and three random ones read that notch at 27.41, 26.76,
   25.81 and 27.29 dB on the default solver and 27.58, 26.61, 26.76 and
   27.77 dB on KLU, against the model's 26.77 dB, so model_range_l at
   ss_cold would read anywhere from 0.04 to 3.75 % on the same circuit.
   The notch follows the level of A, which a deck of the notch's point
   alone puts between 284.05 and 285.19 mV in the same eight cases, at
   about 1.5 dB a millivolt, and a 0.5 mV
   step of V2 on one order moved it by 1.0 dB as well. At reltol 1e-4 two
   of three orders lost the DC point, and at abstol 1e-15 all three.
   On 1fb8fea, whose core's spines lie in another order, the model bench
   read model_range_l at ss_cold 2.99 % against its 3 %, with the core's
   notch at 27.81 dB, and the same range-L deck on the default solver read
   27.63 dB, which gives 2.38 %.

Range L's own bias
------------------

Range switches drawn at minimum length
   The range switches SWL and SWH and RNG's inverter were first drawn at
   0.42/0.15 um, then 0.42/0.3 um, and LVS of the core shorted RNG to VDD and
   to VSS (``signoff extract signoff/gebq_ccii.toml gebq_ccii`` after
   603988d). The core script lifts a one-finger device's source and drain
   to m3 from pads 0.3 um wide at the diffusion strips, which lie only
   0.24 to 0.3 um from the gate's own lift at those lengths, so the gate
   joined both. The devices are drawn at 0.42/1 um, as the settle switches,
   which puts the strips 0.65 um from the gate's lift.

Split tail in the bias row
   With MT1 to MT4 and the range switch in the OTA's bias row the core
   widened from 246.2 to 262.5 um, past the room between the banks and the
   macro's VSS ring (about 248 um), by Magic's bounding box of the core
   drawn on 603988d with the split tail. They are drawn in the row of the
   buffers' bias resistor, which the 50 um snake left half empty; the core
   is 247.1 by 443.0 um (the same box on ca499b8).

String of an even count
   The strings were first shortened from 137 to 136 units to re-centre
   range L's f0. With an even count the string's B end lies at its foot
   beside A, so the macro's tracks to R1's and R2's B ends ran about 55 um
   further: make pex read node A's top level at 39.9 fF and OUT's at 53.6
   fF against 35.3 and 49.2 before. The strings are 135 units, whose ends
   lie on opposite edges as before (A 36.0 and OUT 48.9 fF, make pex on
   b51e1bf).

Start-up in range L from a false point
   In the CI run on a clean clone of 26980ed, startup and startup_fast
   stopped at ff_hot in range L ("Timestep too small" 0.13 us and 7.3 us
   into the ramp). Their initial point, with VDD at 0 V and RNG high, had
   come from a plain Newton solve from the first guess and was false: the
   buffers' bias resistor node sat at -2.1e10 V and bias_n at -0.80 V. Range
   H's point at the same corner had needed gmin stepping and was sound. Both
   decks now take their initial point from gmin stepping (benches/dc_start),
   as the small-signal decks do, and at ff_hot startup_fast reads 101.06 ms
   in range L and 100.6 ms in range H.

Model bench on a body's infinite magnitude
   In the same CI the model bench stopped at tt on "Error: -inf out of range
   for abs" in a string unit's body, in the range-H transfer deck, a trial
   iterate that dynamic gmin stepping then recovered as it did the powers
   and differences already taken as notes. The log scan now takes an
   overflow of abs as a note on the same condition, and fails any other
   function's (tests/ngspice.test, scan-1.10 to 1.12).

Fourth-order cascade
--------------------

The runs below are ``signoff sim signoff/gebq.toml BENCH`` on the cascade's
first cut (6cd8ace and after), with the follower as the core's bias cell, OTA
and X buffer at the core's sizes and no Z copy, unless a later follower is
named.

Channel 2's wiring read as strings
   The first cascade ac deck selected each function with ``if $function =
   lp``, which ngspice's control language reads as a vector named lp, so
   every sweep ran with no AC source and wrote zeros. The deck selects the
   function by number, as the channel's ac deck does.

High-pass gain read at the sweep's top
   The channel's high-pass fit takes its gain at 10 kHz. Through the
   follower, range L's FOUT over its input read 0.150 there and range H's
   1.26, the follower's own roll-off and peaking rather than the passband,
   which put the cascade's high-pass error at 800 % in range L at tt. The
   cascade's post reads each high-pass at ten times its band-pass centre,
   the top of the response error's window (1.52 % and 3.22 % at tt).

Follower without the Z copy
   Taking the Z buffer off the OTA's output also took its Miller capacitor
   and nulling resistor, which had damped that node, and the follower's
   crossover moved past the zero of CC and RZ onto the loop's flat gain. In
   the cascade at tt FOUT peaked to 1.26 of its input at 10 kHz in range H,
   and at ss_cold in range H the start-up bench showed FOUT swinging 0.13 to
   0.40 V at about a millisecond while SETTLE was high, after which the
   cascade settled with OUT at 9 mV and FOUT at 2 mV. The design review
   measured the follower's margin at 22 to 45 degrees by function (C1, C2).
   The follower is resized before the cascade's rows enter CI.

Start-up settled on a dead state
   The cascade's start-up bench first counted a run as settled when OUT,
   FOUT and the gates stopped moving, as the channel's bench does, and so
   read 113.7 ms at ss_cold in range H for the dead state above. The bench
   now fails a segment that ends with OUT or FOUT more than 50 mV from VCM.

Start-up segment ending after the SETTLE pulse
   The first start-up segment ended at the RNG change, 10 ms after the
   SETTLE pulse had risen, so its reference levels were those of the pulse
   and the settling time read 589 ms at tt against 125 ms. The segment now
   ends where the pulse rises.

Cascade operating point at ss_cold
   At ss_cold the cascade has a second DC solution, with channel 1's OUT
   near 0.105 V, its node A at 0.135 V, FOUT at 0.108 V and the follower's
   quasi-floating gates tens of mV off their followers, which gmin
   stepping, source stepping and a transient ramp all reached from the
   channel's first guess on both solvers. The same deck with the follower's
   input on channel 1's V2 instead reached the right point, and a plain
   Newton solve from a nodeset of every named net near the right point
   converged there in 12 s, so both solutions exist. The cascade's first
   guess now names each block's OTA output, tail, bias lines, pull gates and
   gates, which brings gmin stepping to the right point in most of the
   cascade ac deck's eight points, and its decks run on KLU, on which the
   default solver's singular pivots on the strings' nodes do not stop gmin
   stepping. Two of the eight points (range H band-pass and high-pass) still
   fell to a transient ramp, and the noise deck, which must run on the
   default solver, did not finish in 30 minutes at ss_cold. Both follow the
   follower's loop, and the rows stay out of CI until it holds.

Cascade operating point by Newton from its own levels
   On the follower with its own X buffer (d5b03c6) gmin stepping still
   failed the cascade ac bench at ss_cold: lp_l, notch_l and hp_h fell from
   dynamic to true gmin stepping, and bp_h and notch_h to a transient ramp,
   whose notch point put FOUT at 0.20 of its input at 1 Hz (``signoff sim
   signoff/gebq.toml cascade_ac --corner ss_cold``, 309 s against 104 s at
   tt). A copy of the deck's bp_h point on the same options ended its ramp
   with channel 1's OUT at 82 mV and FOUT at 74 mV, near the second
   solution. Copies of the decks run by hand with signoff's settings found
   two causes. In range H each bank's node E floats between its two
   switches, both off, on about 2 fS of junction leakage, and Newton
   resolves it slowly: from a nodeset of the guess's 48 nodes at the range-H
   low-pass point, a plain Newton solve of bp_h took 4614 iterations (47 s),
   and 72 (0.9 s) with 1 fS from each E to VSS. A gmin step gets at most 100
   iterations, so the stepping failed near its end. The first guess, at tt's
   fractions of VCM, also lay far from ss_cold's levels (bias_p 0.29 V
   against 0.15 V, the gates 0.18 V against 0.10 V). A larger gmin is no
   fix: at 1e-15 the solve took 51 iterations, but one mismatch sample's
   offset read -6.09 mV against -3.97 mV, since the gates moved by 2 mV.

   The five decks now start from a plain Newton solve
   (benches/cascade_start.spice) from nodesets at each corner's and range's
   own levels (benches/cascade_guess.spice), with 1 fS from each E to VSS,
   which moves E from 0.16 to 0.10 V at ss_cold and reaches no signal node
   at DC, and up to 5000 iterations before gmin stepping. Each deck stops a
   run whose point has channel 1's OUT, FOUT or OUT more than 50 mV from
   VCM. Every point of the five benches at tt, ss_cold and ff_hot then came
   from Newton, within 10 mV of VCM at all three outputs (bc398a4, CI run
   time, "The cascade decks from Newton"). The ac bench read the same
   figures at tt (f0_l_hz 36.653, f0_ratio 4.0385, q_l 1.6049, q_h 1.6721
   against 1.6719) and at ff_hot. Near the point Newton can still creep, for
   1087 iterations on the noise deck's default solver at ss_cold and 3049 on
   offset sample 1 there, and a solve stops anywhere inside reltol: channel
   1's OUT in range L's low-pass point read 0.45 mV apart from Newton and
   from gmin stepping. A gshunt of 1e-15 instead of 1e-18 left a plain
   Newton solve unchanged to the last digit, so ngspice adds gshunt only
   while it steps gmin.

Planted fault stopped by the cascade's first guess
   In ngspice 45 a .nodeset whose value is a parameter expression and whose
   node does not exist is a syntax error that stops the run, where a plain
   number only draws a warning. The planted fault
   tests/faults/cascade_follower_on_a.patch wrote channel 1 out device by
   device, which renamed the nodes of channel 1 that the cascade's first
   guess names, so on d5b03c6 as on 0d83049 every cascade_ac run of the
   fault stopped on the guess before it simulated ("Error: .nodeset syntax
   error", ``signoff sim signoff/gebq.toml cascade_ac`` on a copy with the
   fault applied, tt). The fault's channel 1 is now a copy of the channel
   that brings A out through a 0 V source, so that every name stays, and its
   runs at tt, ss_cold and ff_hot solve all eight points by Newton and then
   fail in the post, which cannot read range L's notch through the follower
   on A. The CI of 397d0bf then failed on it: a post that gives no figure
   is an error to signoff, not a failing row, and the band-pass centre and
   Q that the faulty cascade would give still pass (39.04 Hz, Q 1.45 and
   1.51 at tt). The fault stands as a listed miss in
   targets/gebq_cascade.toml, out of CI, and CI plants channel 2's V2 left
   on VCM in the low-pass instead (tests/faults/cascade_v2_on_vcm.patch),
   which takes the cascade's input-referred noise at tt to 2.47e7 uV/rtHz
   against 5.

Follower's closed loop drooping in range H
   The class-AB follower crossed over at 5.7 to 11.4 kHz in range H on a flat
   stretch of its loop gain past the Miller zero (follow_loop at tt and
   13 nA on d5b03c6), and in the cascade at tt FOUT over channel 1's OUT read
   0.904 at 1.58 kHz and 0.870 at 2 kHz on the notch's load, 0.864 to 0.918
   at 2 kHz over the four functions (a copy of the cascade_ac deck printing
   that ratio). The class-A push carries 22 nA at tt, so its gm lies above
   the OTA's Gm, CC is 5 pF for a crossover near 10 kHz, and RZ is three
   160 um units (about 1.8/gm), which keeps the zero above the crossover. The
   same deck on eebfff5 reads 0.988 to 0.999 at 2 kHz over the four
   functions, and ``signoff sim signoff/gebq.toml cascade_ac`` reads the
   cascade's response error at 11.5 % against 18.9 % on d5b03c6, both in the
   range-H notch, where each channel reads 8.5 % alone. follow_loop reads
   62.7 and 59.6 degrees at tt, 66.1 and 62.9 at ss_cold and 61.3 and 58.9 at
   ff_hot (``--at iref=13n`` and ``iref=7n``), least in range L's band-pass,
   whose crossover rose with the smaller CC. The follower draws 91 nA at tt
   and 10 nA besides its reference, against 75 nA (block deck), and
   cascade_power reads 0.158 uW against 0.148 uW.
   Channel 1's OUT also carries the follower's input, 0.53 pF at Y on
   d5b03c6 and 0.51 pF on eebfff5 (the schematic follower alone with its
   estimated wire loads, at tt and 1 kHz), against the 0.3 pF
   of the channel's own benches. Four followers and an ideal one bound the
   row (doc/attempts, cascade_function_1 to 4): the ideal unity follower
   leaves 9.54, 8.99 and 10.45 % at tt, ss_cold and ff_hot, so the row
   stands out of reach on the channels' own range-H notch.

Follower's start-up limit cycle at ss_cold
   In the cascade's start-up bench at ss_cold in range H (d5b03c6), FOUT
   swung by up to 0.3 V at about 1 kHz for 10 to 20 ms after the supply ramp
   while SETTLE was high, and in one of two runs of the same deck this
   pumped channel 1's OUT, the 50 Mohm node under the follower's input, down
   to 49 mV, where channel 1 and FOUT stayed for the rest of the 1.03 s run.
   The follower's first X buffer was the core's class-AB stage resized, its
   pull gate GN coupled to the push gate through CB and held near VBN by the
   hold pair. CB's rest voltage is the gap between those two gate levels,
   which follow different thresholds: GN sat 0.19 V above the push gate at
   ss_cold, 0.03 V below it at tt and 0.31 V below it at ff_hot (the follower
   alone at 7 nA with SETTLE high, a block deck on d5b03c6). CB starts
   uncharged after a supply ramp, and with both gates together the buffer at
   ss_cold carried 0.27 nA against its 3.4 nA at rest. With CB replaced by a
   DC source in the same deck the X loop read -110 degrees of margin at 0 V,
   -47 at 0.1 V, +40 at 0.15 V and +71 at the rest voltage, so the loop stayed
   unstable until CB had charged. Its limit cycle swung GN with the push gate
   across the hold's own level, where the hold drives little net current, so
   CB charged at about 10 pA and FOUT swung by 0.1 V and more for 50 ms at
   7 nA. At tt CB rests near 0 V, and at ff_hot an uncharged CB biases the
   buffer above its rest current, which is why neither corner rang.

   The follower's buffer is now class A (eebfff5): three 128/4 pull devices
   in series with their gates on VBN, a 32/2 lvt push from VDD, and no CB,
   hold pair or push cap, so no bias in the buffer waits on a charge built
   after power-up. In the block deck FOUT less Y now stays within 0.5 mV of
   its 2 ms running mean from 3 ms on, at ss_cold, tt and ff_hot and at 7, 10
   and 13 nA, against 88 to 125 mV at ss_cold before. ``signoff sim
   signoff/gebq.toml cascade_startup --at rangel=R`` on eebfff5 settles in
   100.3 and 103.2 ms at ss_cold, 122.5 and 124.7 ms at tt and 100.4 and
   100.7 ms at ff_hot (rangel 0 and 1), and recovers from the RNG change in
   100.3 to 124.7 ms, with OUT and FOUT within 1 mV of VCM, except in
   range L at ff_hot, where they end 9.3 and 6.4 mV below it (the follower
   alone reads -3.5 mV there, against -2.8 mV before).

Split core for the cascade's offset
-----------------------------------

Noise deck's point from a ramp on the split core
   On the core with the buffers' push at 24/12 and the well followers at
   80/1 (37f8adc), the noise bench at ss_cold solved its first operating
   point by dynamic gmin stepping, but the second, for the gates'
   resistance probe, found a pair of R2's body nodes singular, failed
   dynamic gmin, true gmin and source stepping and was taken from a
   transient ramp, which op_post.tcl refuses. In range L every point fell
   to true gmin stepping (``signoff sim signoff/gebq.toml noise --corner
   ss_cold`` on 37f8adc). The same deck run by hand without the kit's
   spinit, which signoff loads, completed every point by dynamic gmin
   stepping, so the outcome hangs on the solver's pivoting, as the model
   bench found for the order of the core's devices.

   The noise deck now starts from a plain Newton solve from the core's own
   nodes at each corner's and range's levels (benches/core_guess.spice).
   All six points at tt, ss_cold and ff_hot then converged by Newton, in 24
   s for the bench (``signoff sim signoff/gebq.toml noise --corner
   tt,ss_cold,ff_hot`` on 5d28095), with lp_noise at 2.478, 2.686 and 3.243
   uV/rtHz against 2.480, 2.688 and 3.248 in the CI of 4774511. The
   channel's benches/first_guess.spice and benches/dc_start.spice stay as
   they were, because the model's decks include both with the Verilog-A
   view in the core's place, where a .nodeset on a core node stops ngspice.

   The low-pass THD deck met the same point on the split core: at ss_cold
   in range L it took its operating point by true gmin stepping, and its
   record then ran for more than 24 minutes against 156 s in the CI of
   4774511 (``signoff sim signoff/gebq.toml thd --corner ss_cold`` on
   37f8adc, stopped). With the same start it takes its point by Newton and
   its range-L record at ss_cold ends in about 4 minutes at -65.68 dB
   (``signoff sim signoff/gebq.toml thd --corner ss_cold --at rangel=1``
   on 1bc0e90 with the deck's start changed).

Push at four times its area for the cascade's offset
   The push MP of the X and Z buffers holds a third of the channel's offset
   variance, because its mismatch against the Z copy's push is a current
   error that reaches A through R2. At four times its area (32/16, W/L
   kept) with FX and FY at four times, the channel's offset row fell from
   8.10 to 5.91 mV, but the nominal loop fell from 60.5 to 50.1 degrees at
   tt and 7 nA and to 45.6 degrees at ff_hot and 7 nA, and its ss_cold point
   at 7 nA fell to a transient one under the loop bench's guess (copies of
   the extracted core of c44111f with the devices edited in, the loop and
   offset benches through build/cand configurations). The push gate is the
   largest load on the OTA's output, so its area lowers the X loop's second
   pole. The push is built at 2.25 times its area (24/12), which keeps 49.7
   degrees on the same copies, and FX and FY at four times, which cost about
   a degree.

Drawn follower's loop bench on a false operating point at ss_cold
   With the drawn follower's Y given the lowest track of each channel
   (4a8456b), ``signoff run signoff/gebq_follow.toml`` stopped at ss_cold and
   13 nA in the notch state of range H, where follow_loop read a loop gain of
   -182.7 dB at 1 Hz, its guard against a false operating point. The same
   bench had read 63.77 degrees there on the drawing before that change, which
   moved only wiring capacitance, so the deck's DC solve depends on the
   follower's parasitics there. The follower was then redrawn for its own
   bias and OTA leaves at three times the width (a1096ba).

   On that drawing and the redrawn core (push MP 24/12, FX and FY 80/1,
   c98d829) the row stopped the same way at ss_cold and 7 nA in state nt_l
   (range L, notch load, SETTLE low): dynamic and true gmin stepping and
   source stepping failed ("singular matrix: check node
   xdut.xccii.xbias_nb1"), ngspice took the point from a transient ramp, and
   the guard read -27.63 dB at 1 Hz. Every point of the deck came from gmin
   stepping (benches/dc_start.spice) from a guess at X, A, OUT, FOUT and Y
   alone, which leaves the bias lines, tails and quasi-floating gates of
   channel 2's core and of the follower to the stepping. The state fails on
   its own, not through the states solved before it by alter: a copy of the
   deck that solved nt_l alone read the same -27.63 dB, and a copy that solved
   every state by op ended nt_l's ramp with FOUT at 0.195 V, channel 2's X at
   0.106 V and A at 8 mV against VCM at 0.285 V. The stepping was weak
   elsewhere too: at ff_hot dynamic gmin stepping failed in two or three
   states a run and fell to true gmin stepping (singular at
   xfollow.xota_pd). The two copies ran by hand under signoff's .spiceinit;
   without its ngbehavior=hsa the same nt_l reached its point by dynamic gmin
   stepping, so a copy run without it does not show the failure.

   The deck now solves each state by a plain Newton solve from nodesets at
   each corner's own levels of channel 2's core and the follower, as the
   cascade's decks do (benches/follow_start.spice in place of
   benches/dc_start.spice): fractions of VCM from the deck's own stepped
   points, one per corner, the tails at the mean of their two ranges since
   the deck sets the range by alter, a 1e15 ohm shunt from each of channel
   2's bank nodes E to VSS, and up to 5000 iterations before gmin stepping.
   Every state at tt, ss_cold and ff_hot and at 7 and 13 nA then converged by
   Newton in 27 to 92 iterations, and the range-H states at ss_cold took 83
   to 955 without the shunts. At each net that the copies printed, the
   Newton points lie within 0.92 mV of the stepped ones at ss_cold and
   0.07 mV at tt and ff_hot, and each state's margin within 0.04 degrees of
   c98d829's run wherever that run had one. The deck keeps its guard against
   a false point and its one S-parameter sweep a state.
   ``signoff run signoff/gebq_follow.toml -j 2`` ended SIGNOFF PASS in
   193 s, its spec in 179 s, with no point from gmin stepping or a ramp in any
   of the six runs; follow_loop.pm_deg read 66.44 and 70.50 degrees at tt (7
   and 13 nA), 68.05 and 72.13 at ss_cold and 66.89 and 70.50 at ff_hot, each
   on range L's band-pass load. A run took 40 to 61 s against 94 to 238 s
   from gmin stepping (c98d829's run at -j 3, whose ss_cold and 7 nA run
   stopped after 10 of its 16 states), and ``signoff sim signoff/gebq.toml
   follow_loop`` for the cascade's row took 160 s at -j 2 with the same
   figures.

Follower's input capacitance from its coupling capacitors' bottom plates
   On the drawn follower at three times the core's widths (c98d829), Y read
   720.1 fF in Magic's extraction (build/pex/gebq_follow.spice), 453.4 fF of
   it to VSS, most of that the m3 bottom plates of C1A, C1B and C1C, which
   the OTA's schematic put on Y with the top plate on the gate, as in the
   core. ``signoff sim signoff/gebq.toml cascade_ac --corner
   tt,ss_cold,ff_hot`` read the cascade's response error at 16.72, 15.98 and
   18.45 % there, set by the range-H notch at every corner.

   The follower's coupling capacitors now have their bottom plates on the
   gates and their top plates on Y and XS, in the schematic and in the
   drawing alike (046633e). Y then reads 493.2 fF, 231.5 fF of it to VSS,
   and the gates gain 139.2, 48.4 and 47.6 fF (GLA to GLC) and 128.1, 51.8
   and 48.4 fF (GRA to GRC). The same run reads 16.69, 15.96 and 18.40 %, so
   the error moved by less than 0.05 points. The gates follow Y through the
   coupling capacitors, which are 17 to 34 times each gate's extracted
   capacitance, so Y still carries about 0.9 of a plate's capacitance to
   ground on the gate side. By that estimate the flip took about 20 fF off
   Y's load, not 220 fF, while it cost part A's coupling about one point
   (0.96 to 0.95, estimated from the same extraction), so it is not kept:
   the plates are back on Y as in the core. The row's gap to the one-times
   follower lies in the follower's threefold input, its pair's n-well and
   FY's gate on Y (design review, "Offset split and the drawn follower",
   D2).
