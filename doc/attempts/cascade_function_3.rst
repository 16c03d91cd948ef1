Cascade response error, attempt 3: a stronger pull and a shorter nulling resistor
==================================================================================

What was changed
   Attempt 2's buffer with the pull doubled (three 64/4, its quiescent
   current twice) and the nulling resistor halved (three 175 um units), so
   that the output pole and the Miller zero both move up and the loop gain
   in range H stays larger up to ten times the centre. The loop then holds
   63.8 degrees at tt and 13 nA, and 72.4 and 59.1 degrees at ss_cold and
   13 and 7 nA (the least of follow_loop's 16 states).

How it was run
   Copies of the run decks of cascade_ac at tt and ff_hot and of follow_loop
   at tt and ss_cold from commit d5b03c6, and of cascade_ac at ss_cold from
   bc398a4, with only the buffer's lines changed, run by ngspice in the run
   folders with the kit's spinit as signoff runs it and read by
   scripts/post/cascade_post.tcl. The change was not committed.

Figures (%, as attempt 1)

   ========  ======  =======  ======
   range     tt      ss_cold  ff_hot
   ========  ======  =======  ======
   L         2.69    3.40     2.97
   H         14.24   15.26    13.81
   ========  ======  =======  ======

Result
   Better than attempt 2, still over 10 % in range H, and its buffer kept
   the class-AB coupling capacitor, which at ss_cold rang at start-up as
   attempt 2's did (Design failures, "Follower's start-up limit cycle at
   ss_cold"), so it was not kept.
