Notch depth, attempt 1: a fixed lead capacitor across R1
=========================================================

What was changed
   A capacitor Cp from X to OUT, across R1, on the X loop as it stood
   before its redesign (buffers at 1.3 nA, 6.3 pF Miller capacitor with a
   26.5 Mohm nulling resistor, loop crossover 4.1 kHz at tt and 2.6 kHz at
   ff_hot), with the corners' sheet resistance applied. By equation 15 the
   X loop's lag leaves an odd part of about -j f0/fu in the numerator at f0,
   and Cp adds +j Cp/C1, which scales with 1/C and so serves both ranges
   with one value.

How it was run
   A deck of the ac bench's channel and sources with the notch only, the
   OUT load at 0.3 pF and Cp as an ideal capacitor between the channel's X
   and OUT, run by signoff sim at each corner on the extracted core (strings
   and banks as schematics). The depth was read on a third, linear sweep of
   401 points over 1 % about the minimum of a second one, which itself
   spanned 20 % about the minimum of a 200 point a decade sweep. The deck
   was kept out of the project, and ran on the tree of commit 4ba1800.

Figures (depth below the passband, dB, range L / range H)

   ======  ===========  ===========  ===========
   Cp      tt           ss_cold      ff_hot
   ======  ===========  ===========  ===========
   0       38.5 / 23.5  40.6 / 25.5  44.7 / 20.9
   0.3 pF  41.5 / 25.6  -            54.2 / 22.5
   0.6 pF  46.3 / 28.4  -            54.5 / 24.5
   0.9 pF  57.7 / 32.3  49.6 / 36.3  44.9 / 27.0
   1.2 pF  53.2 / 39.3  75.7 / 50.0  40.5 / 30.3
   1.5 pF  44.9 / 53.3  50.6 / 41.3  37.6 / 35.5
   2.0 pF  38.9 / 32.8  41.8 / 31.2  34.3 / 46.3
   ======  ===========  ===========  ===========

Result
   The lead deepens the notch by 10 to 25 dB at its best value, but the
   best value is not the same in the two ranges or at the three corners:
   range L wants 1.0 pF at tt, 1.2 pF at ss_cold and 0.45 pF at ff_hot,
   range H 1.5, 1.25 and 2.0 pF. No single Cp reaches 40 dB in both ranges
   at every corner; the best, near 1.3 pF, leaves range H at ff_hot near
   32 dB and range L at ff_hot near 39 dB. Range H needs about 1.5 times
   the lead per unit of f0 that range L needs, so part of its odd term does
   not scale with 1/C, and at ff_hot range L carries a lead of its own. The
   lag itself spreads over the corners as f0/fu does (x0.74 to x1.49),
   because f0 follows R C while fu follows IREF, Vt and the Miller
   capacitor.
