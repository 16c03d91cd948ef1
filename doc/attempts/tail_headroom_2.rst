Tail headroom, attempt 2: gates on a well follower, parts at L = 0.15 um
=======================================================================

What was changed
   Each input gate returns through a symmetric pseudo-resistor to a source
   follower of its own well, and the input parts are shortened to
   L = 0.15 um. This puts the pair's source about 70 mV lower than with
   the parts at L = 0.18 um, which gives the tail its budget.

How it was run
   0.3 s transients of the thd bench's tone (low-pass in range H, 100 mV
   peak at 40 Hz), THD read over the last period, on the schematic core
   during the work that led to commit 56d27c8.

Figures
   - Tail source-drain voltage at the positive peak: 104 mV at ss_cold,
     which meets the 0.1 V limit.
   - The parts were left 20 to 30 mV across them at the negative peak.
     The X loop's tracking error went asymmetric (+1.4 and -3.6 mV).
   - Low-pass THD: -29 dB at tt and -27 dB at ss_cold, against -40 dB.

Result
   Not kept. The headroom taken from the parts costs far more THD than the
   headroom missing at the tail (Design failures, "Parts crushed at the
   negative peak").
