Tail headroom, attempt 3: gates on a well follower, parts at L = 0.18 um
=======================================================================

What was changed
   The well followers of attempt 2, with the input parts at L = 0.18 um,
   so that each part's source sits 0.17 to 0.25 V above its drain diode
   and the tail takes what is left of the rail. This is the sizing kept in
   the core.

How it was run
   The thd bench (low-pass in range H, 100 mV peak at 40 Hz, 1.5 s), by
   signoff sim at each corner on the extracted core: first on commit
   56d27c8, and again in CI's signoff run on commit 8a69b69, whose X loop
   and buffers have since been redesigned.

Figures
   ==========  ==========  ==========  ==========
   run         tt          ss_cold     ff_hot
   ==========  ==========  ==========  ==========
   56d27c8     78 mV       20 mV       -
   8a69b69     85.4 mV     23.7 mV     202.2 mV
   ==========  ==========  ==========  ==========

   Low-pass THD on 8a69b69: -70.7 dB at tt, -55.7 dB at ss_cold and
   -68.4 dB at ff_hot, against -40 dB.

Result
   Not met at ss_cold and tt. At 0.57 V the tail, the 230 mV peak-to-peak
   common-mode swing of the tone, the input part and its drain diode
   (0.26 V at ss_cold, which must stay four thermal voltages above VSS at
   ff_hot for the recycling copies) leave about 80 mV for tail and part
   together. THD holds at every corner with the tail short, so the row
   stands unmet with this figure.
