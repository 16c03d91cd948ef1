Loop under mismatch, attempt 3: a larger Miller capacitor
=========================================================

What was changed
   CC of both buffers (one MIM of 56 by 56 um, 6.3 pF) scaled by 1.3, 1.6
   and 2.0 in the extracted core, alone and with RZ shortened, so that
   the compensation zero falls and leads the crossover.

How it was run
   A deck made from the loop bench's own run deck
   of `signoff sim signoff/gebq.toml loop --corner tt --at iref=13e-9`,
   range H, SETTLE low, nominal die, with CC's width scaled in a copy of
   build/pex/gebq_ccii.spice, kept outside the project. The
   loop's gain at 100 Hz stands for its gain at f0 (146 Hz in range H),
   since both lie on the integrator's slope.

Figures
   ============================  ==========  =======  ==============  =============
   CC, RZ                        crossover   margin   gain at 100 Hz  against today
   ============================  ==========  =======  ==============  =============
   1.0, 1.0 (today)              7040 Hz     51.0     34.40 dB        1.00
   1.3, 1.0                      6842 Hz     56.3     32.20 dB        0.78
   1.6, 1.0                      6718 Hz     60.0     30.41 dB        0.63
   2.0, 1.0                      6611 Hz     63.4     28.46 dB        0.50
   1.3, 0.85                     4306 Hz     70.7     32.20 dB        0.78
   1.6, 0.8                      3171 Hz     76.7     30.40 dB        0.63
   ============================  ==========  =======  ==============  =============

   CC barely moves the crossover, which lies above the compensation zero,
   and buys its margin from the zero's lead. It lowers the gain at f0 as
   1/CC, while RZ (attempt 2) does not move it.

Result
   Not kept. Every step of CC that buys margin takes the loop's gain at f0
   below 0.8 of today's, where the response-error row fails first. A
   larger CC can stand only with the OTA's Gm raised with it, which means
   scaling the tail, MTF with its fold copy, and the mirrors with their
   current (and their area, so that their poles stay). That was not built
   or sampled here.
