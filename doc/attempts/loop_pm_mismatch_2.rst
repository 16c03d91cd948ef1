Loop under mismatch, attempt 2: a shorter nulling resistor
==========================================================

What was changed
   RZ of both buffers (three res_xhigh_po units of 0.35 by 1160 um,
   25.6 Mohm at tt) shortened to 0.85 of its length (units of 986 um) and
   to 0.9 (units of 1044 um), in copies of the extracted core and of the
   buffers' schematic netlists, nothing else moved.

Why
   The crossover lies above the zero of CC and RZ, where the loop's gain
   is nearly flat and set by Gm and RZ rather than by Gm over CC. A shorter
   RZ lowers the crossover (7040 Hz to 4881 Hz at 0.85) into a region where
   the phase falls about half as fast, while the gain at 100 Hz, and so the
   gain at f0, stays (34.40 dB against 34.41 dB). Every device's share of
   the margin then shrinks by 0.55 to 0.75 (MTF 2.21 to 1.19 degrees,
   XP15 1.79 to 1.19, N3L 1.12 to 0.76, MTAIL 0.79 to 0.55), while its
   share of the crossover grows (MTF 4.87 % to 5.74 %).

   At tt, 13 nA, SETTLE low, nominal die (decks built from the loop bench's
   run deck, kept outside the project):

   ========  ==========  =======
   RZ        crossover   margin
   ========  ==========  =======
   0.70      3664 Hz     46.6
   0.75      3908 Hz     53.5
   0.80      4303 Hz     58.4
   0.85      4873 Hz     60.4
   0.90      5583 Hz     59.1
   0.95      6335 Hz     55.5
   1.00      7040 Hz     51.0
   1.10      8203 Hz     42.3
   ========  ==========  =======

How it was run
   `signoff sim build/cand/gebq_a.toml loop --corner tt --samples 30 --at
   iref=13e-9 -j 3`, the same at ss_cold, and `... loop --corner
   tt,ss_cold,ff_hot --at iref=7e-9,10e-9,13e-9`, where gebq_a.toml is
   signoff/gebq.toml with the core's extracted and schematic keys on the
   edited copies (build/cand), on ec55386. The rows at tt are from
   `signoff sim ... ac noise power --corner tt`, beside the same run of
   signoff/gebq.toml.

Figures at 0.85
   Nominal margins, SETTLE low and high:

   ========  =============  =============  =============
   corner    7 nA           10 nA          13 nA
   ========  =============  =============  =============
   tt        47.8, 40.8     57.9, 54.8     60.4, 64.6
   ss_cold   59.0, 51.7     66.8, 65.1     65.4, 74.3
   ff_hot    41.3, 49.6     51.1, 59.0     57.2, 66.4
   ========  =============  =============  =============

   Thirty samples at 13 nA, SETTLE low (SETTLE high of the same runs):

   ========  =============  =============  ==============  ==============
   corner    mean           sigma          less 3 sigma    less 3.4 sigma
   ========  =============  =============  ==============  ==============
   tt        59.81 (64.09)  3.03 (1.62)    50.74 (59.25)   49.53 (58.60)
   ss_cold   64.76 (73.75)  4.56 (1.66)    51.08 (68.78)   49.26 (68.11)
   ========  =============  =============  ==============  ==============

   At tt the response error reads 7.80 % (7.92 % on today's core in the
   same run), band-pass f0 36.54 Hz and 146.65 Hz, Q 1.014 and 1.076,
   the ratio 4.013, noise 2.509 uV/rtHz (2.510) and power 0.0490 uW
   (0.0490). RZ carries no DC current, so the operating point and the
   offset are those of today's core.

Result at 0.85
   Not met at 0.85. The sampled rows at 13 nA pass at both corners, but
   the low end of IREF fails: at 7 nA the margin reads 41.3 degrees in
   use at ff_hot and 40.8 with SETTLE high at tt. The buffers' current
   falls with IREF, so the RZ that places the zero best at 13 nA lies too
   close to the inverse of the buffers' gm at 7 nA, most of all with SETTLE
   high. Of the 7 nA points, the tightest fall by about a degree for each
   percent of RZ (tt with SETTLE high 60.1, 54.1, 47.6 at 1.0, 0.95, 0.9;
   ff_hot in use 58.0, 52.9, 47.3), which bounds RZ at about 0.89.

Figures at 0.9
   The same commands on build/cand/gebq_d.toml. Nominal margins, SETTLE
   low and high:

   ========  =============  =============  =============
   corner    7 nA           10 nA          13 nA
   ========  =============  =============  =============
   tt        53.8, 47.7     61.0, 61.5     59.1, 70.6
   ss_cold   63.6, 58.4     67.4, 71.6     61.1, 79.9
   ff_hot    47.3, 55.9     56.6, 65.7     60.9, 73.1
   ========  =============  =============  =============

   Thirty samples at 13 nA, SETTLE low (SETTLE high of the same runs):

   ========  =============  =============  ==============  ==============
   corner    mean           sigma          less 3 sigma    less 3.4 sigma
   ========  =============  =============  ==============  ==============
   tt        58.59 (69.97)  4.23 (1.66)    45.92 (64.98)   44.23 (64.31)
   ss_cold   60.79 (79.07)  5.59 (1.76)    44.02 (73.80)   41.79 (73.10)
   ========  =============  =============  ==============  ==============

   At tt the response error reads 7.84 %, band-pass f0 36.54 Hz and
   146.58 Hz, Q 1.014 and 1.076, the ratio 4.011, noise 2.509 uV/rtHz and
   power 0.0490 uW.

   Not met either. Every nominal point holds 45 degrees (47.3 at ff_hot
   and 7 nA in use is the least), and tt holds mean less 3 sigma, but at
   ss_cold the margin spreads by 5.6 degrees and mean less 3 sigma reads
   44.0. Attempt 1 adds MTF at four times its area to RZ at 0.9.

Buffers at 1.5 times their current
   A nominal trial (not sampled) widened the pull
   stacks (nfet_01v8 8/4 to 12/4) and the push (pfet_01v8_lvt 16/8 to
   24/8) of both buffers and swept RZ again. It reads 61.5 degrees at tt
   and 13 nA with RZ at 0.66 of today's length, where tt at 7 nA with
   SETTLE high reads 46.3, so the pair of tightest points moves by about
   1.5 degrees over RZ at 0.9, at the cost of the Z copy's offset, which
   grows with the buffers' current.

What bounds it
   The crossover at 13 nA lies past the Miller zero, where the loop's gain
   is nearly flat, so each percent of the OTA's Gm moves it by about
   1.1 % and the margin by half a degree. A shorter RZ takes the
   crossover down to where the phase falls slower, but the buffers' gm
   falls with IREF and with temperature, so the same RZ lies too close to
   1/gm at 7 nA and at 70 C, most of all with SETTLE high. Between 0.89
   and 1.0 of today's length no RZ holds both the sampled 13 nA rows and
   45 degrees at 7 nA over the specified supply and temperature range.
   The spread itself lies for 59 % of its variance in XP15, XP16 and the
   N3/N5 pairs, which carry a fifth of a side's current, so their area
   can grow only with the current of the whole OTA, its Miller capacitor
   and the buffers, whose current the offset row bounds (Design review,
   X2 and X3).

