Design review
=============

The plan was reviewed before any design work, from the specification and the
plan alone. Concrete cases were worked by hand, with device operating points
supplied, and no circuit was simulated. Each finding is
listed with the fix that the plan now carries and the run that covers it. A run
marked pending in ``signoff/pending`` does not yet meet its row. Where a
finding's figures name no run, git log of this file gives the commit that
recorded them.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - SETTLE released 1 ms after the ramp: in range L at ss_cold the wells
       still have 0.2 V to rise, the gates follow by the coupling ratio, and
       only the pseudo-resistor's 0.3 pA can bring them back, so the pair's
       source would need 0.59 V on a 0.57 V rail.
     - serious
     - SETTLE is held high during the ramp and for at least 100 ms after it.
     - ``startup`` row at every corner; the bench drives that sequence and
       prints the gate residue
   * - R2
     - An RNG change, a function change or an overload steps A and OUT by
       0.16 to 0.18 V, and the gates return offset by about 35 mV, which
       bleeds off in a second or more.
     - serious
     - A SETTLE pulse of at least 100 ms around every RNG change, function
       change and overload, given in the port table.
     - project row ``rng_recovery`` on the ``mode`` bench
   * - R3
     - In range L with the bottom plate at mid-rail, an nfet T switch gated at
       0.57 V has 0.19 V of drive at the signal peak and opens, so the
       extension drops out each positive half cycle.
     - serious
     - RNG and SETTLE are 1.8 V CMOS inputs (corner parameter vctl), which
       gives every switch at least 1.1 V of drive.
     - ``ac`` bench (band-pass and notch in range L) and the range-L band-pass
       tone of the ``thd_bp`` bench
   * - R4
     - Node E of each extension and the switch junctions hang on OUT and A in
       range H, and the ratio falls to 3.79 at ff_hot.
     - serious
     - Each extension is 60 pF plus three times its top node's uncancelled
       parasitic; the wire loads include the MIM bottom plate; the X and Y
       halves of the core are symmetric.
     - ``f0_ratio`` row at every corner
   * - R5
     - At 1 to 2 nA the buffers' gm is at or below the OTA's Gm, so the Miller
       zero sits in the right half plane and the margin is -35 to +2 degrees.
     - serious
     - A nulling resistor in series with each Miller capacitor (both buffers),
       and unity gain at 3 to 5 kHz with its f0 shift centred out.
     - ``loop_pm`` row at every corner in both ranges
   * - R6
     - R1 and the OTA reach the input through 1 + j f/f0 (1.40 at 100 Hz,
       range H, ss_cold), which puts the total at 4.9 to 5.5 uV/rtHz.
     - serious
     - Noise budget recomputed at ss_cold with the noise gain.
     - ``lp_noise`` row at every corner, with the string noise shown present
   * - R7
     - Node E rectifies in range H: its diffusion leakage at ff_hot flows
       with E swinging 3.5 Vt and gives a THD of -36 to -44 dB, worse still in
       the first 0.15 to 0.5 s of a transient.
     - serious
     - A narrow switch with E only on a shared inner drain (1 pA or less at
       ff_hot); the ``thd`` bench runs 1.4 s before its measured periods.
     - ``lp_thd`` row at every corner
   * - R8
     - The kit's res_xhigh_po body is behavioural in ngspice: it keeps one
       value at 0, 27 and 70 C and makes no thermal noise.
     - serious
     - ``gebq_rstring`` restores the kit's tc1, tc2 and the body's thermal
       noise for simulation.
     - project rows ``string_r_0c``, ``string_r_70c`` and ``string_noise`` on
       the ``string`` bench
   * - R9
     - The pair's source follows the input common mode, so at ss_cold a
       115 mV well swing takes the tail out of saturation at each positive
       peak.
     - serious
     - The headroom rule holds at the positive peak, with short-channel
       input parts.
     - ``lp_thd`` row at ss_cold; the ``thd`` bench prints the tail's least
       source-drain voltage
   * - m1
     - The typical f0 window is 35.8 to 36.9 Hz once each corner's own tc1
       and the cap edge term are used.
     - minor
     - Range L is centred at 36.4 Hz with every parasitic included; MIM units
       are 30 um or more a side.
     - ``bp_f0_l`` row at every corner
   * - m2
     - The X output resistance adds to R1.
     - minor
     - 0.4 Mohm or less at ff_hot.
     - ``bp_f0_l`` and ``f0_ratio`` rows
   * - m3
     - Two harmonic budgets of -50 dB add to -44 dB in phase, missing the
       stretch row.
     - minor
     - -52 dB for the core and -55 dB for the passives.
     - ``thd_stretch`` row (printed, not gating)
   * - m4
     - A 30-sample sigma scatters by about 13 %, so a design on budget fails
       about one seed in sixteen.
     - minor
     - The offset budget leaves that room; the input parts share their
       sources.
     - ``offset`` row, 30 samples at tt
   * - m5
     - In range H the switch's own leakage sets node E's isolation, which
       costs Q_H about 0.8 %.
     - minor
     - None needed once R7's bound holds.
     - ``bp_q_h`` row

Review of the amended blocks
----------------------------

The first cut changed the plan's blocks. The input parts moved to
L = 0.2 um, the OTA recycles parts B and C into the other side's A node, the
buffers run at 1.5 nA with a QFG class-AB pull half, a 3 nA push cap was
added to both buffers, and the loop bench holds Y at VCM. The amendment was
reviewed apart from the design, from the specification, the plan and the
amendment alone. Cases were worked by hand and with small device-level
ngspice decks, and the channel was not simulated. The findings and their
status follow. The figures in the fix and covered-by columns are from
``signoff run signoff/gebq.toml`` on the schematic, except that GN's level
is an operating point of the offset bench with no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - F1
     - Input-pair headroom: at ss_cold a part's source sits at 0.426 V and
       follows a +115 mV well peak to 0.537 V, leaving the tail 33 mV, and the
       tail falls from 2.83 to 1.95 nA. At ff_hot a part has 72 mV across it
       at rest. No L fixes this while the gates rest at VSS.
     - serious
     - Partly closed. The gates now rest at a follower of their own well and
       the parts run at L = 0.18 um, which keeps the parts 0.17 to 0.25 V
       above the drain diodes. The tail is left 24 mV at the positive peak at
       ss_cold and 85 mV at tt (thd bench on the extracted core), under the
       0.1 V budget, because giving the
       tail its budget crushed the parts and cost 40 dB of THD (Design failures,
       "Parts crushed at the negative peak").
     - ``tail_headroom`` row (pending), ``lp_thd`` at every corner
   * - F2
     - The input-gate pseudo-resistor conducts one way more than the other,
       so a 104 mV tone at ff_hot lifts the gates by 57 mV within a second,
       and it is 23 Gohm at ff_hot against the plan's 100 Gohm.
     - serious
     - Fixed. Each gate returns through two pfet_01v8 halves in anti-series,
       gates and wells on their middle node, to a follower of its own well,
       so the element is symmetric and sees only about 15 mV of the tone.
       At L = 0.15 um it is 0.19 Gohm at ff_hot, far under the plan's
       100 Gohm, which the follower makes harmless for the high-pass corner
       (see A4); its noise is restored in the noise bench.
     - ``thd_gate_shift`` and ``thd_gate_drift`` rows, ``lp_thd``
   * - F3
     - The class-AB pull gate's pseudo-resistor at Vgs = 0 is 65 to 73 Mohm at
       ff_hot, which puts the coupling corner at 2.8 kHz, so the pull half is
       a fixed current in band and clips the range-L band-pass near f0.
     - serious
     - Fixed. The pseudo-resistor's gate is now driven by an inverter of
       SETTLE: VSS while SETTLE is high (reset), VDD otherwise, which leaves it
       deeply off, and no n+ diffusion is on GN. GN sits exactly on VBN at tt.
     - ``thd_bp`` bench (range-L band-pass tone) and ``ac`` at ff_hot
   * - F4
     - That same device's thermal noise at tt (12.8 Gohm, corner 14.5 Hz)
       puts 2.1 uV/rtHz on GN at 100 Hz, which is 5.5 uV/rtHz at the input
       through both pull halves and R2, and ngspice reports only part of it
       (18 uV rms on GN against the 69 uV of kT/C).
     - serious
     - Fixed with F3 for the pull gate. The input-gate pseudo-resistors' noise
       is restored in the noise bench (C5).
     - ``lp_noise`` row; ``pr_noise`` row
   * - F5
     - Offset: the DC transconductance is bulk-only (11.2 nS against 47.8 nS
       at AC), so mismatch is amplified about 4.3 times; sigma is 14.5 mV at
       tt from the OTA and 4.9 mV from the Z current error.
     - serious
     - Fixed. The gates' DC now follows their well, so the pair has its full
       transconductance at DC, and the parts, mirrors and buffers were sized
       by area (C6).
     - ``offset`` row, 30 samples at tt
   * - F6
     - The plan's loop rule (buffer gm above 1.73 (Gm + 4 pi fu C_X)) fails
       at every corner: buffer gm is 39 to 51 nS against 73 to 89 nS needed,
       and both Miller capacitors load the OTA output.
     - serious
     - The rule is not met. The margin is shown directly by the loop bench
       instead: 56 degrees at tt, 60 at ss_cold and 70 at ff_hot.
     - ``loop_pm`` row at every corner
   * - F7
     - At ff_hot the push device needs only 27 mV of gate drive, so the OTA
       output sits 46 mV under VDD and its sourcing mirror is in triode.
     - minor
     - Fixed. The push device is now pfet_01v8_lvt at W/L = 2, so the OTA
       output sits 0.55 V at ff_hot and 0.08 V at ss_cold (operating point).
     - ``ac`` and ``loop`` rows at ff_hot
   * - F8
     - The push cap does not track R2: the range-L band-pass at ff_hot needs
       2.4 to 2.8 nA of the 3 nA cap.
     - minor
     - Open. The push cap must stay under the 4.5 nA that R2 can draw at
       ss_cold, so the range-L band-pass tone at 100 mV still clips the push
       half (printed, no row, as the specification binds only the low-pass
       THD). At steps that resolve it the clipping is worse than the 100 us
       records show: at tt, at every positive peak from 50 ms on, the OTA output
       falls to 10 mV and X runs 0.11 V above A, in runs at 5 us with both
       integration rules (Design failures, "Push half of X clipping on the
       range-L band-pass tone").
     - ``thd_bp`` and ``release`` range-L band-pass figures, with the swing
       of A and the lead of X over A printed
   * - F9
     - f0 of 34.7 Hz at tt is below the 35.8 to 36.9 Hz window, so ss_cold
       would fall under 26 Hz.
     - minor
     - Fixed. The strings are 141 units (51.7 Mohm at tt), which puts range L
       at 36.5 Hz at tt.
     - ``bp_f0_l`` row at every corner
   * - F10
     - With Y tied to Z the X-loop return ratio has a right-half-plane pole
       from the Z-Y loop, and a held Y changes the margin by only a few
       degrees at crossover.
     - minor
     - None needed. The loop bench keeps Y held and uses the real strings
       at every corner.
     - ``loop_pm`` row

Review of the first cut
-----------------------

The landed first cut was read as a designer reads it at review, and each case
below was measured on it with short decks, one corner each. Each now has a
bench of the project's own.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - C1
     - A 100 mV, 40 Hz low-pass tone at ff_hot lifts the input gates by 55 to
       68 mV within a second, because the cut-off nfet holding each gate at
       VSS conducts far more below VSS than above it; THD falls to -18 dB.
     - serious
     - Each gate returns through a symmetric pseudo-resistor to a follower of
       its own well, and no junction on a gate forward-biases. The thd bench
       starts from the operating point, which is the rest level, and prints
       the gates' shift and drift over its measured periods.
     - ``lp_thd``, ``thd_gate_shift`` and ``thd_gate_drift`` at every corner
   * - C2
     - SETTLE released at the negative peak of a 100 mV tone leaves the gates
       0.10 V high at ss_cold and THD at -38 dB.
     - serious
     - The gates are reset to their follower, which carries the signal, so a
       release stores only the follower's shortfall (A5). The port table
       still asks for the inputs at VCM when SETTLE falls.
     - ``release_thd`` row on the release bench
   * - C3
     - An overload with SETTLE low leaves OUT 5 to 13 mV off; no bench showed
       the SETTLE pulse's recovery or a latch at a rail.
     - serious
     - The overload bench drives V2 to each rail for 100 ms inside the port
       table's pulse, with 10 mV either way in series with Y. It printed
       the residue without the pulse too until it was split into one run a
       case, and that case is no longer run (Design failures, "Overload run
       on a false state").
     - ``overload_recovery`` row
   * - C4
     - A 10 us supply ramp at ff_hot stops ngspice at 1.7 ms.
     - serious
     - The stop lies in the simulator (Design failures, "Start-up from zero
       initial conditions"). Ramps of 1 ms and 50 ms are the startup row; the
       10 us ramp has its own row.
     - ``startup`` and ``startup_fast`` rows
   * - C5
     - BSIM4 gives a cut-off nfet at zero drain-source voltage 0.26 to 4 % of
       its thermal noise, so the noise row leaves out the input
       pseudo-resistors.
     - serious
     - The noise bench measures each gate's resistance to its follower and
       adds a noisy resistor of that value in parallel with a noiseless
       negative copy, less the share that the kit already gives.
     - ``lp_noise``; ``pr_noise`` on its own bench
   * - C6
     - Offset 46.5 mV as mean plus 3 sigma (sigma 13.7 mV).
     - serious
     - The DC gain is restored (F5) and each group is sized by area; with
       its mismatch alone the OTA gave 3.4 mV sigma and the buffers 1.9 mV
       in an intermediate sizing, and gmin had to come down (A1).
     - ``offset`` row
   * - C7
     - Range-L f0 keeps 1.5 % of margin at ss_cold and 4.0 % at ff_hot.
     - minor
     - Not re-centred. With the new X loop both corners keep about the same
       margin, 1.6 % at ss_cold and 1.7 % at ff_hot (26.42 and 53.10 Hz,
       ac bench at each corner on the extracted core).
     - ``bp_f0_l`` row
   * - C8
     - In range H node E's level is set by ngspice's default gmin.
     - serious
     - Every bench sets gmin to 1e-18, far below the kit's leakage.
     - ``f0_ratio``, ``bp_q_h``, ``lp_thd``
   * - C9
     - Each leaf schematic is a grid of devices joined by labels.
     - minor
     - Not built yet; the schematics are redrawn with the datasheet.
     - listed in signoff/pending

Second review of the plan
-------------------------

Four cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - case
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - An OTA offset with the LNA saturated low could latch A and X at VSS
       through the Y-Z positive feedback, and SETTLE clamps only the gates.
     - serious
     - No latch was found. The SETTLE switches now reset the gates to a
       follower of each well, so the OTA works during the pulse, and the push
       cap limits what Z can hold against R2.
     - ``overload_recovery`` with -10 and +10 mV at Y, both rails
   * - 2
     - Releasing SETTLE with a signal present stores it on the gates.
     - serious
     - The gates return to a follower of their well (C2, A5).
     - ``release_thd``
   * - 3
     - A sustained tone is rectified by the pseudo-resistors and uses up the
       headroom.
     - serious
     - As C1.
     - ``thd_gate_shift``, ``thd_gate_drift``
   * - 4
     - The THD and noise rows could pass on the schematic core.
     - serious
     - The core is drawn, and gebq_ccii is a listed leaf with its layout in
       signoff/gebq.toml, so every bench of the channel simulates it
       extracted; signoff/gebq_ccii.toml holds the core's own noise row.
     - ``lp_thd``, ``lp_noise``, ``core_lp_noise``

Review of the corner-closure amendment
--------------------------------------

The amendment (gates referred to a follower of their well, the symmetric
pseudo-resistor, and the sizes for corners and mismatch) was given with the
specification and the plan to a reviewer who had no part in it, who checked
it with device decks of their own.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - A1
     - The gates' rest levels came from gmin: with the default 1 pS a lone
       gate sat 79 to 92 mV below its follower at ss_cold and tt, and 1 mV
       below it with gmin at 1e-21.
     - serious
     - gmin is 1e-18 in every bench, and the headroom and THD were measured
       again at that level.
     - every bench
   * - A2
     - The offset sat on its limit (0.52 mV plus 3 times 3.83 mV), mostly from
       the pseudo-resistors' spread under gmin.
     - serious
     - Fixed by A1 and by matched lengths in the buffers.
     - ``offset`` row
   * - A3
     - An overload to VSS without SETTLE leaves the gates 100 mV high for
       minutes at ss_cold, because the follower clips at VSS.
     - serious
     - The port table's SETTLE pulse around every overload is required; the
       overload bench shows recovery with it and prints the residue without.
     - ``overload_recovery``
   * - A4
     - The pseudo-resistor is 13.7 Gohm at ff_hot against the plan's
       100 Gohm (0.19 Gohm in the final sizing, which start-up at tt needs).
     - minor
     - The budget line no longer holds, and need not: the gate's DC comes
       from the follower, so the high-pass corner does not shape the band.
       Its noise is in the noise row.
     - ``lp_noise`` at ff_hot
   * - A5
     - A release still stores 8 to 14 % of the input, because the follower's
       gain is 0.81 to 0.82.
     - minor
     - The port table keeps the rule that the inputs sit at VCM when SETTLE
       falls.
     - ``release_thd``

Review of the release candidate
-------------------------------

The landed channel, with every binding row met on the extracted core, was
read as a designer reads it at review: the netlists, the string
restoration, the long benches and waveforms of decks kept apart from the
project, each run on the extracted core at one corner. E1, E3, P1 and P5
below were taken first, because every transient figure above 25 C rested
on them. Each case was reproduced with a bench of the project's before the
fix (Design failures, "Growing mode under a sustained tone at ff_hot"). E4, E5
and E7 concern the datasheet and the flow rather than the circuit, and were
taken last, at the release.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - At ff_hot a 100 mV low-pass tone in range H, with ngspice's default
       integration at a 100 us step, runs clean for 0.5 s, then OUT, X, A
       and the gates rise together until OUT sits at VDD, fall back at
       0.92 s, and the cycle repeats; the period ending at 1.0 s reads
       -5.4 dB. The quiet channel breaks into bursts at X. At 20 ns steps
       X leaves its operating point at once and OUT reaches -159 kV; at tt
       such a run stops at 4 us. The cause is the string restoration's
       negative series resistor (E3), whose pole near +1/(75 ns) the
       trapezoidal rule grows one e-fold every h^2/(4 tau).
     - serious
     - The restoration is passive at every temperature (E3). The kick
       bench runs the quiet channel from its operating point at 20 ns
       steps for 300 us in both ranges; the thd bench runs 1.5 s with the
       default rule and measures its last four periods.
     - ``kick_return`` at every corner in both ranges; ``lp_thd``,
       ``thd_gate_shift``, ``thd_gate_drift`` on the 1.5 s record, with
       the THD of the windows ending at 0.5 and 1.0 s and the gates' and
       pull gates' drift printed
   * - E3
     - The 10 us supply ramp at ff_hot never completes, and in CI its run
       waits out signoff's time-out. The restoration's two copies add a
       net negative resistor (-4.4 Mohm at 70 C) between capacitances. The
       passive form tried earlier lost the noise bench's operating points
       at ss_cold.
     - serious
     - A positive series resistor and shunt whose models carry the kit's
       temperature terms, and a noise injector with no conductance. The
       earlier form's failure came from its behavioural elements (Design
       failures, "Shunt restoration losing the noise bench's operating
       points at ss_cold").
     - ``startup_fast_ramp`` at every corner; ``string_r_0c``,
       ``string_r_70c``, ``string_noise``; ``lp_noise``
   * - P1
     - E1 appears only above 25 C and grows sooner at a finer step, which
       is the trapezoidal rule acting on a pole in the right half-plane. A
       fix in the circuit or a change to Gear would have worked round a
       simulation-only element, and Gear damps a real mode too.
     - serious
     - The restoration was fixed first, then E1's cases were rerun at the
       default integration. Every long bench states its integration and
       maximum step, and why.
     - ``kick_return``; the tone at ff_hot over 1.5 s (thd bench) and
       the quiet channel for 1 s at ff_hot, both at a 100 us step
   * - P5
     - About 12 s of channel time a corner at 5 to 7 core-minutes a
       simulated second puts CI above 20 minutes however it is split, and
       a coarser step hides growing modes.
     - minor
     - Each bench's run time at each corner and the total core-minutes
       are recorded in the README from the CI run. No step was made
       coarser, and a quiet bench of 1.5 s was left out in favour of the
       kick bench.
     - the README's run-time table
   * - E4
     - The datasheet's low-pass THD against amplitude came from the
       Verilog-A model, which is linear inside its limits (-95 dB at
       100 mV, where the core reads -70 dB), so the curve said nothing
       about the circuit.
     - serious
     - The datasheet's THD plot is now the extracted core's, from a sweep of
       the thd testbench itself at ten inputs from 10 to 300 mV peak at
       every corner, measured as lp_thd is and run by ``make datasheet``
       (``make thd-sweep-lp``). THD reaches -40 dB at 182.3 mV at tt,
       144.1 mV at ss_cold and 232.2 mV at ff_hot (``make datasheet`` on
       a fresh clone of ff06f6b, strings and banks as schematics), and at
       182.5, 142.6 and 235.7 mV on the drawn passives (``make -j3
       datasheet SIM_CORES=3`` on a641df8), so about 143 mV is the
       largest low-pass input that holds -40 dB at every corner. The
       model's curve is left out (datasheet, "Low-pass THD against input
       level").
     - ``make datasheet`` (the sweep's runs and plot); ``lp_thd`` at
       100 mV in CI
   * - E5
     - tail_headroom's out_of_reach entries were sentences where signoff
       expects the records of the attempts, so ``signoff run --release``
       could not pass.
     - serious
     - Each attempt is a committed record (doc/attempts/tail_headroom_1 to
       _3), named in the row's out_of_reach, as the notch row's were.
       ``make test`` now judges both configurations against the release
       bars. In CI on 0967869 gebq ends SIGNOFF OPEN with only
       tail_headroom and notch_depth open, each out of reach with its three
       records, and gebq_ccii SIGNOFF PASS.
     - ``signoff run --release`` on both configurations, in CI
   * - E7
     - CI took 50 minutes, and .ci/run printed the last configuration's
       verdict (SIGNOFF PASS gebq_ccii) as CI's while gebq was OPEN.
     - serious
     - signoff starts the benches in the order of the first row that reads
       each, so the rows of the longest benches (thd_bp, release, overload,
       relax, the notch samples, kick) now come first in signoff/gebq.toml
       and the short benches fill the cores at the end. The overload and
       relax cases and the kick bench's two ranges already run as separate
       runs (the rows' at lists), and the offset and notch samples one a
       run. No run was shortened and no step made coarser. .ci/run prints
       each configuration's own verdict and wall time. CI on a clean clone
       of 0967869 took 73.6 minutes, and its benches 60.3 minutes for
       475.8 core-minutes, at the bound that 8 cores set. 30 minutes would
       take half the core-minutes, so the aim is not reached.
     - CI's wall time and each bench's run times in the README, with the
       run

Review of the X loop on the kit's real resistors
------------------------------------------------

The release candidate's review and the review of the passive restoration
found the X loop's weaknesses: its margin with SETTLE high, the notch's
depth, the nulling resistors' lost temperature terms and the push's
capacity on the band-pass tone. The plan for them was reviewed before it
was built, first as a plan of work from the specification, the plan, the
locked corners and the netlists (P2 to P4, Q1 to Q5), then as a plan of
the change from the specification and the plan alone (Q6 to Q16). The
changes made after that review, the Widlar bias and the replica-driven
reset (Q17 to Q23), and the two-part notch lead (Q30 to Q34), were each
reviewed in the same way before they were kept. Every review was worked by
hand, and nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E8
     - The nulling resistors of both buffers (26.5 Mohm of res_xhigh_po)
       kept their 25 C value, because ngspice drops the kit body's tc1 and
       tc2 and the string restoration covered only the strings. With every
       res_xhigh_po at the kit's terms the loop margin was 39.3 degrees at
       ff_hot and 44.3 at ss_cold.
     - serious
     - Every deck, and every deck that a script composes, includes
       benches/kit_terms.spice, which redefines the kit's sheet parameter
       as the corner's xhigh_po_rs with the kit's GAUSS term. The
       string's series and shunt are gone.
     - tcltest kit-1.1 to kit-1.4; ``string_r``; ``loop_pm``
   * - Q2
     - The string rows took the kit's equation from the same redefined
       parameter, so a lost redefinition read 0 % while the string sat
       11 % high at ff_hot, and a test that only looked for the include
       passed a plain redefinition.
     - serious
     - ``string_r`` takes its expected body from the corner's xhigh_po_rs
       (a lost redefinition reads +10.95 % at ff_hot). The tcltest checks
       the GAUSS term against the kit's own line, the model bench's and
       the records' composed decks, and the locked sheets against the
       kit's nominal sheets and terms.
     - ``string_r``; tcltest kit-1.2, kit-1.3, kit-1.4, kit-2.1
   * - Q3
     - The noise injector kept its model's tc1 and tc2, so with its body
       on the corrected sheet it would count the temperature twice
       (+10.5 % at ff_hot, -6.5 % at ss_cold).
     - serious
     - The injector's model carries no temperature terms.
     - ``string_noise``
   * - Q15
     - 3 x 1200 um of 0.35 um poly at 1990 ohm/sq would be 20.5 Mohm, not
       the 26.5 Mohm given.
     - minor
     - The kit's effective width of the 0p35 device is 0.27 um
       (0.35 - 0.056 + 2 polycd - 0.0672 x 0.34), which gives the
       26.5 Mohm that the string bench's equation and ngspice read.
     - ``string_r``
   * - E2
     - With SETTLE high the pull gate's reset switch (pfet_01v8_lvt 0.42/8
       from GN to VBN) shorted the class-AB coupling capacitor at the
       loop's frequencies: 8.2 degrees at ff_hot (3.1 with the kit's
       terms), a ring near 1 kHz with a Q near 7 through every SETTLE
       pulse.
     - serious
     - The reset switch's gate sits at HREF, the level of a diode-connected
       replica fed by 0.1 to 0.25 nA, so it conducts about 6 nS, far below
       CB's admittance at the crossover, and GN still rests at VBN.
     - ``loop_pm_settle`` (both ranges, every corner)
   * - Q1
     - A triode-MOS nulling element cannot track the buffer's gm on this
       rail (its resistance moves 29 to 70 times over a half-cycle).
     - serious
     - The nulling resistor stays poly, and the buffers' current now
       follows a resistor of the same poly (Q8, Q9).
     - ``loop_pm``
   * - Q5, P2
     - Cutting the loop's lag about three times with bandwidth triples the
       Z copy's DC error (about 14 mV at 3 sigma against 12) and raises
       the Z noise by the square root of 3.
     - serious
     - No bandwidth was bought for the notch. The buffers carry about
       1.4 nA at tt as before, the offset reads 7.71 mV and the noise 2.49
       to 3.24 uV/rtHz on the redesigned loop.
     - ``offset``; ``lp_noise``
   * - Q8, Q9
     - The margin rested on the nulling zero cancelling the buffer's output
       pole, inside a window about 10 % wide (the OTA's Gm is about 390 nS
       against 60 nS for the buffer), while the nulling resistor times the
       buffer's gm spreads 2 to 1 over the corners and the resistor's own
       pole at the drive node sits near the crossover.
     - serious
     - The buffers are biased from a Widlar branch in gebq_bias whose
       source resistor is the nulling resistor's poly, so their gm goes as
       1/R and R gm spreads 1.23 to 1; the push is 16/8 (was 32/16), which
       lifts the second pole. Margins 65.0, 58.9 and 60.2 degrees (tt,
       ss_cold, ff_hot) in use, 74.4, 66.9 and 73.8 with SETTLE high.
     - ``loop_pm``; ``loop_pm_settle``
   * - Q11
     - The push cap degenerates the push's gm (1.59 at 1.3 nA of a 3 nA
       cap) and couples the cap to the loop's centring.
     - minor
     - The cap is 5 nA, fixed before the loop was centred.
     - ``loop_pm``
   * - E9, Q10
     - The range-L band-pass tone at 100 mV clipped the X push at every
       positive peak at tt, because C1's current exceeded the 3 nA cap.
       The band-pass swing at A is 1.4 times the input near f0 and is
       common mode at the pair, so at ss_cold the input pair's headroom,
       not the push, bounds the band-pass input.
     - serious
     - The cap is 5 nA against a peak demand of 1.6 to 2.1 nA, and at
       100 mV X leads A by 1.5 to 2.1 mV at the three corners, so the push
       no longer clips. The largest band-pass input that keeps -40 dB at
       every corner is 125 mV (ss_cold crosses at about 141.5 mV), from
       the tone at 20 us steps read after 1.5 s (datasheet, "Band-pass
       input range").
     - ``bp_thd_l``, ``bp_swing_l_min``, ``bp_swing_l_max`` (stretch);
       ``make datasheet``
   * - E6, Q4, Q13, Q14
     - The notch was 21 to 25 dB deep in range H. The floor is the odd
       part of the numerator left at f0 (the loop's lag, Re Zx over R1,
       1 - beta, the strings, node E), not the OUT load, which moves only
       the poles. A lead capacitor across R1 adds +j Cp/C1 against the lag.
     - serious
     - Three leads were tried and recorded (doc/attempts). The best missed
       40 dB in range H and raised the notch's zero 4 to 5 % above the
       poles, which lost the function row, so none is kept. The row is
       pending.
     - ``notch_depth``, read by three linear passes about the minimum, at
       0 and 0.3 pF (the same to 0.01 dB)
   * - P4, Q16
     - A 400 point a decade grid reads a true -40 dB notch as -38.7 dB, the
       Z copy's gain error caps the depth under mismatch near -33 dB at 3
       sigma, and the absolute mean plus 3 sigma of a depth in dB is optimistic.
     - serious
     - The depth is read on a fine local sweep, with tcltest cases of known
       depth. The mismatch figure is to be mean + 3 sigma of the linear
       floor.
     - tcltest measure and post cases; pending (``notch_mismatch``)
   * - P3
     - Fixing the SETTLE-high loop and the notch in separate changes sizes
       the loop twice.
     - minor
     - Both were sized in one change on the corrected sheet.
     - ``loop_pm``; ``loop_pm_settle``; ``notch_depth``
   * - Q6, Q17
     - With SETTLE low each pull gate keeps its DC only through the reset
       switch's zero-bias drain junction, so a supply change inside the
       rail's range after SETTLE falls moves the buffers' current (x0.28
       for 0.66 to 0.57 V at tt by hand), and no operating-point bench
       can see it.
     - serious
     - Not fixed. The droop bench steps VDD to the far end of the rail's
       range with SETTLE low and moves GN against VBN by +22.4,
       +32.9 and -4.1 mV (tt, ss_cold, ff_hot; ``signoff sim`` on
       7105976, extracted core with the strings and banks as schematics),
       and by +22.4, +31.7 and -5.0 mV on the drawn passives (``make
       build/reports/corners/droop.log`` on a641df8), which nearly
       doubles the buffers' current at tt. Two always-on holds, symmetric
       and limited both ways, were tried on the schematic core: each cut
       the step's shift to about 1 mV, and each lost the class-AB coupling
       on the range-L band-pass tone at ff_hot (Design failures, "Pull
       gate moved by a supply step with SETTLE low").
     - droop bench (``make corners``); pending (``pull_gate_bias``)
   * - Q7
     - Separate reset replicas for X and Z would store different gate
       levels, and each mV costs 38.7 pA of Z current error.
     - serious
     - With SETTLE high each reset switch carries no DC and joins GN to the
       one VBN, so the replicas set only the switches' drive.
     - ``offset`` (7.71 mV)
   * - Q12, Q18
     - Above VBN the reset switch's GN terminal becomes its source, so a
       large swing with SETTLE high pumps GN down (59 mV for a 100 mV
       swing at tt by hand), and from below only the replica's current
       pulls it in.
     - serious
     - The reset is a hold pair limited to the same current either way
       (Review of the pull-gate hold).
     - ``loop_relaxation``; ``overload_recovery``
   * - Q19
     - After a large disturbance the loop can settle into a relaxation
       near 0.7 kHz at ss_cold and tt (seen in design runs with X or GN
       forced off at the start, and on the buffers as they were); every
       bench starts from an operating point or one supply ramp.
     - serious
     - The relax bench pulls X to each rail in both SETTLE states; the
       cause was the reset's rectification (Q18), fixed by the hold pair.
     - ``loop_relaxation``
   * - Q20, Q21
     - One lead capacitor cannot serve every corner (its best value spreads
       2.65 to 1 with fu R1) nor both ranges, and it lowers Q and the
       high-pass gain, moves the zero by Cp/2C and loads X.
     - serious
     - Borne out by attempts 2 and 3; no lead is kept. The OTA's tail now
       follows the buffers' Widlar, so fu tracks 1/R, which narrows the
       notch's spread over the corners but does not deepen it (23.6 to
       24.9 dB at 10 nA).
     - ``notch_depth`` (pending)
   * - Q22, Q23
     - The Widlar follows IREF only as its 0.28th power while the OTA's Gm
       follows it directly, so over 7 to 13 nA R gm spreads 1.45 to 1; the
       Widlar pfet's headroom at 0.57 V was not stated.
     - minor
     - The tail is fed from the Widlar through an nfet fold (T3), so the
       OTA's Gm and the buffers' gm follow IREF alike. The Widlar pfet
       keeps 121, 109 and 100 mV of source-drain voltage at ss_cold at 7,
       10 and 13 nA (VBN 0.39 V, bias cell's schematic).
     - ``loop_pm_iref``, ``loop_pm_settle_iref``
   * - Q30
     - In range L the capacitor from X to C1's node E draws a current that
       the Z copy repeats into A, so it acts as a negative lead there: the
       two-part lead gave Cp - Cq in range L and Cp + Cq in range H, which
       took range L at tt from 83 to 44 dB.
     - serious
     - The lead was not kept (Q31, Q32). A later lead would be sized as
       Cp = (L + H)/2 and Cq = (H - L)/2 from each range's best lead.
     - Notch depth, attempt 3
   * - Q31
     - Above f0 the lead forms a divider with C1, so the notch's upper
       passband and the high-pass gain fall by about 7 % in range H, and
       with the zero 5 % above the poles the notch's response error
       reaches the 10 % limit.
     - serious
     - Borne out: 10.15 % at tt and 10.35 % at ss_cold. The lead is not
       kept. A capacitor from V1 to A in place of part of the lead would
       fade above f0, and needs its own check.
     - ``function``; Notch depth, attempt 3
   * - Q32
     - The lead adds about 1.5 pF at X, which lowers the buffer's output
       pole, and a loop bench without it would judge a lighter loop.
     - serious
     - Borne out: 13 degrees less at tt with the lead in the loop bench
       too. The lead is not kept.
     - ``loop_pm``; Notch depth, attempt 3
   * - Q33, Q34
     - The lead's shifts of Q, f0 and the ratio were not stated, and the
       model's agreement row would not see a lead missing from the model's
       channel.
     - minor
     - No lead is kept; the model's channel and the core's share one
       passive netlist.
     - ``model_f0``

Review of the pull-gate hold
----------------------------

The overload bench's miss at ss_cold and the relaxation of Q19 had one
cause, the reset's rectification of Q18. Two changes were reviewed, each
from the specification, the plan and a note of the change alone, worked by
hand with the kit's model files and nothing simulated: a hard switch that
makes the buffer class A while SETTLE is high, with a nulling resistor 10 %
larger (R1 to R5), and then the hold pair that was built (S1 to S7). The
switch that ties the pair's middle node to VBN while SETTLE is low was
added after that review, to give the operating point a defined level
(Design failures, "Hold's middle node floating with SETTLE low"), and has
not been reviewed.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - VBN is a soft node (the diode stack at about 2 nA, near 16 Mohm), so
       a hard switch to it does not hold GN near the crossover, and large
       drive swings would pump VBN itself.
     - serious
     - The hard switch was not kept. The hold pair conducts about 5 nS,
       far below CB's admittance, and is limited either way.
     - ``loop_pm_settle``; ``loop_relaxation``
   * - R2
     - At the sf corner the switch's drive falls by 10 to 20 times.
     - serious
     - The hard switch was not kept. The sf and fs corners are not signed
       off.
     - not run
   * - R3
     - The larger nulling resistor leaves 47.8 degrees in use at ss_cold,
       and no value leaves more than about 3 degrees in both states.
     - serious
     - The hard switch and the larger resistor were not kept.
     - ``loop_pm``; ``loop_pm_settle``
   * - R4, S7
     - A kick bench that only swings X and the OTA output, with no stated
       size, length, step or bound, cannot show that no relaxation
       persists; a stuck, starved state has no swing.
     - serious
     - The relax bench pulls X to each rail with 100 nA for 2 ms with
       SETTLE high and low, at 10 us steps, and bounds the peak-to-peak
       swing of X and the OTA output over 97 to 117 ms at 1 mV; it prints
       GN before and after and OUT's return. Other kick sizes and lengths,
       starts from a pumped state, the opposite supply ends and mismatch
       seeds are not run, and OUT's return is not bounded, because with
       SETTLE low a large X excursion also moves the input pair's
       quasi-floating gates, which only SETTLE resets.
     - ``loop_relaxation``
   * - R5
     - After a full-rail step at A in range L, 100 ms of SETTLE leaves
       0.13 to 0.16 mV by hand.
     - minor
     - No change; the overload bench's V3 case is not run.
     - ``overload_recovery`` (V2 only)
   * - S1
     - With the hold's sink biased from VBN, the hold current moves VBN
       and with it the sink, so the limits become 2 to 3.7 to 1 with the
       real bias branch.
     - serious
     - The sink is mirrored from IREF (28 pA at every corner), which the
       hold current does not reach. VBN still moves with the hold current
       through the pair's own source.
     - ``loop_relaxation``; ``overload_recovery``
   * - S2
     - With the wells on VBN, GN's p+ drain forms a diode to VBN that
       conducts 0.17 to 2 nA for GN 0.25 to 0.35 V above VBN at ff_hot,
       and only that way.
     - serious
     - Kept: with the wells on the middle node GN drifted to 0.54 V with
       SETTLE low (Design failures). The diode conducts only beyond
       0.25 V at ff_hot, where the pair already passes its limit.
     - ``loop_relaxation`` and ``overload_recovery`` at ff_hot
   * - S3, S4
     - The reference device at 0.42/4 has 8.4 mV of threshold mismatch
       and a narrow-width shift, so GN's rest level with SETTLE high
       differs between X and Z by 0.6 to 1.0 mV at 1 sigma (19 to 39 pA
       of Z current error), which SETTLE's fall stores; the offset bench
       reads an operating point and cannot see it.
     - serious
     - The reference is 3.36/8 (27 um2) with a pair of 8.4/2, k = 10. The
       offset bench now also reads the offset 0.45 to 0.5 s after SETTLE
       falls, with the stored levels: 8.70 mV at mean + 3 sigma
       against 9.76 mV at the operating point (CI on 0967869).
     - ``offset_stored``
   * - S5
     - G sits about 2.5 thermal voltages above VSS at ss_cold, near the
       sink's knee.
     - minor
     - G reads 0.080 V at ss_cold (operating point of the loop bench's
       circuit with SETTLE high on the extracted core of 2c6a317, from a
       copy of its deck kept out of the project).
     - not run as a bench
   * - S6
     - The loop's evidence lacked the SETTLE-high margin at ss_cold and
       the in-use margin at ff_hot fell 6 degrees without explanation.
     - minor
     - Both rows are run at every corner on the drawn hold (loop bench on
       2c6a317). The in-use figure depends on GN's leakage level in the
       operating point; before the middle node was tied to VBN that level
       was 3.2 mV below VBN at ff_hot, and on 2c6a317 it is within 0.1 mV
       of VBN at every corner (same operating-point runs as S5).
     - ``loop_pm``; ``loop_pm_settle``

Loop on the drawn hold
~~~~~~~~~~~~~~~~~~~~~~

The loop bench on 2c6a317, with the hold drawn, gave the margins below on
the extracted core with the strings and banks as schematics (the loop was
sized in design runs on af6d69c). With SETTLE high it kept 75.3 degrees or
more at every corner in both ranges, and the relax bench on the same tree
showed that the loop came back from X pulled to either rail with no
sustained swing in both SETTLE states. The buffers' Widlar bias (Q8, Q9)
kept their current at about 1.4 nA at tt, so the Z copy's DC error and
current noise through R2 stayed where they were (offset 7.71 mV, 30
samples at tt; noise 2.49, 2.71 and 3.24 uV/rtHz, design runs). With the
push at 16/8 (from 32/16) the bias branch added about 2 nW, the channel
drew 0.045 uW at tt, and the tail's headroom was unchanged. The droop bench
on 7105976 gives the hold's weakness with SETTLE low (Q6, Q17).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - design figure, extracted core, passives as schematics
     - tt
     - ss_cold
     - ff_hot
   * - loop margin, SETTLE low (deg)
     - 63.7
     - 52.1
     - 68.3
   * - crossover, SETTLE low (kHz)
     - 5.64
     - 6.52
     - 3.85
   * - loop margin, SETTLE high (deg)
     - 75.3
     - 79.1
     - 78.5

Review of the drawn passives and the reference current
------------------------------------------------------

The review of the X loop and the release (E10, E11) and the review of the
plan for the drawn passives (T1 to T5) were worked on the landed channel
and its plan. E10 and E11 were run on ce8f659, on the extracted core with
the strings and banks as schematics and every res_xhigh_po on the corner's
sheet, from decks kept out of the project. The amendment that followed
them (IREF from 7 to 13 nA, the tail fed from the buffers' Widlar, the strings and banks drawn, every
poly body's perimeter term in the netlists, CI within 45 minutes) was
then given, with the specification and the plan alone, to a reviewer who
had no part in it, worked by hand with the kit's model and tech files and
nothing simulated (U1 to U9). Each finding was checked before the change
was built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E10
     - IREF is the chip's untrimmed reference, but the X loop held only at
       10 nA: in range H at 13 nA 43.4 degrees at tt and 33.9 at ss_cold,
       because the OTA's tail followed IREF directly and the buffers'
       Widlar as about its 0.28th power.
     - serious
     - IREF is 7 to 13 nA in the datasheet. The tail is fed from the
       buffers' Widlar through an nfet fold, so Gm and gm follow one
       reference (T3).
     - ``loop_pm_iref`` and ``loop_pm_settle_iref`` at 7 and 13 nA,
       every corner; the other rows at both ends by ``make corners-iref``
   * - E11
     - The strings' body fringe was in no netlist: the kit's model holds
       the area term only and Magic extracts the body as a device. At
       55.27 aF/um a unit gains 5.75 fF, which took the ratio at ff_hot
       from 3.965 to 3.935 and the range-L notch at ss_cold from 39.6 to
       35.9 dB.
     - serious
     - Every res_xhigh_po body of the drawn strings and core gets its
       fringe from Magic's extraction of the bodies drawn as plain poly,
       half at each end (scripts/pex/bodies.tcl and
       scripts/pex/perimeter.tcl), which counts the neighbours' shielding:
       28.1 aF/um on the string, 28.8 on the core's snakes, against 55.27
       for an isolated edge (Design failures, "Body fringe at an isolated
       edge's figure").
     - every channel row on the extracted strings; ``string_r``
   * - T1
     - With a layout key the string is simulated from Magic's netlist,
       which carries no parameters, so the noise injector's
       string_units, string_unit_length and string_body are undefined.
     - serious
     - benches/string_size.spice gives the size to the injector and the
       string bench, which prints no figure when the extracted string's
       resistance reads as another count.
     - ``string_r``, ``string_noise``, ``lp_noise``; planted fault
       rstring_count_short
   * - T2
     - The strings' fringe was estimated to cost 10 degrees of margin at
       ss_cold; simulated it gains 2.2 degrees.
     - minor
     - As E11.
     - ``loop_pm`` on the drawn strings
   * - T3
     - Feeding the buffers from the plain mirror would spread Rz gm 3.7 to
       1 and put the zero in the right half-plane at ff_hot and 7 nA.
     - serious
     - The OTA's tail follows the Widlar instead (E10).
     - as E10
   * - T4
     - Two channels in cascade add their offsets, 14.4 mV against 12.
     - minor
     - For the cascade's own work.
     - not run
   * - T5
     - Moving the two figures without limits out of CI leaves about 300
       core-minutes of benches, at least 46.6 minutes at the old packing.
     - serious
     - The notch floor's samples and the band-pass tone's rows went to
       targets/gebq_long.toml (make mc, make thd-sweep-bp). The ac deck
       solves only the operating points that each bench reads, the
       overload bench runs on KLU, the model bench runs its decks that
       need no fit at once, the noise bench probes its gates in one AC
       analysis, and the drawn blocks' configurations and the tcltest
       suite run beside the channel's (README, "Run time"). CI on a clean
       clone of 6371a0a took 39.0 minutes, with 276.5 core-minutes of
       benches. The aim of 30 is not reached, and the README gives where
       the rest goes.
     - CI's wall time in the README, with its run
   * - U1
     - 141 units of 0.35 by 50 um were worked as 40.45 Mohm (50/0.35
       squares at 2 kohm), which would put f0 at ff_hot at 67.8 Hz.
     - not a fault
     - The kit's equation narrows the body to its effective width: a unit
       reads 366.7 kohm at tt (string bench), as the plan's 54 Mohm
       assumed. No change.
     - ``string_r``, ``bp_f0_l``
   * - U2
     - 11 and 35 units leave the ratio no margin once node E's parasitic
       (0.45 to 0.65 pF) is counted: 3.82 at ff_hot with a 0.3 pF load.
     - serious
     - Drawn, node E carries 0.72 pF and the ratio read 3.881 at ff_hot
       with 35 units. The extension has 36 units, and the strings 137 to
       hold f0.
     - ``f0_ratio``, ``bp_f0_l``, ``cbank_ratio``
   * - U3
     - The perimeter term left out the heads and the area.
     - minor
     - The term covers the whole poly outline, heads included; the area
       term stays with the kit's model, which already carries it.
     - tests/perimeter.test
   * - U4
     - The string loads X with about a third of its capacitance, which
       the loop's budget left out.
     - serious
     - The loop is judged on the drawn strings with their fringe.
     - ``loop_pm``, ``loop_pm_settle`` and both IREF rows
   * - U5
     - In a Widlar R gm = y with y e^y proportional to IREF R / Ut, so y
       spans 1.52 (ff_hot, 7 nA) to 2.39 (ss_cold, 13 nA) and the
       nulling zero moves against fu.
     - minor
     - The loop is run at both ends of IREF at every corner in CI.
     - ``loop_pm_iref``, ``loop_pm_settle_iref``
   * - U6
     - A push cap copied from the plain mirror gives 2.1 nA at 7 nA,
       under the 2.9 nA that the range-L band-pass tone needs at ff_hot.
     - minor
     - The push caps take the fold's diode with the tail, so they follow
       the Widlar with the buffers' pull current: 5.1, 4.1 and 7.1 nA at
       7 nA (datasheet, "Reference current").
     - ``make corners-iref``; ``make thd-sweep-bp``
   * - U7
     - Node E leaks off as C nUt / t after every entry into range H, 26 pA
       at 0.1 s, and gmin's 1e-12 S is of the same order.
     - minor
     - Every channel deck sets gmin to 1e-18, and the THD tone is read
       over 1.4 to 1.5 s. No change.
     - ``lp_thd``, ``thd_gate_drift``
   * - U8
     - A degenerated tail would lose 67 mV of headroom at ss_cold.
     - minor
     - The tail is an undegenerated pfet copy, fed through an nfet fold.
     - ``tail_headroom`` (pending)
   * - U9
     - The specification's bias is a simple mirror, and now every bias
       passes through a Widlar; rows other than the loop see the IREF
       ends only outside CI.
     - minor
     - The deviation is recorded in the datasheet's design budget. The
       other rows at both ends are a make target whose runs the datasheet
       records.
     - ``make corners-iref``

Tail on the Widlar before the passives were drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tail moved to the Widlar (E10, T3) on the extracted core with the
strings and banks as schematics. At 7 nA a push cap copied from the plain
mirror gave 3.9, 3.7 and 4.4 nA at tt, ss_cold and ff_hot, against the
fold's 5.1, 4.1 and 7.1 nA, and at ff_hot and 13 nA the plain mirror's
7.9 nA lay near the fold's 8.8 nA (operating points of the bias cell's
schematic in a deck kept out of the project, the cap's stack saturated).
The loop bench on 963806a (``signoff sim signoff/gebq.toml loop --at
iref=7n,10n,13n``) gave the following, the worse range in each case.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - design figure, extracted core, passives as schematics
     - tt
     - ss_cold
     - ff_hot
   * - loop margin, SETTLE low, 7 / 10 / 13 nA (deg)
     - 64.9 / 61.0 / 51.0
     - 72.2 / 60.5 / 49.3
     - 59.9 / 66.6 / 63.6
   * - crossover, SETTLE low, 7 / 10 / 13 nA (kHz)
     - 3.68 / 5.86 / 7.91
     - 3.18 / 5.36 / 6.96
     - 3.77 / 5.37 / 7.48
   * - loop margin, SETTLE high, 7 / 10 / 13 nA (deg)
     - 61.5 / 74.3 / 78.7
     - 72.1 / 83.5 / 85.1
     - 68.0 / 79.0 / 86.7

At 10 nA the other figures moved little on 963806a: lp_noise 2.57
at tt and 2.79 uV/rtHz at ss_cold, offset 7.74 mV (mean and 3 sigma of 30
samples at tt, whose draws moved with the new devices), 0.049 uW at tt,
start-up 124.5 ms at tt, and at ss_cold a low-pass THD of -56.0 dB with
26 mV of tail headroom (against 24 mV before). Band-pass f0 in range L read
36.52, 26.38 and 53.20 Hz, and the notch in range H 24.1, 23.6 and 24.9 dB
(notch bench without its samples). At the ends of IREF the same commit's
runs read a low-pass THD of -53.9 and -56.4 dB at ss_cold (7 and 13 nA) and
-63.9 and -70.6 dB at ff_hot, with 24, 28, 188 and 197 mV of tail headroom.
The headroom at ss_cold and 7 nA fell short of the costing, because the
input gates sat 8 mV higher there: the sinks of their well followers are
mirrored from IREF directly.

Before and after the drawn passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives every row at each corner in the CI of 0967869, with the
core extracted and the strings and banks as schematics with estimated wire
loads, and in the CI of 0dec55f, with the core, strings and banks extracted, the
bodies' fringe added, the tail fed from the Widlar, and f0 and the ratio
recentred on strings of 137 units and extensions of 36. The offset rows'
samples differ between the two runs, because the bias's new devices moved
the draws. A dash is a row or corner that the run did not hold. The
THD rows at ss_cold in the column of 0dec55f (lp_thd, thd_stretch,
thd_gate_shift, thd_gate_drift and tail_headroom) are that run's record
about an operating point taken from a transient ramp, with
thd_gate_shift 11.879 mV past its 10 mV; the datasheet's Electrical characteristics
give them about the DC point of 602ac75's deck.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 8 8 8 8

   * - row
     - tt, 0967869
     - tt, 0dec55f
     - ss_cold, 0967869
     - ss_cold, 0dec55f
     - ff_hot, 0967869
     - ff_hot, 0dec55f
   * - bp_f0_l
     - 36.52
     - 36.54
     - 26.40
     - 26.41
     - 53.15
     - 53.17
   * - f0_ratio
     - 4.002
     - 4.008
     - 4.017
     - 4.029
     - 3.965
     - 3.974
   * - bp_q_l
     - 1.011
     - 1.014
     - 1.009
     - 1.006
     - 1.008
     - 1.008
   * - bp_q_h
     - 1.067
     - 1.078
     - 1.055
     - 1.082
     - 1.077
     - 1.075
   * - function_typ
     - 6.13
     - 7.92
     - -
     - -
     - -
     - -
   * - function
     - 6.13
     - 7.92
     - 5.06
     - 7.22
     - 6.89
     - 7.68
   * - hp_function
     - 1.38
     - 1.46
     - 1.02
     - 0.93
     - 2.22
     - 1.99
   * - notch_depth
     - 23.8
     - 22.9
     - 25.7
     - 22.9
     - 22.4
     - 23.5
   * - notch_floor_l_mismatch
     - 3.66
     - -
     - -
     - -
     - -
     - -
   * - notch_floor_h_mismatch
     - 10.2
     - -
     - -
     - -
     - -
     - -
   * - lp_thd
     - -70.7
     - -70.7
     - -55.7
     - -54.8
     - -68.4
     - -67.3
   * - thd_stretch
     - -70.7
     - -70.7
     - -55.7
     - -54.8
     - -68.4
     - -67.3
   * - bp_thd_l
     - -64.1
     - -64.0
     - -56.5
     - -55.9
     - -51.9
     - -50.1
   * - bp_swing_l_min
     - 0.154
     - 0.154
     - 0.148
     - 0.148
     - 0.223
     - 0.223
   * - bp_swing_l_max
     - 0.446
     - 0.446
     - 0.422
     - 0.422
     - 0.437
     - 0.437
   * - lp_noise
     - 2.57
     - 2.51
     - 2.78
     - 2.74
     - 3.30
     - 3.25
   * - core_lp_noise
     - 2.57
     - 2.51
     - 2.78
     - 2.74
     - 3.30
     - 3.25
   * - offset
     - 9.76
     - 8.77
     - -
     - -
     - -
     - -
   * - offset_stored
     - 8.70
     - 8.14
     - -
     - -
     - -
     - -
   * - power
     - 0.045
     - 0.049
     - -
     - -
     - -
     - -
   * - power_stretch
     - 0.045
     - 0.049
     - -
     - -
     - -
     - -
   * - loop_pm
     - 63.0
     - 59.2
     - 52.5
     - 60.1
     - 67.7
     - 63.8
   * - loop_pm_settle
     - 74.7
     - 72.0
     - 78.3
     - 80.9
     - 78.3
     - 77.9
   * - loop_pm_iref
     - -
     - 62.0 / 51.0
     - -
     - 69.2 / 50.3
     - -
     - 58.0 / 61.4
   * - loop_pm_settle_iref
     - -
     - 60.1 / 76.1
     - -
     - 70.4 / 82.6
     - -
     - 67.5 / 84.8
   * - loop_relaxation
     - 91.5
     - 95.0
     - 157.9
     - 185.5
     - 166.8
     - 131.7
   * - startup
     - 123.9
     - 124.5
     - 100.2
     - 100.2
     - 101.2
     - 101.1
   * - startup_fast_ramp
     - 124.2
     - 124.5
     - 100.2
     - 100.2
     - 101.2
     - 101.1
   * - kick_departure
     - 159.8 / 155.9
     - 23.4 / 19.3
     - 32.0 / 34.0
     - 51.1 / 62.1
     - 22.4 / 15.7
     - 18.0 / 9.1
   * - rng_recovery
     - 123.1
     - 123.7
     - 100.2
     - 100.2
     - 100.9
     - 100.9
   * - overload_recovery
     - 0.253
     - 0.259
     - 0.045
     - 0.011
     - 0.130
     - 0.095
   * - release_thd
     - -70.1
     - -70.3
     - -47.1
     - -46.5
     - -64.1
     - -63.9
   * - thd_gate_shift
     - 0.355
     - 0.353
     - 0.185
     - 11.879
     - 0.324
     - 0.336
   * - thd_gate_drift
     - -0.007
     - -0.006
     - -0.019
     - -0.065
     - 0.015
     - 0.015
   * - tail_headroom
     - 0.085
     - 0.084
     - 0.024
     - 0.024
     - 0.202
     - 0.193
   * - pr_noise
     - 0.00003
     - 0.00003
     - 0.0004
     - 0.00041
     - -0.00007
     - -0.00007
   * - string_r
     - -0.016
     - -0.016
     - -0.015
     - -0.015
     - -0.017
     - -0.017
   * - string_noise
     - 0.105
     - 0.099
     - 0.095
     - 0.084
     - 0.115
     - 0.111
   * - model_f0
     - -
     - 0.37
     - -
     - -
     - -
     - -
   * - model_hp
     - -
     - 0.33
     - -
     - -
     - -
     - -
   * - cbank_ratio
     - -
     - -3.92
     - -
     - -3.52
     - -
     - -4.40
   * - cbank_switch
     - -
     - 2.85
     - -
     - 4.33
     - -
     - 2.33

Under mismatch the notch floors' mean + 3 sigma lay 28.7 dB below the
passband in range L and 19.8 dB in range H on the schematic passives (CI on
0967869), against 28.2 and 19.6 dB on the drawn passives (``make mc`` on
9f3ccf1). The low-pass THD sweep crossed -40 dB at 182.3, 144.1 and
232.2 mV before the passives were drawn and at 182.5, 142.6 and 235.7 mV
after (E4).

On the schematic passives the supply rejection was taken with ``signoff
sim signoff/gebq.toml psr psr_tran -j 2`` on 89d6dc7, and ``make
datasheet`` on a fresh clone of ff06f6b printed the same figures to the
last digit. The benches have no row, so the tables were typed from each
corner's run.log. psr took 0.2, 2.5 and 0.2 minutes at tt, ss_cold and
ff_hot, and psr_tran 4.2, 4.0 and 4.5 minutes. The four functions agreed
within 0.001 dB in every range, frequency and corner, which they no longer
do in range H at ss_cold on the drawn passives.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - gain from VDD to OUT, every function (dB)
     - tt
     - ss_cold
     - ff_hot
   * - range L, 50 Hz
     - -45.38
     - -48.32
     - -32.92
   * - range L, 100 Hz
     - -47.46
     - -49.26
     - -38.42
   * - range H, 50 Hz
     - -45.38
     - -46.09
     - -36.06
   * - range H, 100 Hz
     - -36.54
     - -35.42
     - -33.27

The rejection is poorest near each range's f0. A sweep at tt from a copy of
the deck on the netlists and layout of 89d6dc7, kept out of the project,
read -55.8 dB at 1 Hz in both ranges, -45.1 dB at 40 Hz in range L and
-31.9 dB at 160 Hz in range H. The worst figure in the table, range L at
50 Hz at ff_hot, lies near that corner's f0 of 53 Hz.

With SETTLE low the pull gates and the input gates are held only by cut-off
devices and junctions. The AC analysis linearises the channel about its DC
operating point, which is the gates' leakage balance and puts each pull gate
on VBN (within 0.15 mV at every corner, printed as gate_x_op_mv and
gate_z_op_mv). After a SETTLE pulse each pull gate sits about 8 mV below VBN
at tt and ss_cold and 4.7 mV below at ff_hot (0.2 to 0.3 s after the fall)
and still creeps there, so the buffers carry less current in use than at
the operating point. In band the AC sees each pull gate as a transient does,
coupled through CB to the OTA output, which follows VDD. The figures
therefore depend on a level that the operating point sets differently from
use.

psr_tran, the same rejection from a sine after a SETTLE pulse, read these
figures on 89d6dc7:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - range L, 50 Hz, AC at the operating point (dB)
     - -45.38
     - -48.32
     - -32.92
   * - range L, 50 Hz, sine after a SETTLE pulse (dB)
     - -46.24
     - -48.02
     - -31.54
   * - range H, 100 Hz, AC at the operating point (dB)
     - -36.54
     - -35.42
     - -33.27
   * - range H, 100 Hz, sine after a SETTLE pulse (dB)
     - -36.77
     - -33.95
     - -32.06
   * - X pull gate against VBN, 0.2 to 0.3 s, range L / H (mV)
     - -8.35 / -8.33
     - -7.88 / -8.14
     - -4.63 / -4.74

The two analyses differ by up to 1.5 dB, and the transient reads worse at
ss_cold and ff_hot. The difference comes from the state, not the analysis.
At ff_hot the same transient run from the operating point with SETTLE held
low (a copy of the deck, kept out of the project like the copies below) read
-32.92 dB in range L at 50 Hz, the AC figure to 0.01 dB. At tt the operating
point itself is loose, because ngspice balances each node's current only to
its default abstol of 1 pA, and the DC currents at A and at the
quasi-floating nodes are of that size or less. Copies of the psr deck at
abstol 1 pA to 10 fA, with and without a first guess at the pull gates,
moved OUT by up to 35 uV at tt, the range-L 50 Hz figure between -45.38 and
-45.72 dB and the range-H 100 Hz figure between -36.54 and -36.67 dB. At
ff_hot the same changes moved both by less than 0.06 dB. We therefore read
the AC table as the channel's supply rejection to within about 1.5 dB, with
psr_tran as the figure in use shortly after a SETTLE pulse.

The datasheet's Supply rejection gives both analyses on the drawn passives
(a641df8 and c5bbab7).

On the schematic passives the model bench at tt on commit b1bd73c took
x_zero, x_low and z_low by their defaults. The cards that the same bench
fitted at ss_cold and ff_hot, in CI's run on 8a69b69, held x_zero at
1e12 Hz and y_series_resistance at 1 ohm at ss_cold, and z_low at 0 V at
both corners. The model bench on 134ff8e read model_f0 at 0.42, 0.71 and
0.35 % and model_hp at 0.98, 1.06 and 1.47 % (tt, ss_cold, ff_hot), and
held f0 within 0.2 % in range L and 0.8 % in range H and the band-pass Q in
range H within 1.5 %. Before XS had its admittance the same bench on
eb9f234 read model_hp at 3.64 % at ff_hot, with range H's high-pass Q at
1.048 against the core's 1.087. The planted fault "zbuf_miller_undersized"
moved the core's range-H f0 to 172 Hz at tt while the model stayed at
145 Hz, and model_f0 read 15.9 % (a model bench run of that patch at tt,
before XS had its admittance). With XS it read 14.2, 13.6 and 15.1 % at tt,
ss_cold and ff_hot (model bench runs of the patch applied to a copy of
134ff8e), against 13.8 and 13.5 % at tt and ss_cold on the drawn passives.

Review of the drawn passives
----------------------------

The landing of the drawn strings and banks, the tail fed from the Widlar
and the loop over IREF was read as at review, on ec55386, with CI run on a
clean clone (green in 31 min 40 s on an idle machine) and decks kept out of
the project run on the landed tree. Two plans followed it and were each
given, with the specification and the plan alone, to a reviewer who had no
part in them: the macro (W1 to W7) and the loop under mismatch (X1 to X5).
The change that the second plan led to was reviewed again before it was
built (Y1 to Y5).

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E12
     - The X loop holds 45 degrees on the nominal die only. Over 40 samples
       at IREF 13 nA in use the margin reads a mean of 51.4 degrees with a
       sigma of 5.06 at tt (mean less 3 sigma 36.2) and 50.9 with 5.71 at
       ss_cold (33.7), and the crossover spreads about 12 % sigma.
     - serious
     - Each device group's share measured (datasheet, "X loop under
       mismatch"): 59 % of the margin's variance lies in the output
       mirror's loads and the N3/N5 pairs, 26 % in the fold diode MTF.
       Three attempts and a combined change (doc/attempts,
       loop_pm_mismatch_1 to 3) did not hold both IREF ends, so the rows
       stand pending with their records.
     - ``loop_pm_mismatch``, ``loop_pm_mismatch_ss_cold`` (out of reach)
       and their SETTLE-high rows
   * - E13
     - psr_tran at ss_cold took its operating point from a transient ramp,
       and make datasheet still exited 0, because RECORD passed a failed
       post.
     - serious
     - psr_tran starts from gmin stepping on KLU and solves a DC point at
       its own reltol; RECORD reads signoff sim's log through
       scripts/records/sim_verdict.tcl and fails a failed simulation or post
       (Design failures, "Supply rejection benches about a point from a
       transient ramp").
     - ``make datasheet``; tests/sim_verdict.test
   * - E14
     - The README was 430 lines with 150 of CI-time history and a table from
       four runs, and the datasheet 2,260 lines with superseded tables.
     - minor
     - The README gives one table from one CI run on a clean clone; CI's
       history is in doc/run_time.rst; the datasheet gives the product, and
       the earlier views are in this review and the failure notes.
     - read at review
   * - W1
     - A check of the macro's top level against the leaves on f0 alone
       cannot fail.
     - serious
     - make pex compares each named net's capacitance and each pair's
       coupling, flat macro against the leaves, within 10 % or 2 fF (Review
       of the macro, M3).
     - ``make pex`` (scripts/pex/top_level.tcl), tests/top_level.test
   * - W2
     - The core's port spines lay inside its outline behind other nets.
     - serious
     - layout/gebq_ccii.tcl puts them outermost, Z, Y, XS, X, VSS, IREF,
       SETTLE, VDD from the edge in, each reached from outside the core.
       The X loop lost nothing to the move (59.18, 62.05 and 50.96 degrees
       at tt at 10, 7 and 13 nA against 59.19, 62.02 and 51.00).
     - ``signoff run signoff/gebq_ccii.toml`` (DRC, LVS)
   * - W3 to W7
     - The macro's generated top level is checked by no LVS; shields allow
       twice the coupling budget; X and XS joined at R1's head; mirrored
       banks claimed to cancel a gradient; the macro's CI cost.
     - serious and minor
     - As the plan now states, for the macro's own work: the decks include a
       checked copy of the channel with the top level's capacitance, a
       5 fF coupling budget, X and XS joined at the core's edge, no claim of
       cancellation, and the macro's ac bench on one point.
     - ``signoff run signoff/gebq_channel.toml`` (DRC, LVS, LEF, macro_f0_l)
       and Review of the macro
   * - X1
     - A row at tt alone misses ss_cold, and the SETTLE-high margin is least
       at 7 nA.
     - serious
     - Sampled rows at tt and ss_cold at 13 nA with SETTLE-high rows from
       the same runs; make mc records the SETTLE-high margin at tt and 7 nA
       over 30 samples (targets/gebq_long.toml), 53.50 degrees at mean less
       3 sigma on 88f3121.
     - the four sampled rows; ``make mc``
   * - X2
     - The offset row, not power, bounds the buffers' current to 1.5 to 2.3
       times today's.
     - serious
     - No change to the buffers' current was kept (doc/attempts,
       loop_pm_mismatch_2).
     - ``offset``
   * - X3
     - Larger or longer mirrors lose in phase what they gain in sigma.
     - serious
     - Confirmed by the sensitivity run: XP15 and XP16 hold 34.5 % of the
       variance, the recycling copies 1.7 %. No mirror was resized.
     - datasheet, "X loop under mismatch"
   * - X4
     - A lower crossover bought with CC fails the response error first.
     - serious
     - Confirmed: CC at 1.3 times leaves the gain at f0 at 0.78 of today's
       (doc/attempts, loop_pm_mismatch_3). Not kept.
     - ``function``
   * - X5
     - The loop deck solves eight operating points a run where four would
       do.
     - minor
     - Not reached: ngspice solves the point again for each AC analysis, and
       its S-parameter analysis crashes on the channel (Design failures,
       "One operating point for both of Tian's injections"). The sampled
       rows run range L alone (``ranges = 1``), four points a sample,
       because at 13 nA the ranges differ by 0.2 degrees or less on the
       nominal die (range L 50.26 against range H 50.31 degrees at tt,
       50.37 against 50.19 at ss_cold).
     - the four sampled rows' run time in CI

The change that the loop plan led to cut RZ of both buffers to 0.9 of its
length and drew MTF as four units of 7.2/4 in series-parallel. It was
given, with the specification, the plan, the landed netlists and its
figures on a copy of the extracted core, to a reviewer who had no part in
it and who ran decks of that copy kept out of the project (range H, one
corner at a time). The change was not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - The shorter RZ takes the nominal die under 45 degrees at 7 nA inside
       the specified range: tt process at 0.57 V and 70 C reads 45.0 in use
       and 42.3 with SETTLE high (55.4 and 54.1 today), ss process at
       0.57 V and 70 C 43.3 with SETTLE high (55.8). The locked corners
       keep only 1 to 2 degrees (ff_hot at 7 nA in use 46.0, tt at 7 nA
       SETTLE high 47.0).
     - serious
     - The change is not kept (doc/attempts, loop_pm_mismatch_1 and 2).
     - ``loop_pm_iref``, ``loop_pm_settle_iref``
   * - Y2
     - After the change the least nominal points lie at 7 nA, which the
       13 nA rows do not sample: ten samples read mean less 3 sigma 41.1
       degrees at ff_hot in use and 41.4 at tt with SETTLE high.
     - serious
     - With the change not kept, the least nominal points stay at 13 nA,
       where the rows sample.
     - the four sampled rows
   * - Y3
     - Four sampled rows of eight points a run add about 65 core-minutes,
       past CI's 45 minutes.
     - serious
     - The sampled runs take range L alone, about 33 core-minutes, and CI's
       time is recorded in doc/run_time.rst.
     - CI's wall time
   * - Y4
     - The change's figures came from a core before the MIM contacts were
       narrowed, 1 to 1.3 degrees above the landed core's.
     - minor
     - Every figure of the records is from the landed extraction or says
       which it is from.
     - doc/attempts, loop_pm_mismatch_1
   * - Y5
     - The stacked MTF shifts VBP by 2.6 to 3.8 mV with the corner, which
       moves the tail and the push caps, and the response error at ff_hot
       read 7.59 against 7.38 %.
     - minor
     - Not kept with the change.
     - ``function``

Review of the macro
-------------------

The macro's plan (the drawn passives' amendment: macro, nets,
configurations and views) was given with the specification to one reviewer
with no part in it, who worked by hand with the kit's Magic rules and ran
three scratch cells through Magic's LEF writer. Its findings, and the
review's E15 and E16 on the landed tree, are below with their fixes. The
figures of the macro are from ``make pex`` and ``make macro`` in the CI of 48f1455
(build/pex/gebq_top.log, build/macro) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The strings beside the core's port edge widen the gap between banks
       and core to about 60 um, and with 10 um rings the macro reads 642.6
       by 597.4 um, 0.384 mm2 against 0.36.
     - moderate
     - The strings sit side by side under the core, the gap between banks
       and core is 9 um and the rings 2 um each: 594.4 by 600.4 um, 0.3569
       mm2.
     - ``signoff run signoff/gebq_channel.toml`` (gebq_channel.area_um2)
   * - M2
     - A bank's ports on the core's side force V1 or V3 along node A's
       spines for about 294 um, 15 to 29 fF against the 5 fF budget.
     - moderate
     - The banks are mirrored so that their switches and BOT face the
       macro's left edge, where V1 and V3 leave; V2 and OUT run along the
       bottom edge, away from A and X. A and X couple to no input and to
       OUT by less than 0.001 fF.
     - the W1 check's table in build/pex/gebq_top.log
   * - M3
     - Flat less leaves loses the couplings of Y to Z and of X to XS, which
       the top level joins, so A and X come out short by twice those
       couplings; and a subcircuit written from that same subtraction is
       held by a check that cannot fail.
     - moderate
     - The leaves' couplings between ports that the channel joins drop out
       of the leaves' sum. The reference is Magic's hierarchical extraction
       of the parent: its couplings, and its own wiring's capacitance. Its
       merge adjustments are left out, because they take X, A and OUT to
       16.1, 18.8 and 16.7 fF, below their wiring alone (33.0, 34.3 and
       42.5 fF), against 35.8, 35.3 and 49.2 fF from the flat macro less
       its leaves (Design failures, "Merge adjustments of the hierarchical
       extraction"). With them out the two agree within 3.1 % on every net
       and 0.01 fF on every coupling.
     - ``make pex``; tests/top_level.test, which doubles the top level,
       drops A to X and moves OUT's wiring, each of which fails
   * - M4
     - A coupling onto a bank's node E reaches A or OUT through 64.8 pF, and
       no named net shows it.
     - minor
     - C2 stands above C1, and no input passes the other bank's switch: V1
       leaves from C1's switch, V3 from C2's, V2 and OUT along the bottom.
       Node E is not reported by the check.
     - floor plan (layout/gebq_channel.tcl)
   * - M5
     - 100 fF on X costs about 2.3 degrees of the loop's margin, which has
       about 5 degrees at ss_cold and 13 nA.
     - moderate
     - X's top level is 35.8 fF on its shortest path that crosses no leaf
       and A only once. That is over the reviewer's 25 fF, and its cost is
       read on the loop rows: at tt and 13 nA the margin reads 50.21
       degrees against 50.26 before the macro.
     - every loop row in CI
   * - M6
     - Magic obstructs each layer over the bounding box of its own shapes
       only, and writes a ring labelled once as a pin on one side.
     - moderate
     - make macro draws a square of li and of each metal at every corner
       in its own session before ``lef write -hide``, so that each routing
       layer's obstruction is the whole macro; the pins are m3 rectangles
       of 2 by 1.1 um on the left edge and m2 ones of 1.1 by 2 um on the
       top edge, each centred on a router track, and VDD and VSS take a
       pin on the ring at the bottom edge.
     - signoff's lef check in ``signoff run signoff/gebq_channel.toml``
   * - M7
     - The macro's checks and a second extraction in gebq.toml would take
       CI past 45 minutes at 7.3 busy cores.
     - moderate
     - gebq.toml does not list the macro, so it is extracted once, in make
       pex, and gebq_channel.toml runs one bench point a corner. CI's time
       is in doc/run_time.rst.
     - CI's wall time
   * - E15
     - The datasheet did not give one tree: make corners ran 11 of 19
       benches on 88f3121, and corners-iref and thd-sweep-bp did not run
       on the final tree.
     - moderate
     - The long targets run on a clean clone of the macro's tree (see the
       datasheet for what ran and on which commit).
     - make corners, corners-iref, mc and datasheet
   * - E16
     - The README's results table gave two rows one title twice.
     - minor
     - The table names each row (scripts/doc/results_table.tcl), in its
       markdown and rst forms.
     - tests/results_table.test (names-1.1 to 1.3)

The reviewer also found RNG the one gate-only net at risk of the antenna
rule, which Magic's check confirmed on the first draft (ratio 424 on m2
against 400); it is mended by a jumper (Design failures, "Antenna ratio of
RNG's column").

Range L's own bias
------------------

RNG now sets the pair's tail as well as the banks. MTAIL is four equal
fingers MT1 to MT4 of 10/4 um, and in range L an nfet on RNG pulls the gate
of MT2 to MT4 to VDD, so range L runs at a quarter of range H's tail. The
plan for it was reviewed by hand before it was sized (R1 to R4 below), and
the sized change was given with the specification and the plan to one
reviewer with no part in it, who worked by hand and simulated nothing (L1 to
L9). Each finding was checked by a run, named in its row. The trial and
check runs were ``signoff sim`` on copies of the extracted tree with the
split tail (a copy of the landed core's extraction with MTAIL's devices
replaced, then the drawn core of b51e1bf); the CI figures of every row are in
the README.

.. list-table::
   :header-rows: 1
   :widths: 5 38 27 30

   * - id
     - failing case
     - fix
     - covered by
   * - R1
     - Switching the fold NF to NF3 would also take VBP, which biases both
       buffers' push caps (ML to ML4), below the 1.6 to 2.9 nA that range
       L's band-pass tone needs at its peak.
     - MTAIL alone is switched, at its fingers' gates; MTF, the fold and VBP
       are as before in both ranges.
     - thd_bp's print of the push's peak against its cap; bp_thd_l in make
       thd-sweep-bp
   * - R2
     - The fraction has little room: range L draws about 0.556 + 0.444 f of
       range H's power, so the 0.75 row holds for f up to 0.44.
     - f = 1/4. Range L reads 0.669 of range H's power at tt and 10 nA
       (32.62 against 48.74 nW) and 0.641 at ff_hot, where the dropped
       fingers leak most. A trial at f = 1/3 read 0.705.
     - row power_l_ratio
   * - R3
     - Range L's notch and response error move toward range H's as f0 over
       the crossover becomes equal in both ranges, and the rows that take
       the worse range would not show it.
     - The notch and ac posts print each range's depth and worst error. At
       f = 1/4 range L's notch reads 27.6, 26.8 and 30.6 dB at tt, ss_cold
       and ff_hot (38.3 dB at tt before), its notch-function error at most
       3.9 %, both still better than range H's 23.3 dB and 8.4 %.
     - notch and ac benches, per-range figures
   * - R4
     - A model that keeps range H's loop in range L stays within model_f0's
       3 % while its range-L Q and notch are wrong.
     - The model fits the OTA's loop in each range, with a row on range L's
       Q and notch and a planted fault that drops range L's parameters.
     - the model's range-L row and its fault
   * - E17
     - The model's mode record ran under the trapezoidal rule because
       Gear's rule stopped at the RNG edge at ff_hot, with the cause not
       traced.
     - Traced and mended in the model fitted per range (Model against
       transistors in the datasheet).
     - make model at every corner
   * - L1
     - Range L's noise at 25 Hz was estimated by hand at 6.7 uV/rtHz at
       ss_cold against 5, because white noise rises as the square root of
       the tail's cut and flicker as the lower frequency.
     - Measured before the fraction was fixed: 3.20, 3.04 and 3.92
       uV/rtHz at tt, ss_cold and ff_hot (range L, 25.1 Hz, f = 1/4, a
       scratch copy of the noise bench), so the estimate is not borne out.
       Row lp_noise_l reads at most 3.90 uV/rtHz (CI on dbace6a).
     - row lp_noise_l
   * - L2
     - A string of 136 units has both ends on one edge, so one port of R1
       and of R2 moves and lengthens the macro's tracks. Built first with
       136 units, node A's top level read 39.9 fF and OUT's 53.6 fF against
       35.3 and 49.2 before.
     - The strings are 135 units, an odd count, which raises f0 by about
       1.5 %. The top level reads X 36.4, A 36.0 and OUT 48.9 fF (make pex
       on b51e1bf).
     - make pex's top-level check; bp_f0_l and f0_ratio at both IREF ends
   * - L3
     - The mode bench stepped RNG from H to L alone. On the other edge the
       dropped fingers' gate falls to VBP through the weak pass device.
     - The mode bench runs both edges, and its settled test also holds the
       dropped fingers' gate within 1 mV of its end level. At ff_hot both
       edges recover in 100.4 and 100.9 ms, inside the SETTLE pulse, and in
       range H the gate settles 0.47 mV below VBP.
     - row rng_recovery (both edges)
   * - L4
     - Loop figures were given at tt alone, and the sampled rows still ran
       range L.
     - The loop bench on b51e1bf at every corner and both IREF ends: range
       L 65.3 to 85.7 degrees in use and 72.4 to 88.1 with SETTLE high,
       range H 51.0 to 68.6 and 58.6 to 82.8, as before. The sampled rows
       run range H.
     - every loop row
   * - L5
     - The pass device's thermal noise on the dropped fingers' gate in
       range H may be under-modelled by BSIM4, as at the pseudo-resistors.
     - Bounded by a run: a noisy resistor of 30 or 300 Mohm across the pass
       device moved range H's input-referred noise at 100 Hz at tt from
       2.4967 to 2.4967 and 2.4965 uV/rtHz, so it is not restored in the
       noise bench.
     - scratch noise runs at tt
   * - L6
     - Range L's lower tail moves the input parts' drain diodes down by
       about 42 to 53 mV, and the offset and model benches ran range H
       alone.
     - Range L's operating point read at each corner: the A diodes at 0.126
       to 0.138 V at ff_hot (four thermal voltages are 0.118 V), 0.191 V at
       tt and 0.239 V at ss_cold. The offset in range L over the 30 samples
       at tt reads -8.39 and +7.67 mV at mean and 3 sigma. The model benches
       run with RNG set.
     - scratch power and offset runs with RNG high
   * - L7
     - An lvt pull-up on RNG would leak into the dropped fingers' gate in
       range H if RNG's low level sat some hundreds of mV above VSS.
     - The pull-up SWL is an nfet_01v8; SWH, which must pass VBP from a
       rail-level gate, stays lvt.
     - schematic and core LVS
   * - L8
     - The added rows' CPU time was not planned.
     - Measured in the CI of dbace6a against that of 48f1455: the range-L
       low-pass THD about 4 minutes a corner (the same point count as range
       H's), the second mode edge about 1 minute and the second start-up
       state about 4 and 1 minutes a corner; the benches took 189.0
       core-minutes against 149.5, and CI 42 min 27 s, of which one planted
       fault took 17 minutes (doc/run_time.rst).
     - CI's wall time
   * - L9
     - A row with a limit outside CI is never gated.
     - Not followed: bp_thd_l takes 30 to 60 minutes a run, so its 7 and 10
       nA records stay in make thd-sweep-bp, and the datasheet names the
       run.
     - make thd-sweep-bp

The reviewer also suggested a dummy finger at each end of the tail. It is
not drawn: the fingers sit beside the buffers' bias resistor in one row, and
the tail's current sets only the OTA's Gm, whose spread the loop and f0 rows
already carry.

Fourth-order cascade, first cut
-------------------------------

The cascade is channel 1, a follower and channel 2 (cells/gebq_cascade.spice).
The follower, gebq_follow, is the core's bias cell, OTA and X buffer at the
core's sizes with no Z copy, simulated as a schematic with estimated wire
loads (cells/gebq_follow_wires.spice) until it is drawn. The plan's findings
K1 to K4 and the landing's E18 to E21 are listed first with what covers them.
The sized first cut was then given with the specification and the plan to
one reviewer with no part in it, who simulated it on a scratch copy of
e85a423 (C1 to C7). Its figures are that reviewer's runs; the runs named in
the last column are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 5 38 27 30

   * - id
     - failing case
     - fix
     - covered by
   * - K1
     - One IREF pin into three reference diodes gives each block a third of
       its reference.
     - The cascade's IREF pin joins the three MREF diodes and takes three
       times a block's reference; every cascade deck feeds it 3 iref, so
       each block runs at the channel rows' 7, 10 or 13 nA.
     - the cascade decks' IREF source; the Ports table
   * - K2
     - The offset budget leaves no room for a 30-sample row.
     - Not built in the first cut; the split came with the redrawn core
       ("Offset split and the drawn follower", D1 and D2).
     - row cascade_offset, in CI
   * - K3
     - The cascade's benches at three corners take CI past 45 minutes.
     - Only the cascade's power row is in CI until the follower holds; the
       other rows' benches were timed at tt and ss_cold (doc/run_time.rst).
     - CI's wall time; make cascade
   * - K4
     - A pin on channel 1's OUT cannot be budgeted.
     - gebq_cascade has no port on channel 1's OUT; the cascade's post fits
       channel 1 at FOUT and channel 2 as OUT over FOUT.
     - cells/gebq_cascade.spice; cascade_ac's section figures
   * - E18
     - A planted fault's model bench at ss_cold took 13 to 18 minutes of
       true gmin stepping and set CI's time.
     - The model bench's channel decks run on KLU (Design failures, "Model
       fault's range-H points by true gmin stepping"); the faulty core's
       bench at ss_cold took 248 s against 1056 s, and the fault still
       fails model_f0 at every corner.
     - the fault zbuf_miller_undersized in CI; doc/run_time.rst
   * - E19
     - The supply rejection moved by up to 10.6 dB between a641df8 and
       7724b37, untraced.
     - Traced by runs on worktrees of ec55386 and c6890fb and on copies of
       the layout script with one part of c6890fb each: the port spines had
       put VDD's spine two slots from the Z copy's pull gate, whose
       coupling from VDD rose from 0.59 to 6.83 fF, and Z carries that
       ripple into A as a current that the X loop does not see. The core's
       script now puts bias_n's spine between the pull gates' and the
       ports' (1fb8fea), which takes the coupling to 0.57 fF and the
       rejection at tt to -35.5, -48.0 and -38.0 dB in range L and H at 50
       Hz and range H at 100 Hz, against -34.2, -41.9 and -35.1 dB (Design
       failures, "Supply spine beside the Z copy's pull gate"). Range L at
       tt still reads 7.6 dB less than on c6890fb, with its own tail and
       the macro's top level between the two, not traced. The cascade
       reads -29.5 dB at its worst at tt.
     - psr and cascade_psr, rows psr_worst and cascade_psr_worst without a
       limit (make datasheet, not run on this tree)
   * - E20
     - The README and datasheet grew past the product.
     - The README gives the rows with a limit; the rows without one are in
       the datasheet, from the same CI.
     - read at landing
   * - E21
     - Range L's band-pass tone at ff_hot and 7 nA still moves at 1.5 s.
     - Not run in this step: the record is lengthened until its last two
       windows agree within 0.5 dB when the long targets run on the drawn
       cascade's tree.
     - make thd-sweep-bp, not run here
   * - C1
     - Without the Z copy the follower's crossover lies past the zero of
       CC and RZ: at tt and 13 nA in range H, 24.5 degrees in low-pass
       (18.9 kHz), 30.3 in band-pass, 32.1 in high-pass; doubling CC alone
       gave 28.3.
     - The follower has its own X buffer, gebq_fbuf, class A: a push of
       32/2 from VDD, a pull of three 128/4 on VBN at 22 nA at tt, CC 50 um
       square and RZ three 160 um units. Its loop's least margin over the
       16 states reads 62.7, 66.1 and 61.3 degrees at tt, ss_cold and
       ff_hot at 13 nA and 59.6, 62.9 and 58.9 at 7 nA (follow_loop on
       eebfff5, the follower's schematic with estimated wire loads). A
       first class-AB buffer at four times the core's current held 54.8 to
       71.4 degrees (follow_loop on d5b03c6) but rang at start-up at
       ss_cold (Design failures, "Follower's start-up limit cycle at
       ss_cold"). (A stub of the Z copy's CC and RZ to VSS had given 61.0
       degrees in low-pass at tt in the reviewer's run but did not start in
       the cascade at ss_cold.)
     - row cascade_follow_loop, in CI
   * - C2
     - Under the band-pass load at 7 nA the loop holds 44.1 and 36.0
       degrees in range H (SETTLE low and high) even with the stub: the
       load is C2 into channel 2's node A, which the Z copy leaves nearly
       floating, and reads a negative real part near 1 kHz.
     - With gebq_fbuf the least margin of the 16 states, which hold the
       band-pass load in both SETTLE states, reads 58.9 to 66.1 degrees
       over the corners and IREF ends; the row runs with all of channel 2
       as the load.
     - row cascade_follow_loop, in CI
   * - C3
     - The schematic core reads the loop 10 to 15 degrees better than the
       extracted one, and estimated node capacitances recover only 8.7 of
       the 15.5 degrees.
     - The schematic follower must hold its row by that gap until it is
       drawn; its row is judged on the extraction once drawn.
     - row cascade_follow_loop; the follower's locked row once drawn
   * - C4
     - The cascade's range-H notch error is 13.6 % at 10 f0 against 10 %,
       the two sections' high-side gain deficits adding (8.8 and 8.5 %
       alone).
     - Out of reach after four attempts (doc/attempts, cascade_function_1
       to 4): an ideal unity follower leaves 9.54, 8.99 and 10.45 % at tt,
       ss_cold and ff_hot, and the class-A follower reads 11.53, 11.26 and
       12.65 %.
     - row cascade_function, in CI and pending
   * - C5
     - One transient cannot hold two cold start-ups: after 300 ms with the
       supply off one channel's OUT still sits at 0.153 V.
     - Two runs a corner, one per RNG state, each a ramp and one RNG edge
       (cascade_startup, at = rangel 0 and 1); with the class-A follower
       each settles in 100.3 to 124.7 ms and recovers in 100.3 to 124.7 ms.
     - rows cascade_startup and cascade_rng_recovery, in CI
   * - C6
     - The follower's loop row alone took 69.8 core-minutes, 49.5 of them
       at ss_cold with three states on a transient point; the cascade's
       benches come near 171 core-minutes by hand, and 330 core-minutes
       would put CI past 45 minutes.
     - The follower's loop bench solves each state once by alter without a
       reset and reads Tian's two injections from one S-parameter sweep; the
       cascade's decks start from Newton at each corner's own levels
       (Design failures, "Cascade operating point by Newton from its own
       levels"), so that cascade_ac takes 21 to 27 s a corner against 104
       to 309 s; the rows met or out of reach are in CI.
     - doc/run_time.rst
   * - C7
     - The high-pass gain read at 10 kHz reads the follower, 0.147 of the
       input in range L, and puts the cascade's high-pass error at 820 %.
     - The cascade's post reads each high-pass at ten times its band-pass
       centre.
     - cascade_ac's err_hp figures

Offset split and the drawn follower
-----------------------------------

The cascade's offset adds the two channels' and the follower's through the
low-pass's unity DC gain. Before the split was sized, each device's share was
measured on c44111f by linear sensitivity: the offset bench's own deck at tt,
IREF 10 nA, range H, SETTLE low, with a source in series with the gate of
every MOS of the extracted core (303 devices) and of the schematic follower
(67 devices), each shifted by plus and minus its own Vth sigma (the kit's
sw_mm_vth0 over the root of its area, with the plain nfet's W and L factors;
the kit draws no current-factor mismatch). The decks were run and summed
outside the project under signoff's start-up file. One of the 606 channel
points, an FY finger at plus sigma, converged on the circuit's second DC
solution (OUT 300 mV from VCM) and was taken from its other side.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - group
     - channel
     - follower
   * - push MP of the X and Z buffers
     - 34.4 %
     - 0.0 %
   * - well followers FX and FY
     - 19.3 %
     - 36.8 %
   * - pull stacks MN
     - 9.0 %
     - 0.0 %
   * - output loads P15 and P16
     - 8.3 %
     - 14.2 %
   * - input parts M1A to M2C
     - 12.9 %
     - 21.1 %
   * - recycling mirrors and sinks N3 to N13
     - 14.4 %
     - 26.3 %
   * - well sinks and push caps
     - 1.6 %
     - 1.4 %
   * - sigma predicted
     - 2.81 mV
     - 2.02 mV

The follower's X buffer lies inside its loop, so the push term that sets a
third of the channel's variance, the Z copy's current error through R2, is
absent from it. The channel's part of the split was sized and costed on
copies of the extracted core with the resized devices edited in (no new
wiring), with signoff sim on scratch configurations:

- Push MP at 24/12 (2.25 times the area) and FX and FY at 80/1 (four times),
  W/L and currents kept: the nominal loop's least margin in use 49.7 degrees
  (tt, 13 nA; 50.5 at ff_hot and 7 nA, landed 51.2 at its least), the
  channel's offset row 6.37 mV over its 30 samples (landed 8.10), the cascade
  9.94 mV with the follower on the resized OTA (landed 13.15). This is the
  channel's split as built.
- Push MP at 32/16 with FX and FY at four times: offset row 5.91 mV, but the
  nominal margin fell to 45.6 degrees at ff_hot and 7 nA and 48.8 at tt and
  13 nA, leaving nothing for the wiring of a larger core (Design failures,
  "Push at four times its area for the cascade's offset").
- FX and FY at four times alone: about one degree of margin.
- A follower-own OTA with its mirrors, sinks and loads at four times the area
  at the same current lowered its loop's least margin to 45.6 degrees at tt
  and 7 nA (12/3: 53.8) for no gain on the 30 seeds.

The sized split was given with the specification and the plan to one
reviewer with no part in it, who worked by reading and hand calculation and
simulated nothing (D1 to D9). The follower's part of the split then took the
plan's three times (D2). The last column names the project's runs.

.. list-table::
   :header-rows: 1
   :widths: 5 38 27 30

   * - id
     - failing case
     - fix
     - covered by
   * - D1
     - The split predicts a cascade sigma of 3.66 mV against the plan's 3.4
       (channels 2.29, follower 1.72), so a 30-sample row at tt passes 12 mV
       on only about two seed sets in three; the landed seeds draw low
       (channel 2.68 against 2.81 predicted, follower 1.72 against 2.02),
       and the draws move when the follower is drawn.
     - The channel alone cannot close it (the push would need about ten
       times its area), so the follower is scaled three times (D2), which
       takes the prediction to 3.39 mV (channels 2.29, follower 0.99).
     - row cascade_offset, in CI: 7.99 mV on 47d095f (channel 1 1.56,
       the follower 1.05 and channel 2 2.12 mV on the 30 seeds)
   * - D2
     - The plan's way to the budget, the follower scaled three times in
       currents, widths and CC together, keeping its poles and its MREF, was
       not tried: about 0.99 mV, a cascade of 3.39 mV. Its input capacitance
       on channel 1's OUT grows about threefold.
     - Built: the follower's own bias and OTA leaves (gebq_fbias, gebq_fota)
       are the core's at three times every width but MREF's and the range
       switches', RB and RZ at a third, and gebq_fbuf at three times with
       CC at 15 pF. On the schematic follower with the split's channels
       (scratch copies of c8de700) the follower read 0.85 mV and the
       cascade 9.59 mV on the 30 seeds, the follower's loop at least 66.2
       degrees, the cascade's noise 4.41 uV/rtHz at ff_hot (4.64 before),
       and its range-L centre 26.48 Hz at ss_cold. The extra input
       capacitance is budgeted, not taken out of channel 1's C1: C1 runs
       to V1, which the notch drives, while the follower's input runs to
       ground, so a smaller C1 would restore channel 1's centre but deepen
       the notch's gain deficit above its centre, which sets the cascade's
       response error (out of reach). That error rose from 11.74 to 13.14
       and 14.33 % at tt for the follower at one, two and three times.
     - rows cascade_offset, cascade_f0_l, cascade_q_h, cascade_function,
       cascade_lp_thd and cascade_lp_noise on the drawn follower, in CI. The
       CI on 47d095f reads the cascade's offset at 7.99 mV (sigma 2.58),
       its response error at 15.98 to 18.45 %, its low-pass THD at -43.39 dB
       at ss_cold (-48.4 in the CI of 4774511), its noise at 4.39 uV/rtHz at
       ff_hot, its range-L centre at 26.44 Hz at ss_cold and its power at
       0.266 uW, and the follower's loop at 66.44 degrees or more.
   * - D3
     - The costing left out range L, the 10 nA rows, the sampled loop rows,
       the follower's loop away from tt and the model at ss_cold, where
       model_range_l read 2.986 % against 3.0.
     - Run on the edited copy: the loop bench prints range L beside range H
       (its pm takes the worse, range H); at 10 nA the least margin is
       55.0 degrees at tt; model_range_l 2.156 % at ss_cold.
     - rows loop_pm, loop_pm_iref, loop_pm_settle_iref, model_range_l and
       cascade_follow_loop on the drawn blocks, in CI
   * - D4
     - The macro's script placed the core's joins at fixed core-local
       coordinates, which go stale when the core grows.
     - The macro's script reads the core's joins, spines and top from the
       core's own port labels and outline (37f8adc). The core grew from
       247.07 by 443.0 to 247.07 by 448.0 um, the macro stays 594.4 by
       600.4 um, and make pex reads the top level's X at 37.72 fF, A at
       35.64 fF and A to X at 5.32 fF (35.54 and 5.22 before).
     - gebq_channel's configuration; make pex's top-level budgets
   * - D5
     - One sensitivity point fell onto a second DC solution.
     - It is the operating-point solver's, from a nodeset at VCM with one
       device shifted: every sample of the offset rows lands within 7 mV of
       VCM, and the start-up rows show the circuit leaving any other state
       from a supply ramp at every corner. Start-up with that device
       shifted was not run.
     - rows startup, startup_fast and cascade_startup
   * - D6
     - A longer L at the same W/L moves the well followers' Vgs, and with
       it the pair's source and the tail's headroom (out of reach).
     - Kept. At the offset bench's point RX and RY rest 12.8 mV higher at
       tt and 17.4 mV at ss_cold, and the tail's Vsd 9.1 and 12.2 mV lower
       (op decks on 37f8adc against 4774511); range H's lp_thd at ss_cold
       reads -52.26 dB against -56.14 (signoff sim thd on 37f8adc), and the
       out-of-reach tail_headroom falls with it.
     - rows tail_headroom, lp_thd
   * - D7
     - The follower's FY grows on channel 1's OUT by about 0.14 pF, about
       0.35 % of channel 1's range-H centre.
     - Carried in the cascade's rows, with the rest of the follower's
       input capacitance (D2).
     - rows cascade_f0_ratio, cascade_q_h
   * - D8
     - The lower second pole adds about 0.3 % of response error.
     - Read in the function rows.
     - rows function, cascade_function
   * - D9
     - FX and FY lie side by side, not in common centroid, so a gradient
       term grows as they widen.
     - Kept side by side: the sampled rows carry the kit's random term,
       which the kit models alone.
     - row offset
