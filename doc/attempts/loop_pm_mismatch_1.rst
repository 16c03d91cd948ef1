Loop under mismatch, attempt 1: the fold diode MTF at four times its area
=========================================================================

What spreads the margin
   Each device of the extracted core was shifted by plus and minus its own
   Vth sigma, through a source in series with its gate, on the nominal die
   at tt, IREF 13 nA, range H, SETTLE low. Each sigma is the kit's own
   term, sw_mm_vth0 of models_global.spice over the root of the device's
   area (nfet_01v8 5.456 mV um for the lvt device and 3.356 for the plain
   one with its W and L factors, pfet_01v8 5.856, pfet_01v8_lvt 10.89), and
   the poly and MIM terms (4.64 % um and 0.47 % um) for RZ, RB, CC and CB.
   The fingers of a device share its shift, whose sigma is that of the
   whole device. The variances of a group's devices add.

   ============================================  =======  =======  =======  =======
   group                                         fu %     PM deg   fu var   PM var
   ============================================  =======  =======  =======  =======
   input parts M1A to M2C                        1.03     0.03     1.4 %    0.0 %
   recycling mirrors N7, N9, N11, N13            0.17     0.56     0.0 %    1.7 %
   N3/N5 pairs (N3L, N5L, N3R, N5R)              3.63     2.17     17.8 %   24.8 %
   output loads XP15, XP16                       4.31     2.55     25.1 %   34.5 %
   tail MTAIL                                    1.61     0.79     3.5 %    3.3 %
   fold diode MTF                                4.87     2.21     32.0 %   25.9 %
   fold copy NF stack                            0.51     0.23     0.3 %    0.3 %
   Widlar MB, MTD, MTN, MREF, NB stack, RB       3.47     1.25     16.3 %   8.3 %
   push MP                                       0.02     0.01     0.0 %    0.0 %
   push caps ML                                  0.30     0.10     0.1 %    0.1 %
   pull stacks MN                                1.58     0.48     3.4 %    1.2 %
   hold pair, limiter, SETTLE switches           0.09     0.03     0.0 %    0.0 %
   well followers and pseudo-resistors           0.08     0.02     0.0 %    0.0 %
   RZ, CC, CB                                    0.22     0.10     0.1 %    0.0 %
   all (root of the sum of squares)              8.61     4.35
   ============================================  =======  =======  =======  =======

   Every shift that raises the crossover lowers the margin, by 0.45 to
   0.6 degrees a percent (0.36 for the Widlar, which raises the buffers'
   current with the tail's). The margin spreads because the crossover
   does.

Mechanism
   - MTF sets VBP, from which MTAIL mirrors the 32.9 nA tail. A 2.03 mV
     shift moves VBP by as much and the tail by 4.3 % (gm/Id of MTAIL
     21.2 /V). The push caps sit in triode (2 mV across each), so the
     buffers' 1.46 nA does not move, and the crossover follows the OTA's
     Gm, 4.87 % for 4.3 % of tail.
   - The recycling leaves N3/N5 and XP15/XP16 a fifth of a side's current
     (3.3 to 3.4 nA of 16.5 nA), at gm/Id of 30.5 /V (N3/N5) and 23.7 /V
     (XP15/XP16). Their mirror gains multiply the signal on its way to the
     output node, Gm being proportional to the sum of the two sides' gains,
     and the DC balance at the output is met by a small input offset that
     moves the mirrors' currents by only 3 % (XP15 at plus sigma: N3L
     -3.2 %, N3R +3.5 %). A 2.72 mV error in XP15 or XP16 is a 6.5 % gain
     error and 3 % of Gm, and 1.36 mV in an N3 or N5 is 4.2 % and 2 %.
   - The loop's phase falls quickly past 3 kHz (-94 degrees at 3 kHz, -110
     at 5 kHz, -129 at 7 kHz, -152 at 10 kHz), about 60 degrees per unit of
     ln f at the crossover, while its gain falls 20 dB a decade, so a
     percent of Gm is 1.1 % of crossover and about half a degree.

Against samples
   Thirty fixed-seed samples at tt and 13 nA (SETTLE low) read a crossover
   of 7065 Hz with a sigma of 715 Hz (10.1 %) and a margin of 50.79 degrees
   with a sigma of 5.15, 35.34 at mean less 3 sigma and 33.28 at mean less
   3.4 sigma. Each sample's own draws, read back from the kit's delvto of
   every device and put through the table's sensitivities, predict its
   margin within 0.35 degrees (sigma of the residual) and its crossover
   within 48 Hz, with a correlation of 0.999 for both. Over these 30 draws
   the prediction's sigma is 5.42 degrees, against 4.35 for the kit's
   population, so the samples are linear and seeds 1 to 30 draw wider than
   the population. At ss_cold the same seeds read 50.21 degrees with a
   sigma of 5.77 (32.91 and 30.60).

How the sensitivity was run
   The decks were built from the loop bench's own run deck and cells of
   `signoff sim signoff/gebq.toml loop --corner tt --at iref=13e-9`, with
   a source in series with the gate of every device group of the
   extracted core, and were run and summed outside the project, as were
   the read-back of each sample's draws and its prediction. The samples
   are from `signoff sim signoff/gebq.toml loop --corner tt --samples 30
   --at iref=13e-9 -j 4` (and ss_cold) on ec55386.

   Every deck must run under signoff's own start-up file (ngspice with
   SPICE_USERINIT_DIR on the folder that holds it), because without
   `set ngbehavior=hsa` the same seed draws other numbers: sample 9 read
   6887 Hz and 52.7 degrees that way, against 8387 Hz and 41.1 under
   signoff. The nominal die reads the same either way (51.03 degrees).

What was changed
   MTF, pfet_01v8_lvt 7.2/4, as four units of 7.2/4, two in parallel over
   two in parallel (a new node between the pairs), so that W/L and the
   fold's current stay and the area is four times as large. The three
   new units are the last devices of the extracted core, so that every
   other device keeps its draw. It was tried on today's RZ by the linear
   prediction and on RZ at 0.9 (attempt 2) by samples.

How it was run
   A copy of the extracted core with RZ at 0.9 and MTF as four units, with
   matching copies of the schematic netlists, kept outside the project and
   run as `signoff sim build/cand/gebq_f.toml loop --corner tt --samples 30 --at
   iref=13e-9 -j 2` and the same at ss_cold, `... loop --corner
   tt,ss_cold,ff_hot --at iref=7e-9,10e-9,13e-9`, `... ac noise power
   --corner tt` and `... offset --corner tt --samples 30`.

Figures
   On today's RZ, by the linear prediction only: MTF's sigma falls to
   1.01 mV, which takes three quarters of its share from the margin's
   variance, 4.35 to 3.91 degrees for the population and 5.15 to 4.78 on
   the 30 seeds (mean less 3.4 sigma 34.5 at tt).

   On RZ at 0.9, sampled. The stack does not hold VBP exactly: it stands
   2.6 mV higher, and the tail carries 5.5 % less (operating point at
   10 nA), so the crossover at tt and 13 nA falls from 5590 to 5165 Hz and
   the nominal margin rises from 59.1 to 61.4 degrees.

   ========  =============  =============  =============
   corner    7 nA           10 nA          13 nA
   ========  =============  =============  =============
   tt        53.9, 48.1     62.0, 61.7     61.4, 70.9
   ss_cold   63.6, 58.5     68.7, 71.6     63.5, 80.1
   ff_hot    47.3, 56.0     56.7, 65.3     61.6, 72.6
   ========  =============  =============  =============

   Nominal margins above, SETTLE low and high. Thirty samples at 13 nA,
   SETTLE low (SETTLE high of the same runs):

   ========  =============  =============  ==============  ==============
   corner    mean           sigma          less 3 sigma    less 3.4 sigma
   ========  =============  =============  ==============  ==============
   tt        61.09 (70.51)  3.38 (1.51)    50.96 (65.97)   49.61 (65.37)
   ss_cold   63.17 (79.53)  4.84 (1.61)    48.66 (74.69)   46.73 (74.05)
   ========  =============  =============  ==============  ==============

   At tt the response error reads 8.08 % (7.92 % on today's core in the
   same kind of run), band-pass f0 36.53 Hz and 146.45 Hz, Q 1.014 and
   1.079, the ratio 4.009, noise 2.511 uV/rtHz (2.510) and power
   0.0478 uW (0.0490). The offset over 30 samples reads 8.72 mV at the
   operating point and 8.12 mV after SETTLE falls (8.76 and 8.15 mV on
   today's core in the same kind of run).

Result
   Met at 13 nA on the copy of the extracted core with RZ at 0.9, and not
   kept. The change was drawn (RZ in 58 segments of 54 um, MTF as four
   units with the node between the pairs) in a copy of a8eda9c, which
   holds the core's narrowest MIM contacts, and run there with `signoff
   sim signoff/gebq.toml loop` at every corner and the 30-sample runs at
   13 nA, both ranges; the copy was not committed.
   The drawn core moves every device's mismatch draw, and the same seeds
   then read 59.77 degrees with a sigma of 2.41 at tt (mean less 3 sigma
   52.55) and 62.14 with 3.41 at ss_cold (51.92), SETTLE high 63.00 and
   72.10 at mean less 3 sigma. On the nominal die it kept 45 degrees at
   the locked corners by 1.1 degrees only (ff_hot at 7 nA in use 46.07,
   tt at 7 nA with SETTLE high 47.11). The design review of the change
   (Design review, "Review of the drawn passives", Y1 and Y2)
   then found the nominal die under 45 degrees at 7 nA inside the
   specified supply and temperature range (tt process at 0.57 V and 70 C,
   45.0 in use and 42.3 with SETTLE high; ss process at 0.57 V and 70 C,
   43.3 with SETTLE high), and ten samples at 7 nA at mean less 3 sigma
   41.1 degrees at ff_hot in use and 41.4 at tt with SETTLE high. RZ at
   0.9 buys the 13 nA end with the 7 nA end, and MTF alone holds a
   quarter of the variance, so neither closes the rows.
