Design review
=============

The plan was reviewed before any design work, from the specification and the
plan alone. Concrete cases were worked by hand, with device operating points
supplied, and no circuit was simulated. Each finding is
listed with the fix that the plan now carries and the run that covers it. A run
marked pending in ``signoff/pending`` does not yet meet its row.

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
       tone of the ``thd`` bench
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
       ff_hot); the ``thd`` bench runs 0.4 s before its measured periods.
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
     - Open. Corner closure of the core will take the gates' DC level from a
       replica and widen the recycling diodes.
     - ``lp_thd`` row at every corner (pending at ff_hot); ``thd`` prints
       the tail's least source-drain voltage (38 mV at ss_cold)
   * - F2
     - The input-gate pseudo-resistor conducts one way more than the other,
       so a 104 mV tone at ff_hot lifts the gates by 57 mV within a second,
       and it is 23 Gohm at ff_hot against the plan's 100 Gohm.
     - serious
     - Open. A balanced pseudo-resistor of higher resistance is planned for
       corner closure.
     - ``lp_thd`` row at every corner (pending at ff_hot) and ``startup``
   * - F3
     - The class-AB pull gate's pseudo-resistor at Vgs = 0 is 65 to 73 Mohm at
       ff_hot, which puts the coupling corner at 2.8 kHz, so the pull half is
       a fixed current in band and clips the range-L band-pass near f0.
     - serious
     - Fixed. The pseudo-resistor's gate is now driven by an inverter of
       SETTLE: VSS while SETTLE is high (reset), VDD otherwise, which leaves it
       deeply off, and no n+ diffusion is on GN. GN sits exactly on VBN at tt.
     - ``thd`` bench (range-L band-pass tone) and ``ac`` at ff_hot
   * - F4
     - That same device's thermal noise at tt (12.8 Gohm, corner 14.5 Hz)
       puts 2.1 uV/rtHz on GN at 100 Hz, which is 5.5 uV/rtHz at the input
       through both pull halves and R2, and ngspice reports only part of it
       (18 uV rms on GN against the 69 uV of kT/C).
     - serious
     - Fixed with F3: the device is now deeply off, so its noise lies far
       below the band. The input-gate pseudo-resistors are not yet checked
       the same way.
     - ``lp_noise`` row; a kT/C check of the quasi-floating nodes is still to
       be written
   * - F5
     - Offset: the DC transconductance is bulk-only (11.2 nS against 47.8 nS
       at AC), so mismatch is amplified about 4.3 times; sigma is 14.5 mV at
       tt from the OTA and 4.9 mV from the Z current error.
     - serious
     - Open. Larger input parts and mirrors, or offset stored on the gate
       capacitors during SETTLE.
     - ``offset`` row, 30 samples at tt (pending, 13.7 mV sigma)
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
     - Open, for corner closure.
     - ``ac`` and ``loop`` rows at ff_hot
   * - F8
     - The push cap does not track R2: the range-L band-pass at ff_hot needs
       2.4 to 2.8 nA of the 3 nA cap.
     - minor
     - Open, for corner closure.
     - ``thd`` range-L band-pass tone at ff_hot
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
