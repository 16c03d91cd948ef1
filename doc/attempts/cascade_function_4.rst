Cascade response error, attempt 4: a class-A X buffer
=====================================================

What was changed
   The follower's X buffer made class A (gebq_fbuf on eebfff5): a push of
   W/L 32/2 straight from VDD, a pull of three 128/4 in series with its
   gates on VBN and no coupling capacitor, 22 nA at tt, a Miller capacitor
   of 50 um square (5 pF) and a nulling resistor of three 160 um units, so
   that the crossover lies near 10 kHz in range H at tt with the Miller
   zero above it. Its loop holds 58.9 to 66.1 degrees over the corners and
   IREF ends, and the cascade starts at every corner in both RNG states.

How it was run
   ``signoff sim signoff/gebq.toml cascade_ac --corner C`` at tt, ss_cold
   and ff_hot on the tree that joins eebfff5 to the cascade decks of
   bc398a4 (617064a).

Figures (%, as attempt 1)

   ========  ======  =======  ======
   range     tt      ss_cold  ff_hot
   ========  ======  =======  ======
   L         1.09    1.08     2.99
   H         11.53   11.26    12.65
   ========  ======  =======  ======

Result
   The best of the four and the design kept, still over 10 % in range H's
   notch above its centre, 1.1 to 2.3 points above the floor below.

Floor
   Copies of attempt 3's run decks, with the kit's spinit, with the follower
   replaced by an ideal unity source, which neither loads channel 1's OUT
   nor adds any lag, read 9.54 % at tt, 8.99 % at ss_cold and 10.45 % at
   ff_hot, each in range H's notch: two channels alone already come to the
   limit, because each channel's range-H notch falls short of 1 above its
   centre by 5 to 7 % (the channel's own figure, function, reads 8.42, 8.11
   and 8.11 % at tt, ss_cold and ff_hot with its 0.3 pF load on OUT in the
   CI of 1e06ea7). Any real follower adds its input capacitance on channel
   1's OUT and its closed loop's lag, so the row is out of reach with these
   channels: it needs each channel's range-H notch within about 3 % of 1
   above its centre, where the channel's own row allows 10 %.
