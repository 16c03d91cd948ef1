Notch depth, attempt 3: a lead in two parts
============================================

What was changed
   On the redesigned loop, a leaf cell of two MIM capacitors (cap_mim_m3_1)
   with their bottom plates on X: Cp of 1.0 pF (22.2 um square) from X to
   OUT, acting in both ranges, and Cq of 0.5 pF (15.6 um square) from X to
   node E of C1's bank, brought out as a port. In range H node E follows
   OUT through the extension, so Cq adds to Cp there only. The pair was
   chosen from ideal capacitors in the deck of attempt 2, where it read
   44.4 / 51.3, 45.5 / 44.1 and 50.2 / 46.0 dB (range L / range H, tt,
   ss_cold, ff_hot). The loop bench carried the cell too.

How it was run
   The project's ac and loop benches, by signoff sim at each corner, on the
   extracted core of commit 0db428c with the cell added to the channel and
   to the benches that build the channel's parts themselves. The change
   was not committed.

Figures

   ==========================================  ===========  ===========  ===========
   figure                                      tt           ss_cold      ff_hot
   ==========================================  ===========  ===========  ===========
   notch depth, range L / range H (dB)         44.4 / 52.2  46.6 / 37.6  52.3 / 37.5
   notch frequency against band-pass f0, H     +4.8 %       +4.9 %       +4.0 %
   worst response error, three functions (%)   10.15        10.35        8.87
   loop_pm, SETTLE low (deg)                    52.3         55.0         48.0
   loop_pm_settle, SETTLE high (deg)            61.4         62.0         65.4
   ==========================================  ===========  ===========  ===========

Result
   The real capacitors spread with the corners as C1 and C2 do, which the
   ideal ones did not, and range H at ss_cold and ff_hot fell back to
   37.5 dB. The lead also raises the notch's zero above the poles by about
   half its share of C1 (the numerator's s^2 term becomes 1 - Cp/C1 while
   the denominator's stays 1), so the range-H notch sat 4 to 5 % above the
   band-pass f0 and the function row, met before at 5.1 to 7.1 %, was
   missed at tt and ss_cold. Its load on X took 13 degrees of the loop's
   margin at tt. The lead is not kept: no row met before is traded for the
   notch. A cancellation that keeps the zero on the poles needs an element
   that adds to the numerator's s^2 term as the lead takes from it.
