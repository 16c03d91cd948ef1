Tail headroom, attempt 1: input gates at VSS, parts at L = 0.2 um
================================================================

What was changed
   The first cut of the core. The input parts are pfet_01v8 at
   L = 0.2 um, driven at their n-wells, with their gates resting at VSS
   through the pseudo-resistor, so the pair's source follows the input
   common mode one threshold above the wells.

How it was run
   The thd bench (low-pass in range H, 100 mV peak at 40 Hz), which prints
   the tail's least source-drain voltage over the tone, by signoff sim at
   each corner on the schematic core of commit 7e3ad44.

Figures
   - Tail source-drain voltage at the positive peak: 38 mV at ss_cold.
     At ss_cold a part's source sat at 0.426 V and followed a +115 mV well
     peak to 0.537 V, and the tail current fell from 2.83 to 1.95 nA.
   - Low-pass THD: -56.5 dB at best and -36.1 dB at ff_hot, where a part
     had 72 mV across it at rest.

Result
   Not met. No length of the parts lifts the tail while the gates rest at
   VSS, because the source is set by the wells and the threshold alone.
   The gates were moved onto a follower of their own well (attempt 2).
