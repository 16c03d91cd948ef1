Notch depth, attempt 2: one lead capacitor on the redesigned loop
==================================================================

What was changed
   The same capacitor Cp from X to OUT as in attempt 1, swept from 0 to
   2.5 pF, on the X loop with its buffers biased from the Vt/R branch
   (loop crossover 4.4, 5.4 and 3.3 kHz at tt, ss_cold and ff_hot), with
   the corners' sheet resistance applied.

How it was run
   The deck of attempt 1 (notch only, OUT load 0.3 pF, Cp ideal, three
   sweeps down to 401 points over 1 % about the minimum), run by signoff sim
   at each corner on the extracted core of commit 0db428c. The deck was kept
   out of the project.

Figures (depth below the passband, dB, range L / range H)

   ======  ===========  ===========  ===========
   Cp      tt           ss_cold      ff_hot
   ======  ===========  ===========  ===========
   0       38.6 / 23.6  39.2 / 25.1  50.9 / 22.2
   0.5 pF  44.7 / 27.6  45.0 / 29.4  49.0 / 25.7
   1.0 pF  83.1 / 34.5  68.9 / 37.7  40.1 / 31.2
   1.5 pF  -            46.3 / 43.5  35.9 / 46.7
   2.0 pF  -            40.0 / 31.9  33.1 / 35.4
   ======  ===========  ===========  ===========

Result
   Range L is deepest near 1.0 pF at tt and ss_cold and wants almost no
   lead at ff_hot, while range H wants about 1.5 pF at every corner. With
   one capacitor, range H stays below 38 dB wherever range L holds 40 dB.
   Fitting each range's best lead as a part that scales with 1/C plus one
   that does not gives about 2 % of C_L for the first and -0.9 % (tt,
   ss_cold) to -2.1 % (ff_hot) for the second, the kind of term that
   Re Zx over R1 and 1 - beta give.
