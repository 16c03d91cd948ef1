Cascade response error, attempt 2: an X buffer sized for channel 2's load
==========================================================================

What was changed
   The follower's own X buffer, gebq_fbuf: push cap four 108/4, push 16/2,
   pull three 32/4, CB 70 um square, CC 79 um square, RZ three 350 um
   units, with the core's hold pair. Its loop holds 54.8, 56.4 and 61.8
   degrees at tt, ss_cold and ff_hot at 13 nA, and 60.7, 71.4 and 56.6 at
   7 nA (follow_loop, the least of its 16 states).

How it was run
   ``signoff sim signoff/gebq.toml cascade_ac --corner C`` on commit
   d5b03c6 at tt and ff_hot, and at ss_cold on bc398a4, whose decks start
   from Newton at the corner's own levels (at ss_cold the older deck's
   points fell to a transient ramp; at tt and ff_hot the two decks read the
   same figures).

Figures (%, as attempt 1)

   ========  ======  =======  ======
   range     tt      ss_cold  ff_hot
   ========  ======  =======  ======
   L         4.76    5.56     5.48
   H         18.93   19.87    19.74
   ========  ======  =======  ======

Result
   Worse than attempt 1. In range H at tt the follower's FOUT over channel
   1's OUT falls to 0.904 at 1.58 kHz and 0.870 at 2 kHz under the notch's
   load, because its crossover lies on a flat stretch of the loop gain past
   the Miller zero (Design failures, "Follower's closed loop drooping in
   range H"). Channel 1's OUT, a 50 Mohm node, also carries the follower's
   input, 0.53 pF at Y, against the 0.3 pF of the channel's own benches.
