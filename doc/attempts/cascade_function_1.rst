Cascade response error, attempt 1: the core's X buffer as the follower's
========================================================================

What was changed
   The follower as first built: the core's bias cell, OTA and X buffer
   (gebq_xbuf, push cap four 27/4, push 16/8, pull three 8/4, CB 35 um
   square, CC 56 um square, RZ three 1160 um units) with no Z copy, on the
   schematic with estimated wire loads, between two extracted channels.

How it was run
   ``signoff sim signoff/gebq.toml cascade_ac --corner C`` on a worktree of
   commit 5b5525e, at tt and ff_hot. At ss_cold two of the bench's eight
   operating points fell to a transient ramp on that tree, so no figure
   was read there.

Figures (worst error of the four functions against two ideal sections,
over f0/10 to 10 f0, %)

   ========  ======  ======
   range     tt      ff_hot
   ========  ======  ======
   L         1.96    4.42
   H         12.96   13.88
   ========  ======  ======

   Each worst figure is range H's notch above its centre.

Result
   Over 10 % in range H. The follower's loop holds only 22 to 45 degrees
   under channel 2's input network (design review, "Fourth-order cascade,
   first cut", C1 and C2), so this follower is not a design that could be
   kept even where its response comes closer.
