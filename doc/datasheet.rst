gebq channel filter
===================

gebq is the channel filter of a wearable biopotential monitor chip, placed
after the front-end LNA as hard IP on SKY130. A single CCII+ and a passive
network of two resistor strings and two switched capacitor banks form a
multiple-input single-output biquad. The input that the chip drives selects a
low-pass, band-pass or notch response, and pin RNG selects range L for EEG
(centred near 37 Hz at tt) or range H for ECG, four times higher. The channel
runs untrimmed from a 0.57 to 0.66 V supply over 0 to 70 C.

The CCII+ uses the bulk-cum-quasi-floating-gate input of Gautam and Sharan,
"Bulk Cum QFG-Driven FVF Double Recycling Current Mirror Subthreshold OTA
Based CCII+ Cell and Applications" (Sections III and IV). Its input pair is
split into three pfet_01v8 parts a side. Each part is driven at its n-well,
and its gate is coupled to the well by a MIM capacitor. The gate returns to a
source follower of its own well through a pseudo-resistor of two cut-off
pfet_01v8 halves in anti-series, so its DC level follows the input and the
pair keeps its full transconductance down to DC. The parts feed a double
recycling current-mirror OTA, and two matched class-AB inverter buffers with
Miller compensation drive terminals X and Z. The filter is the single-CCII+
biquad of Section VI.A of the same paper (equation 15, Table III), with
R1 = R2 and C1 = C2 for a Q of 1.

We draw every block in Magic, each by a Tcl script of its own with the
kit's device generators. The core (bias, OTA and both buffers) has the split
pair in common centroid, in 107498 um2. The two buffers' push devices, push
caps and pull stacks are interleaved in one row, with each buffer's units of
a kind centred on the same point, so a linear gradient across the core moves
both buffers alike and leaves the Z copy's ratio beta unchanged. Each buffer
keeps its hold, CB, CC and RZ in a row of its own. The core's port spines
lie outside its other spines (Z, Y, XS, X, VSS, IREF, SETTLE, RNG, VDD from
the edge in), so that a wire from outside meets each port without crossing
another net, and its MIM capacitors take the generator's narrowest
top-plate contact, as the bank's units do. Each string is one row of
its 135 units joined alternately at the top and the bottom, with a dummy at
each end and a substrate ring on VSS (6421 um2). Each bank is a seven by
seven array of 30 um MIM units inside a ring of dummies, with the unit's 11
as the centre and five pairs mirrored through it and the extension's 36
filling the rest but for a pair of dummies, so that both groups have their
centroid at the array's centre, and the T switch beside it (90644 um2). The
string's and the bank's areas are from signoff's runs of their own
configurations in the CI named under Electrical characteristics, and the
core's from its configuration's run with its ports at the edge.

Every bench simulates the extracted core, strings and banks with their
wiring capacitance, and a figure below is of that view unless it says
otherwise. A figure from a commit that had not yet drawn the strings and
banks (8a69b69, 2c6a317, 571ec9b, 3fba7b6 and a7b2c40 among those named)
is of the extracted core with the strings and banks as schematics and
estimated wire loads. Magic extracts a poly resistor body as a device with
no capacitance of its own, and the kit's model carries its area term only,
so each body's fringe to substrate is added, half at each end, at the
figure per um of outline that Magic's own extraction of the drawn bodies as
plain poly gives: 28.1 aF/um on the string and 28.8 aF/um on the core's
snakes, where each body's neighbours shield about half of the 55.27 aF/um
of an isolated edge (``make pex``).

Block diagram
-------------

::

            V2 ──R2──┐                          ┌── C1 ── V1
                     │   ┌────────────────┐     │
                     A ──┤Y         X, XS ├─R1──┤ OUT
                     │   │    gebq_ccii   │     │
                     ├───┤Z               │   0.3 pF load
                     │   └────────────────┘
            V3 ──C2──┘    IREF  SETTLE  VDD VSS
  C1, C2: 20 pF unit + 65.6 pF extension switched by RNG (gebq_cbank)
  R1, R2: res_xhigh_po strings of 135 units (gebq_rstring)
  X (buffer output) and XS (the pair's X side) are joined at the channel

The function follows from the inputs that carry the signal. An unused input
is tied to VSS, except V2 in band-pass and high-pass, which holds VCM so
that the channel keeps its mid-rail operating point. The high-pass response
is V1 s^2 R1 R2 C1 C2 over the same denominator, so it shares f0 and Q with
the other three.

=========  ===  ===  ===
function   V1   V2   V3
=========  ===  ===  ===
low-pass   VSS  IN   VSS
band-pass  VSS  VCM  IN
notch      IN   IN   VSS
high-pass  IN   VCM  VSS
=========  ===  ===  ===

Blocks
------

The leaf cells are xschem schematics. The core and the channel above them are
hand-written SPICE subcircuits.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - cell
     - form
     - content
   * - gebq_bias
     - xschem
     - reference diode on IREF (10 nA), 24 nA mirror diode of pfet_01v8_lvt,
       the buffers' bias, a Widlar copy of the mirror diode degenerated by
       three units of the nulling resistor's poly (about 2.7 nA at tt) into
       the pull reference VBN, and an nfet fold that copies the Widlar's
       current into the diode of the 30 nA tail and the buffers' push caps
   * - gebq_ota
     - xschem
     - three pfet_01v8 parts a side (L = 0.18 um, 64 um a unit, part A of
       three units) driven at their n-wells, each gate coupled by 1.8 pF a
       unit and returned through a pseudo-resistor (two pfet_01v8 of
       L = 0.15 um) to a 0.2 nA nfet_01v8_lvt follower of its well, and reset
       to that follower by a SETTLE switch, with parts B and C recycled into
       the other side's A node, nfet_01v8_lvt mirrors and pfet_01v8_lvt
       output loads of W = 8, L = 2 um
   * - gebq_xbuf
     - xschem
     - class-AB buffer at 1.4 nA, pfet_01v8_lvt push of 16/8 with a cap of
       5 nA at tt from the fold,
       nfet_01v8 pull of three in series whose gate is coupled to the push
       gate by 2.45 pF and held to VBN while SETTLE is high by a pair limited
       to the same current either way, 6.3 pF Miller capacitor with a
       25.6 Mohm nulling resistor
   * - gebq_zbuf
     - xschem
     - matched copy of gebq_xbuf for terminal Z
   * - gebq_rstring
     - xschem
     - 135 units of res_xhigh_po, 0.35 by 50 um (49.5 Mohm at tt), on the
       kit's sheet at the corner's temperature like every res_xhigh_po of
       the design, with its thermal noise injected in the noise decks from
       the size in benches/string_size.spice
   * - gebq_cbank
     - xschem
     - 20 pF unit of 11 squares, 65.6 pF extension of 36 and its
       nfet_01v8_lvt T switch
   * - gebq_ccii
     - SPICE
     - the core of bias, OTA and both buffers
   * - gebq_channel
     - SPICE
     - the core, two strings and two banks

.. figure:: schematics/gebq_bias.png
   :width: 90%

   gebq_bias

.. figure:: schematics/gebq_ota.png
   :width: 100%

   gebq_ota

.. figure:: schematics/gebq_xbuf.png
   :width: 90%

   gebq_xbuf

.. figure:: schematics/gebq_zbuf.png
   :width: 90%

   gebq_zbuf

.. figure:: schematics/gebq_rstring.png
   :width: 60%

   gebq_rstring

.. figure:: schematics/gebq_cbank.png
   :width: 70%

   gebq_cbank

.. figure:: gebq_ccii.png
   :width: 60%

   The drawn core gebq_ccii, rendered from its GDS by ``make doc/gebq_ccii.png``

.. figure:: gebq_rstring.png
   :width: 80%

   The drawn string gebq_rstring, rendered from its GDS by ``make doc/gebq_rstring.png``

.. figure:: gebq_cbank.png
   :width: 60%

   The drawn bank gebq_cbank, rendered from its GDS by ``make doc/gebq_cbank.png``

Design budget
-------------

Every res_xhigh_po of the design (strings, nulling resistors and the
buffers' bias resistor) takes the kit's sheet at the corner's temperature,
1990.14, 2454.53 and 1531.81 ohm/sq at tt, ss_cold and ff_hot, because
ngspice drops the kit body's tc1 and tc2 (benches/kit_terms.spice). The
budgets below are sized on those values.

X loop
~~~~~~

The OTA's Gm is about 390 nS at every corner, against 48.5 to 62.1 nS for
the buffer's gm (operating points of the loop bench's circuit on the
extracted core of 8a69b69 with the strings and banks as schematics, from
copies of its deck kept out of the project), and the X node carries R1 and
the X side of the split pair, so the buffer's output pole lies near the
crossover. The nulling zero holds the
margin only while Rz lies between 1/gm and about 1/gm + 0.7/Gm. At a fixed
buffer current Rz gm spreads 2 to 1 over the corners (R x0.77 at ff_hot to
x1.23 at ss_cold, gm as 1/T), which no fixed Rz fits. We bias the buffers
from a Widlar copy of the tail mirror diode whose source resistor is three
units of the nulling resistor's poly. Its current goes as
n Vt ln(24 nA/I)/RB (about 2.7 nA at tt, x0.80 at ss_cold, x1.32 at
ff_hot), so the buffer's gm follows 1/R and Rz gm spreads 1.23 to 1.

The loop was sized in design runs on af6d69c. On the drawn core, strings
and banks with the macro's top level it keeps 58.7, 61.2 and 62.0 degrees
in use and 70.4, 79.9 and 75.7 degrees with SETTLE high at tt, ss_cold and
ff_hot (loop_pm and loop_pm_settle, the worse range, range H since range L
has its own tail, CI on dbace6a), 0.2 to
0.6 degrees under the leaves without it (CI on 7d2a7f1) and about a degree
under the
figures before the core's MIM contacts were narrowed, whose extraction
had counted the Miller capacitor 4 % high. Reference current gives it at both ends of
IREF. The costs of the bias were held to these:

- The buffers carry about 1.4 nA at tt, which sets the Z copy's DC error
  and current noise through R2 (offset 8.10 mV at mean and 3 sigma, lp_noise
  2.48, 2.69 and 3.25 uV/rtHz, CI on dbace6a).
- The push is 16/8, which lifts the second pole. A push of 8/4 gave a few
  degrees more but an offset of 9.9 mV (Design failures, "Smaller push
  against the offset").
- The push cap is 5 nA at tt, against a peak demand of 1.6 to 2.1 nA on the
  range-L band-pass tone at 100 mV, so the push does not clip there. The
  pair's common-mode headroom, not the push, then bounds the band-pass
  input at ss_cold (Design review, Q10).
- The bias branch adds about 2 nW, and the channel draws 0.049 uW at tt in
  range H and 0.033 uW in range L (power and power_l, CI on dbace6a).

X loop under mismatch
~~~~~~~~~~~~~~~~~~~~~

Under the kit's mismatch the X loop's margin spreads with its crossover.
At IREF 13 nA the crossover lies past the zero of CC and RZ, where the
loop's gain is nearly flat and the phase falls about 60 degrees per unit
of ln f, so each percent of the OTA's Gm moves the crossover by about
1.1 % and the margin by 0.45 to 0.6 degrees. We measured each device
group's share on the nominal die at tt, 13 nA, range H and SETTLE low,
with every device's Vth shifted by plus and minus its own sigma (the kit's
sw_mm_vth0 term over the root of its area) through a source in series with
its gate, in decks built from the loop bench's run deck and kept out of
the project (ec55386, before the core's MIM contacts were narrowed).

==========================================  ==========  ===========  ==========  ===========
group                                       fu (%)      margin       share of    share of
                                                        (deg)        fu var.     margin var.
==========================================  ==========  ===========  ==========  ===========
input parts M1A to M2C                      1.03        0.03         1.4 %       0.0 %
recycling copies N7, N9, N11, N13           0.17        0.56         0.0 %       1.7 %
N3/N5 mirror pairs                          3.63        2.17         17.8 %      24.8 %
output mirror loads XP15, XP16              4.31        2.55         25.1 %      34.5 %
tail MTAIL                                  1.61        0.79         3.5 %       3.3 %
fold diode MTF                              4.87        2.21         32.0 %      25.9 %
fold copy NF stack                          0.51        0.23         0.3 %       0.3 %
Widlar (MB, MTD, MTN, MREF, NB stack, RB)   3.47        1.25         16.3 %      8.3 %
buffers' push, push caps and pull stacks    1.61        0.49         3.5 %       1.3 %
hold, switches, followers, RZ, CC, CB       0.25        0.11         0.1 %       0.0 %
all, root of the sum of squares             8.61        4.35
==========================================  ==========  ===========  ==========  ===========

MTF sets VBP, from which MTAIL mirrors the tail, so its shift moves the
OTA's Gm directly. XP15, XP16 and the N3/N5 pairs carry a fifth of a
side's current after the recycling, and their mirror gains multiply the
signal on its way to the output, so a 2.7 mV error in XP15 is a 6.5 %
gain error and 3 % of Gm. The linear model predicts each of 30 fixed-seed
samples' margins within 0.35 degrees, so the spread is linear in the draws.

On the landed core the 30 samples at 13 nA, range L, read a margin in use
of 50.04 degrees with a sigma of 5.06 at tt, 34.87 at mean less 3 sigma,
and 49.85 with 5.67 at ss_cold (32.85), against the 45 degrees that the rows
loop_pm_mismatch and loop_pm_mismatch_ss_cold ask. With SETTLE high the
same runs read 73.69 with a sigma of 3.66 at tt (62.71) and 80.20 with
5.04 at ss_cold (65.07) (``signoff sim signoff/gebq.toml loop --corner tt`` and
``--corner ss_cold`` on f41bb86). The SETTLE-high rows are met, and the
two in-use rows stand pending with three attempts (doc/attempts,
loop_pm_mismatch_1 to 3):

- MTF at four times its area takes three quarters of its share, which is
  not enough alone.
- A shorter RZ takes the crossover at 13 nA down to where the phase falls
  slower. With MTF at four times its area and RZ at 0.9 it held both
  sampled rows, but it left the nominal die under 45 degrees at 7 nA at
  0.57 V and 70 C, and the samples at 7 nA under 45 at mean less 3 sigma
  (Design review, Y1 and Y2), so it was not kept.
- A larger CC buys margin only with the loop's gain at f0 below 0.8 of
  today's, where the response error fails.

The spread that remains lies for 59 % in the mirror devices, whose area can
grow without a pole's cost only with the current of the whole OTA, its
Miller capacitor and the buffers, whose current the offset row bounds.

Reference current
~~~~~~~~~~~~~~~~~

IREF is the chip's untrimmed reference, 7 to 13 nA (10 nA +-30 %). The
OTA's tail is fed from the buffers' Widlar, because a tail copied from the
plain mirror diode follows IREF directly while the Widlar follows it only as
about its 0.28th power, and at 13 nA the crossover then passed the buffers'
output pole (Design review, E10 and T3). An nfet stack (NF to NF3, the NB
stack at twice its width) copies the Widlar's current into a pfet_01v8_lvt
diode (MTF), which MTAIL mirrors by 5.6. The OTA's Gm over the buffers' gm
is then fixed, so the crossover and the buffers' pole move together with
IREF, and the nulling resistor still tracks the buffers' gm over process
and temperature. MTAIL stays an undegenerated copy, because a source
resistor of its own would take about 67 mV of headroom at ss_cold from a
tail that already runs short there.

The specification has a simple mirror distribute the bias. The tail and the
push caps take their current from the Widlar through the fold, which is
a deviation from it, because no simple mirror of IREF lets the OTA's Gm and
the buffers' gm follow IREF alike while the nulling resistor tracks gm.

We costed the feed by hand before sizing it. In the Widlar R gm = y, with
y e^y proportional to IREF R / Vt, so y spans 1.52 (ff_hot, 7 nA) to 2.39
(ss_cold, 13 nA) and is about 2.0 at tt and 10 nA. The tail goes as
Vt y / R. The OTA's noise goes as the inverse square root of the tail, the
tail's source-drain headroom moves by n Vt ln of the tail's ratio
(n = 1.3), and the nulling zero over fu goes as 1 / (y - 1) while fu and
the buffers' pole move together. Each term is given against the 30 nA tail
that the plain mirror gave at 10 nA, and the zero over fu against its value
at tt and 10 nA.

=====  =======  ====  =========  =========  =============  ============
IREF   corner   y     tail (nA)  OTA noise  headroom (mV)  zero over fu
=====  =======  ====  =========  =========  =============  ============
7 nA   tt       1.77  26.5       x1.06      +4             x1.30
7 nA   ss_cold  1.96  21.7       x1.17      +10            x1.04
7 nA   ff_hot   1.52  33.9       x0.94      -5             x1.92
13 nA  tt       2.18  32.7       x0.96      -3             x0.85
13 nA  ss_cold  2.39  26.4       x1.07      +4             x0.72
13 nA  ff_hot   1.91  42.6       x0.84      -13            x1.10
=====  =======  ====  =========  =========  =============  ============

The noise is the OTA's share alone, which is a small part of lp_noise, so
lp_noise should stay below about 3.3 uV/rtHz. The offset is unchanged to
first order, because the tail sets the pair's common mode and not its
difference. The zero moves about 2.7 to 1 against fu over the span of y,
which is what the margin must carry, so the loop was run at both ends of
IREF at every corner rather than sized for one.

The sizes follow from the costing. The fold carries twice the Widlar's
current (5.5 nA at tt), and MTF at 7.2/4 runs at the mirror diode's current
density, so the tail is 30.3 nA at tt and 10 nA, as the plain mirror gave, and spans 0.70
(ss_cold, 7 nA) to 1.49 (ff_hot, 13 nA) of it (operating points of the bias
cell's schematic in a deck kept out of the project). The fold adds about
3 nW.

The buffers' push caps take the fold's diode too, so they follow the
Widlar with the buffers' pull current and keep their ratio to it. At 7 nA
they give 5.1, 4.1 and 7.1 nA at tt, ss_cold and ff_hot, against about
2.9 nA that the range-L band-pass tone's peak needs at ff_hot, and 8.8 nA
at ff_hot and 13 nA (the same deck, the cap's stack saturated).

The bias has one operating point, because IREF sets the Widlar's gate
through MTN and MTD. MB's current I solves I RB = n Vt ln(24 nA / I), whose
left side rises and right side falls with I, so it has no zero-current
state, and the fold and MTF are plain copies of it. The startup and
startup_fast rows show that the channel settles from supply ramps of
10 us, 1 ms and 50 ms (CI on 48f1455).

The loop at the ends of IREF reads 60.6 / 58.7 / 51.2 degrees at tt,
68.3 / 61.2 / 51.6 at ss_cold and 56.2 / 62.0 / 60.2 at ff_hot (7 / 10 /
13 nA, the worse range, range H), and with SETTLE high 58.6 / 70.4 / 75.5,
69.4 / 79.9 / 82.4 and 65.6 / 75.7 / 82.6 (CI on dbace6a, with the macro's
top level).

Every bench that ``make corners-iref`` runs ran at both ends of IREF at
every corner on a clean clone of 7724b37, with the macro's top level, one
``signoff sim targets/gebq_long.toml BENCH --samples 0 --at iref=7n,13n``
a bench into build/corners_iref: ac, notch, noise, thd, thd_bp, power, mode,
release, startup, startup_fast, offset, kick, relax, overload, droop and
psr. The rows with mismatch samples ran without their samples and are left
out, and psr_tran has not run at the ends of IREF. Each cell gives 7 / 13
nA, the worst case of the row where it has several (both ranges, the
overload and relaxation cases), and a miss is marked.

=================  =====================  ========================  ========================  ===================
row                limit                  tt, 7 / 13 nA             ss_cold, 7 / 13 nA        ff_hot, 7 / 13 nA
=================  =====================  ========================  ========================  ===================
bp_f0_l            26 to 54               36.52 / 36.55             26.41 / 26.43             53.03 / 53.24
f0_ratio           3.84 to 4.16           4.004 / 4.01              4.02 / 4.027              3.967 / 3.977
bp_q_l             0.85 to 1.15           1.014 / 1.012             1.012 / 1.011             1.006 / 1.008
bp_q_h             0.85 to 1.15           1.083 / 1.071             1.079 / 1.069             1.082 / 1.066
lp_thd             at most -40            -71.48 / -70.55           -54.32 / -57.01           -63.32 / -70.02
lp_noise           at most 5              2.426 / 2.578             2.637 / 2.787             3.094 / 3.391
power              at most 2              0.03954 / 0.0577          -                         -
function_typ       at most 10             8.315 / 7.634             -                         -
function           at most 10             8.315 / 7.634             7.625 / 7.038             8.205 / 7.43
startup            at most 500            125.1 / 124.5             100.2 / 100.2             101.3 / 101
power_stretch      at most 1.2 (stretch)  0.03954 / 0.0577          -                         -
thd_stretch        at most -46 (stretch)  -71.48 / -70.55           -54.32 / -57.01           -63.32 / -70.02
kick_departure     at most 200            31.57 / 25.91             38.7 / 24.46              46.64 / 18.26
loop_relaxation    at most 1000           84.4 / 74.1               196.3 / 166.3             117.3 / 158.9
overload_recovery  at most 2              0.2673 / 0.2696           0.0013 / 0.0011           0.1307 / 0.1535
release_thd        at most -40            -69.87 / -69.95           -44.44 / -48.52           -59.89 / -66.72
notch_depth        at least 40            22.12 / 24.11 missed      22.48 / 24.24 missed      22.75 / 24.8 missed
startup_fast_ramp  at most 500            125.1 / 124.5             100.2 / 100.2             101.3 / 101
rng_recovery       at most 500            124.4 / 123.8             100.2 / 100.2             101.1 / 100.8
thd_gate_shift     -10 to 10              0.3189 / 0.3895           -0.1737 / 0.5307          0.4276 / 0.2844
thd_gate_drift     -1 to 1                -0.0065 / -0.0059         -0.0262 / -0.01053        0.0173 / 0.0132
tail_headroom      at least 0.1           0.08108 / 0.08685 missed  0.02404 / 0.02748 missed  0.1883 / 0.1966
hp_function        at most 10             1.868 / 1.212             1.381 / 0.8895            2.627 / 1.541
=================  =====================  ========================  ========================  ===================

The misses are the two rows out of reach at 10 nA as well: tail_headroom,
which moves by no more than 5 mV over IREF, and notch_depth, whose range-H
floor reads 22.1 to 22.8 dB at 7 nA and 24.1 to 24.8 dB at 13 nA. The
release THD at ss_cold and 7 nA, -44.4 dB, keeps 4.4 dB to its limit, and
the kick bench's departure stays under 47 uV against 200. The offset bench
at the nominal draw found a DC point at every corner and IREF end and read
vos_mv -0.024 / -0.025 mV at tt, 0.121 / 0.215 mV at ss_cold and 0.145 /
0.064 mV at ff_hot (7 / 13 nA). The bp_f0_l row keeps 1.6 % to its lower
limit at ss_cold and 7 nA (26.41 Hz) and 1.4 % to its upper one at ff_hot
and 13 nA (53.24 Hz), so the strings need no recentring.

The tail keeps less headroom at ss_cold and 7 nA than the costing gives,
because the sinks of the input gates' well followers are mirrored from IREF
directly, so the gates sit higher there.

Range L's tail
~~~~~~~~~~~~~~

Range L's f0 is a quarter of range H's, so at one bias the OTA carried four
times the loop gain at f0 that range H has at its own. RNG now sets the
pair's tail too: MTAIL is four equal fingers MT1 to MT4 of 10/4 um, and in
range L the nfet SWL on RNG pulls the gate of MT2 to MT4 to VDD, so the
tail runs at f = 1/4. In range H the lvt pass device SWH, gated by RNG's
complement from an inverter on VDD, holds that gate on VBP. MTF, the fold
and VBP are the same in both ranges, because VBP also biases both buffers'
push caps, which range L's band-pass tone needs at its peak. No switch
stands in the tail's drain, and the switches carry no DC current, so they
are drawn at 0.42/1 um.

Of the supply current at tt and 10 nA only the OTA's share follows the
tail, so range L draws about 0.556 + 0.444 f of range H's power and its
row (at most 0.75) holds for f up to about 0.44. A lower f costs range L
its notch and response error, because f0 over the loop's crossover moves
toward range H's. We chose f from ``signoff sim`` runs of the ac, notch,
loop and power benches on copies of the extracted channel with MTAIL's
devices replaced (603988d's core), at every corner and at 7, 10 and 13 nA.

========================================  ============  ============  ============
figure (range L)                          f = 1         f = 1/3       f = 1/4
========================================  ============  ============  ============
power against range H's, tt, 10 nA        1.00          0.705         0.669
notch depth, tt / ss_cold / ff_hot (dB)   38.3 at tt    not run       27.6 / 26.8 / 30.6
worst response error, tt, 10 nA (%)       1.0           3.1           3.5
Q, tt, 10 nA                              1.013         1.027         1.034
f0, ss_cold, 10 nA (Hz)                   26.43         26.24         26.16
loop in use, tt, 13 nA (deg)              50.3          not run       79.4
========================================  ============  ============  ============

The f = 1 column is the channel before the change: its f0 from the CI of
48f1455, its notch, error, Q and loop from the plan's trial on the same
tree. All three columns have the strings at 137 units.

We took f = 1/4: it leaves the power row the most room (0.641 at ff_hot,
where the dropped fingers leak most), while range L's notch and
response error stay better than range H's (23.3 dB and 8.4 %), which the
rows take. Range L's f0 fell by about 1 % with the tail, so the strings
went from 137 to 135 units (an odd count keeps their ends on opposite
edges), which raised both ranges' f0 by about 1.5 % and left range L
between 26 and 54 Hz with 2.1 and 1.5 % to spare at 10 nA (bp_f0_l, 26.54
to 53.22 Hz, extracted, CI on dbace6a). The ratio of the ranges moved from
about 4.01 to 4.03 to 4.07 (f0_ratio, same CI).

With f = 1/4 range L's loop rises to 65 to 86 degrees in use at every
corner and both ends of IREF (``signoff sim`` of the loop bench on a copy of
the extracted channel of b51e1bf), so range H holds the least margin and the
sampled loop rows run it. Range L's input parts' drain diodes sit about 44
to 51 mV lower than range H's, 0.126 V at ff_hot against four thermal
voltages of 0.118 V (operating points of the power bench with RNG high, same
copy).

Pull-gate hold
~~~~~~~~~~~~~~

While SETTLE is high the pull gate GN must come back to VBN after any
disturbance, yet conduct far less than the coupling capacitor's
admittance at the crossover (2.45 pF, 34 to 100 nS at 2.2 to 6.5 kHz), and
it must pull GN back alike from above and below, or large swings of the OTA
output are rectified and pump GN away from VBN. The hold is an anti-series
pair of pfet_01v8_lvt 8.4/2 from VBN through a middle node HM
to GN, whose gates HG sit one diode drop below HM: a reference device of a
tenth of their W/L (3.36/8) runs as a diode from HM at 28 pA mirrored from
IREF. Whichever way the current flows, the pair's device with its source on
HM carries at most about ten times the reference's current, so the hold
conducts about 5 nS at rest and is limited to about 0.3 nA either way (by
hand, from k = 10 and 28 pA; not simulated at these sizes). The
reference's current is drawn from HM, so GN rests 1.6 to 4.4 mV below VBN
while SETTLE is high (operating points of the loop bench's circuit on the
extracted core of 2c6a317 with the strings and banks as schematics, run
from copies of its decks kept out of the project), the same in both buffers
by construction. While SETTLE is low the reference's drain is cut from HG, HG is lifted to VDD, which cuts the pair off, and HM is
tied to VBN, so GN keeps its level through the cut-off HB and its
zero-bias drain junction to the VBN well.

The level that SETTLE's fall leaves holds for the offset. The offset read
0.45 to 0.5 s after SETTLE falls, with the X and Z holds' mismatch stored,
is 8.08 mV at mean + 3 sigma against 8.75 mV at the operating point with
SETTLE low (offset_stored and offset, 30 fixed-seed samples at tt, CI on
48f1455). A supply step is not held. With SETTLE low nothing brings GN back
when the OTA output follows VDD, so VDD stepped to the far end of the
rail's range 30 ms after SETTLE falls (0.60 to 0.66 V at tt, 0.57 to
0.66 V at ss_cold, 0.66 to 0.57 V at ff_hot) moves GN against VBN by +22.3,
+31.6 and -4.3 mV, and at 7 and 13 nA by +22.4 and +22.3 mV at tt, +31.7
and +31.6 mV at ss_cold and -6.4 and -2.7 mV at ff_hot, and the shift stays
until the next SETTLE pulse (droop bench, ``make corners`` and ``make
corners-iref`` on a clean clone of 7724b37, with the macro's top level). At tt that nearly doubles the buffers' current. An always-on hold
weak enough to leave the class-AB coupling in band at ff_hot and strong
enough to be defined at ss_cold was not found (Design failures, "Pull gate
moved by a supply step with SETTLE low"), so a supply change should be
followed by a SETTLE pulse.

Notch floor
~~~~~~~~~~~

By equation 15 a load at OUT moves the poles and not the zero, and the
notch's floor is the odd part of the numerator left at f0. Its terms at
the worst corner (range H, ff_hot) are these:

=====================================================  ==========================  ==================
term                                                   size                        share of 1 % (-40 dB)
=====================================================  ==========================  ==================
X loop's lag, about f0/fu                              6 to 8 %                    0.5 %
Re Zx over R1                                          about 1 %                   0.2 %
1 - beta, the Z copy's gain error                      0.2 % nominal               0.2 %
the Z copy's matching, 1 - beta under mismatch at tt   1.2 % sigma (samples),      1.2 % at one sigma
                                                       1.6 % by hand
(R1 - R2)/R, string mismatch                           0.13 % sigma                0.13 % at one sigma
the strings' own capacitance                           0.4 % in range H            0.05 %
node E's conductance seen at A                         under 0.1 %
=====================================================  ==========================  ==================

The lag dominates. f0 follows R C while fu follows IREF, Vt and the Miller
capacitor, so f0/fu spreads about x0.74 to x1.49 over the corners, and
cutting the lag to its share by bandwidth would need fu near 40 kHz, with
the Z copy's offset and noise growing with it. A lead capacitor across R1
cancels the lag and scales with 1/C, but its best value spreads with fu R1
over the corners, differs between the ranges, and raises the notch's zero
above the poles by Cp/2C1. None of the three leads tried (Notch depth,
attempts 1 to 3, in doc/attempts) reached 40 dB in range H at every corner
without losing the function row, so none is kept and the notch row stands
pending. The depth is 23.3 to 24.0 dB in range H and 36.5 to 52.4 dB in
range L (CI on 48f1455).

Mismatch adds (R1 - R2)/R + (1 - beta) to the odd part of the numerator.
The term is the same in both ranges and sets the notch floor under the 30
fixed-seed samples at tt (notch_floor_l_mismatch and
notch_floor_h_mismatch). We read its size from the samples of ``signoff
sim signoff/gebq.toml notch --corner tt`` on 571ec9b. The nominal range-L
floor at tt (1.17 %) lies nearly in phase with the term, so each sample's
range-L floor gives the term up to its sign, and the sign is chosen that
best fits the same sample's range-H floor. The fit leaves 0.32 % rms in
range H, where the term acts 1.46 times as strongly, and gives the term a
sigma of 1.2 % (1.0 % from the range-L floors' mean square alone).

The two parts of that term are estimated by hand from the device areas and
the kit's mismatch terms, because the extracted core's device currents
cannot be probed, so the ac deck cannot print the Z copy's ratio:

- The Z copy's 1 - beta comes to about 1.6 % sigma. The push (pfet_01v8_lvt
  16/8, 10.89 mV um) moves its current by about 3.0 % sigma between the
  buffers after its cap stack's degeneration, and the pull (three nfet_01v8
  8/4 in series, 3.356 mV um) by 1.4 %, with each half carrying about half
  of the buffer's gm in weak inversion.
- The strings give 0.13 % sigma (res_xhigh_po body term 4.64e-2 over
  135 units of 0.35 by 50 um a string, for the difference of two strings).

The strings thus carry under 2 % of the term's variance, and the Z copy's
matching accounts for the rest of the mismatch floor. The hand figure lies
above the samples' whole term, so it serves as a bound only. At 3 sigma
the Z copy's error is 3.6 % from the samples.

Macro
-----

The channel is drawn as one macro, gebq_channel, of 594.4 by 600.4 um
(0.357 mm2) by layout/gebq_channel.tcl, which places the five drawn leaves
and joins them with straight wires on named tracks. The two banks stand on
the left, C2 above C1, each mirrored so that its T switch and BOT face the
macro's left edge, where V1, V3 and RNG leave. The core stands right of
them with its port spines toward the gap, and the two strings sit side by
side under the core, R2 with its A-node end and R1 with its X end toward
the gap. Node A runs on met5 from C2's top plate between the banks and on
met4 down the gap to Y, Z and R2; X joins X and XS at the core's edge and
runs on met3 down the gap and under the core to R1. OUT and V2 run along the
bottom edge, away from A and X. VDD is a met5 ring outermost and VSS a met4
ring inside it. The Integration section of the README gives the pins.

The table gives the top level's own capacitance, the flat macro's less that
of its leaves, from ``make pex`` in the CI of dbace6a (build/pex/gebq_top.log),
with the plan's budgets. In range H the top level adds about 0.2 % to C2
and 0.25 % to C1, and range-L f0 on the flat macro reads 26.53 Hz at
ss_cold in signoff/gebq_channel.toml's run in the same CI, against 26.54 Hz
on the leaves.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - net or coupling
     - top level (fF)
     - budget (fF)
   * - X, X and XS joined at the core's edge
     - 36.4
     - 100
   * - A
     - 36.0
     - 50
   * - OUT
     - 48.9
     - none
   * - A or X to V1, V2, V3 or OUT
     - under 0.001
     - 5
   * - A to X
     - 5.2
     - none
   * - V2 to OUT
     - 7.2
     - none

make pex fails unless each of X, A and OUT, and each coupling among A, X,
V1, V2, V3 and OUT, agrees with Magic's hierarchical extraction of the
parent within 10 % or 2 fF; on that tree the nets agree within 2.5 % and the
couplings within 0.01 fF. X's 36.4 fF is more than the 25 fF that the
macro's review suggested for the loop (Design review, M5); the loop rows
give its cost.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 28 48

   * - port
     - direction
     - level
     - note
   * - VDD, VSS
     - supply
     - 0.57 to 0.66 V, 0 V
     - VSS is the substrate
   * - V1, V2, V3
     - input
     - mid-rail signal, VSS or VCM
     - driven through 10 kohm in the testbenches (see the function table)
   * - OUT
     - output
     - mid-rail
     - high impedance, load at most 0.3 pF with no DC path
   * - RNG
     - input
     - 1.8 V CMOS (1.62 to 1.95 V)
     - high selects range L and runs the pair's tail at a quarter of range
       H's
   * - SETTLE
     - input
     - 1.8 V CMOS (1.62 to 1.95 V)
     - high resets the quasi-floating gates and the buffers' pull gates
   * - IREF
     - input
     - 10 nA +-30 % (7 to 13 nA) into the pin
     - reference current, untrimmed

SETTLE
~~~~~~

The six input gates and the two buffers' pull gates have no low-impedance DC
path, because each is held only by a cut-off device. While SETTLE is high,
an nfet switch joins each input gate to the follower of its well, and in
each buffer the hold pair (Design budget, "Pull-gate hold") pulls the pull
gate back to the reference level VBN with a current limited alike either
way, so the buffer keeps its class-AB drive while it resets. When SETTLE
falls, the input gates keep the charge that they hold and the
pseudo-resistors take over. The hold pairs are then cut off, and each pull
gate keeps its level through a drain junction whose well is on VBN.

SETTLE must be high during the supply ramp and for at least 100 ms after it,
and for at least 100 ms around every change of RNG and every input overload.
A change of function moves the inputs' DC levels as an overload does, so it
takes the same pulse, although no bench changes the function while running.
The benches use these pulses, with 10 us edges on
SETTLE and RNG:

.. list-table::
   :header-rows: 1
   :widths: 22 30 28 20

   * - event
     - SETTLE rises
     - SETTLE falls
     - testbench
   * - power-up
     - high from the start, with VDD at 0 V
     - 100 ms after the end of a 1 ms, 50 ms or 10 us supply ramp
     - startup, startup_fast
   * - RNG change (H to L and L to H)
     - 10 ms before the change
     - 100 ms after the change
     - mode
   * - overload (V2 at either rail for 100 ms)
     - 10 ms before the overload
     - 110 ms after the overload ends
     - overload
   * - release with a signal present
     - high from the start
     - at the negative peak of a 100 mV, 40 Hz tone
     - release

The inputs should sit at VCM when SETTLE falls. The gates are reset to their
followers, whose gain is about 0.8, so a release during a 100 mV peak stores
up to 14 mV of offset, which the pseudo-resistors bleed off over minutes at
ss_cold (Design review, "Review of the corner-closure amendment", A5). The
release row shows that THD still holds after such a release.

With SETTLE high the X loop keeps 70.4 degrees of margin or more at 10 nA
and 58.6 degrees or more at the ends of IREF (loop_pm_settle and
loop_pm_settle_iref, CI on dbace6a), and the relax bench shows that it
comes back from X pulled to either rail in both SETTLE states, with at most
340.7 uV of swing 97 to 117 ms after (loop_relaxation, same CI, at ss_cold,
where the CI on 48f1455 read 185.4 uV before range L had its own tail). One
weakness of the pull-gate bias is open (Design review, Q17): with SETTLE
low a pull gate has no DC path but a zero-bias junction, so a supply change
after SETTLE falls moves the buffers' current. The mismatch of GN's rest
level between the X and Z holds, which SETTLE's fall stores, is measured by
the offset_stored row (S3).

Fourth-order cascade
--------------------

gebq_cascade is channel 1, a follower and channel 2 in one block, so that a
chip gets a fourth-order low-pass, band-pass, notch or high-pass at one f0
by giving both channels one function. The chip wires channel 2's inputs from
FOUT, VCM or VSS by the channel's own function table, so the cascade holds
no switch of its own. Channel 1's OUT, the 50 Mohm node between its R1 and
C1, has no pin: any test connection there would read a channel other than
the one in use, and channel 1 is observed at FOUT.

::

    V1A V2A V3A ──┐                              V1B V2B V3B ──┐
                  │  ┌─────────┐      ┌────────┐               │ ┌─────────┐
                  └──┤channel 1├─────Y┤follower├X── FOUT ── chip ┤channel 2├── OUT
                     └─────────┘ outa └────────┘  wiring       └─────────┘
            RNG, SETTLE, VDD, VSS to all three; IREF to the three reference diodes

The follower, gebq_follow, keeps the core's bulk-cum-quasi-floating-gate
input, because at 0.57 V a gate-driven pair at mid-rail has no room for its
tail. Its bias cell and OTA (gebq_fbias, gebq_fota) are the core's at three
times every width but the reference diode's and the range switches', with
RB at a third, so that every current is three times the core's at the
core's current densities: its offset falls by the root of 3 and its poles
stay where the core's are. It has no Z copy, its X buffer is its own,
gebq_fbuf, and RNG sets its tail as it does the core's. Its Y is channel 1's
OUT and its X and XS are joined at FOUT. The buffer is class A: a push of
W/L 96/2 from VDD and a pull of three 384/4 in series with its gates on
VBN, eight times the Widlar diode's current, which covers
channel 2's input network (up to 5.2 nA peak in the notch) with room. It
has no coupling capacitor from the push gate to the pull gate, which in a
class-AB buffer starts uncharged at power-up and at ss_cold made the
follower ring for tens of ms (Design failures, "Follower's start-up limit
cycle at ss_cold"). Its Miller capacitor of 15 pF and nulling resistor of
0.92 Mohm (its length at tt's sheet) put the Miller zero above the
crossover. It is drawn by layout/gebq_follow.tcl, 521 by 314.5 um
(163,840 um2 in signoff/gebq_follow.toml's run in the CI of a9e27a2), its
split pair in common centroid as the core's, and judged by its own
configuration, whose locked row holds its X loop at 45 degrees at both IREF
ends on its extraction under each function's load; every cascade row
simulates it extracted.

The three offsets add through the low-pass's unity DC gain, so the offset
is split between the blocks (design review, "Offset split and the drawn
follower"): the channel's push MP at 24/12 and its well followers at 80/1,
and the follower at three times. By the linear sensitivity measured on the
extracted core and the schematic follower of c44111f (design review,
"Offset split and the drawn follower") the channel's sigma falls from 2.81
to about 2.29 mV and the follower's from 2.02 to
about 0.99 mV, the cascade's to about 3.39 mV. The follower's input
capacitance on channel 1's OUT grows with it, which lowers channel 1's
centre and deepens the range-H notch's gain deficit above its centre that
sets the cascade's response error.

The three blocks' reference diodes are joined at the cascade's IREF pin,
which takes three times a channel's reference, 21 to 39 nA, so each block
runs at 7 to 13 nA. Every cascade deck feeds the pin three times the
channel rows' per-block IREF.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - note
   * - V1A, V2A, V3A
     - input
     - mid-rail signal, VSS or VCM
     - channel 1's V1, V2 and V3, by the function table
   * - FOUT
     - output
     - mid-rail
     - channel 1's response through the follower; drives channel 2's
       inputs
   * - V1B, V2B, V3B
     - input
     - FOUT, VCM or VSS
     - channel 2's V1, V2 and V3, by the function table
   * - OUT
     - output
     - mid-rail
     - channel 2's OUT; load at most 0.3 pF and no DC path
   * - RNG, SETTLE
     - input
     - 1.8 V CMOS
     - as the channel's, to all three blocks
   * - IREF
     - input
     - 30 nA +-30 % (21 to 39 nA) into the pin
     - three reference diodes joined
   * - VDD, VSS
     - supply
     - 0.57 to 0.66 V, 0 V
     - VSS is the substrate

The cascade's benches (cascade_ac, cascade_thd, cascade_noise,
cascade_offset, cascade_power, cascade_startup and follow_loop) wire it as a
chip would: channel 1's inputs through the channels' 10 kohm sources,
channel 2's from FOUT or VCM through the wiring of
benches/cascade_wiring.spice, and 0.3 pF at OUT. The ac post fits channel 1
at FOUT and channel 2 as OUT over FOUT, and takes the cascade's response
error against the product of two ideal sections at each channel's own
band-pass f0 and Q. Two equal sections of Q 1 give a band-pass Q of
1/sqrt(sqrt(2) - 1), 1.554, so the channel's 0.85 to 1.15 carries through as
1.32 to 1.79.

The cascade's rows stand in gebq's table under Electrical characteristics,
from the same CI run as the channel's (``.ci/run`` on a clean clone of
47d095f). The table below gives the cascade's four functions in both
ranges from that run's cascade_ac folders, as ``make typ`` prints them at tt
(``tclsh scripts/records/typ_table.tcl`` on each corner's post.log): each
function read as two sections, the band-pass at its centre and Q, the notch
at its floor and -3 dB Q, the low-pass and high-pass where the phase has
turned by 180 degrees, with the gain in the passband (the high-pass's at
ten times the band-pass centre).

.. list-table::
   :header-rows: 1

   * - function, range
     - tt f0 (Hz), Q, gain
     - ss_cold f0 (Hz), Q, gain
     - ff_hot f0 (Hz), Q, gain
   * - low-pass, L
     - 35.73, 1.120, 1.003
     - 25.85, 1.126, 1.006
     - 51.23, 1.107, 1.001
   * - low-pass, H
     - 141.49, 1.253, 1.000
     - 102.87, 1.247, 1.004
     - 200.48, 1.178, 1.000
   * - band-pass, L
     - 36.54, 1.609, 1.024
     - 26.44, 1.616, 1.036
     - 52.26, 1.596, 0.964
   * - band-pass, H
     - 145.99, 1.692, 0.997
     - 106.12, 1.693, 1.005
     - 207.37, 1.607, 0.874
   * - notch, L
     - 36.70, 0.657, 1.001
     - 26.56, 0.660, 1.003
     - 53.15, 0.611, 1.000
   * - notch, H
     - 152.50, 0.504, 1.000
     - 110.46, 0.521, 1.004
     - 220.06, 0.440, 1.000
   * - high-pass, L
     - 36.41, 1.056, 0.994
     - 26.39, 1.071, 0.995
     - 51.92, 0.995, 0.982
   * - high-pass, H
     - 145.61, 1.179, 0.837
     - 105.87, 1.181, 0.848
     - 205.85, 1.048, 0.819

Channel 1 read at FOUT and channel 2 read as OUT over FOUT fit their
band-pass centres 0.9 % apart in range L and 3.3 % in range H at tt (36.38
and 36.70 Hz, 143.61 and 148.56 Hz), 0.8 and 3.1 % at ss_cold and 3.6 and
6.8 % at ff_hot, channel 1 below channel 2 with the follower's input on its
OUT. In the same run the cascade starts in 100.8 to 129.7 ms from a 1 ms
supply ramp and recovers from an RNG change in 102.2 to 129.7 ms, both RNG
states at every corner, the follower's loop holds 66.4 to 68.1 degrees at
its least over the corners and IREF ends, and the cascade draws 0.266 uW in
range H and 0.186 uW in range L at tt. Its offset reads 7.99 mV at
|mean| + 3 sigma over the 30 samples at tt (mean -0.26 mV, sigma 2.58 mV;
channel 1 1.56 mV, the follower 1.05 mV and channel 2 2.12 mV, from the
samples' FOUT and channel 1's OUT). Its response error is out of reach
(doc/attempts, cascade_function_1 to 4): the two extracted channels with an
ideal unity follower already read 9.0 to 10.5 % in range H's notch (copies
of cascade_ac's run decks of d5b03c6 and bc398a4), since each channel's
range-H notch falls 5 to 7 % short of 1 above its centre, and the
follower's threefold input takes it to 15.98 to 18.45 %, against 11.26 to
12.65 % with the first cut's schematic follower.

Electrical characteristics
--------------------------

The tables give every row of the specification and every row that the
project adds, with its limit and its worst value at each corner over the
row's ranges, IREF ends and cases, all on the extracted core, strings and
banks with every poly body's fringe and the macro's top level. They are
the reports of the six configurations in the CI run ``.ci/run`` on a
clean clone of 47d095f,
written by ``tclsh scripts/doc/results_table.tcl --rst build/signoff/NAME
signoff/NAME.limits.toml signoff/NAME.toml``. A row over 30 fixed-seed
mismatch samples gives its mean less or plus 3 sigma, whichever lies toward
its limit, and a dash is a corner that the row does not hold. Stretch rows
gate nothing, and a row out of reach stands in the pending list with its
three attempts (Unmet rows).

The long targets (make corners, corners-iref, mc and datasheet) last ran on
a clean clone of 7724b37, before range L had its own tail. Where the
sections below give their figures, they are that circuit's and name that
commit, and range L's figures there are those of the full tail. Only make
thd-sweep-bp's bp_thd_l record ran again (Band-pass input range).

The corners are tt (0.6 V, 27 C), ss_cold (0.57 V, 0 C, high resistance
and capacitance) and ff_hot (0.66 V, 70 C, low resistance and capacitance).
Each input is driven through 10 kohm, OUT is loaded by 0.3 pF, and IREF is
10 nA drawn from VDD unless a row names 7 or 13 nA. Stretch rows gate
nothing.

The channel, signoff/gebq.toml:

.. list-table::
   :header-rows: 1

   * - row
     - parameter
     - limit
     - tt
     - ss_cold
     - ff_hot
     - status
   * - bp_f0_l
     - Band-pass f0, range L
     - 26.0 to 54.0 Hz
     - 36.7
     - 26.54
     - 53.23
     - pass
   * - f0_ratio
     - Ratio of f0, range H over range L
     - 3.84 to 4.16
     - 4.048
     - 4.061
     - 4.026
     - pass
   * - bp_q_l
     - Band-pass Q, range L
     - 0.85 to 1.15
     - 1.033
     - 1.036
     - 1.027
     - pass
   * - bp_q_h
     - Band-pass Q, range H
     - 0.85 to 1.15
     - 1.076
     - 1.072
     - 1.072
     - pass
   * - lp_thd
     - Low-pass THD, range H, 100 mV peak at 40 Hz
     - at most -40.0 dB
     - -71.65
     - -52.47
     - -67.81
     - pass
   * - lp_noise
     - Input-referred noise at 100 Hz, low-pass, range H
     - at most 5.0 uV/rtHz
     - 2.478
     - 2.686
     - 3.243
     - pass
   * - offset
     - Input-referred offset, untrimmed, mean and 3 sigma
     - -12.0 to 12.0 mV
     - -5.009
     - -
     - -
     - pass
   * - power
     - Supply power, range H
     - at most 2.0 uW
     - 0.04868
     - -
     - -
     - pass
   * - function_typ
     - Worst response error of the three functions in both ranges
     - at most 10.0 %
     - 8.441
     - -
     - -
     - pass
   * - function
     - Worst response error of the three functions in both ranges
     - at most 10.0 %
     - 8.441
     - 8.104
     - 8.176
     - pass
   * - loop_pm
     - X-terminal loop phase margin under its resistor load, both ranges
     - at least 45.0 deg
     - 54.74
     - 58.18
     - 55.69
     - pass
   * - startup
     - Settling after a supply ramp, quasi-floating gates included
     - at most 500.0 ms
     - 130
     - 100.3
     - 101.2
     - pass
   * - model_f0
     - Verilog-A model against transistors, band-pass f0, both ranges
     - at most 3.0 %
     - 0.1605
     - 0.6876
     - 0.2126
     - pass
   * - power_stretch
     - Supply power, range H
     - at most 1.2 uW (stretch)
     - 0.04868
     - -
     - -
     - stretch
   * - thd_stretch
     - Low-pass THD, range H, 100 mV peak at 40 Hz
     - at most -46.0 dB (stretch)
     - -71.65
     - -52.47
     - -67.81
     - stretch
   * - loop_pm_mismatch
     - X-terminal loop phase margin, range H, IREF 13 nA, mean less 3 sigma
     - at least 45.0 deg
     - 39.1
     - -
     - -
     - open, out of reach
   * - loop_pm_settle_mismatch
     - X-terminal loop phase margin with SETTLE high, range H, IREF 13 nA, mean less 3 sigma
     - at least 45.0 deg
     - 62.52
     - -
     - -
     - pass
   * - loop_pm_mismatch_ss_cold
     - X-terminal loop phase margin at ss_cold, range H, IREF 13 nA, mean less 3 sigma
     - at least 45.0 deg
     - -
     - 38.85
     - -
     - open, out of reach
   * - loop_pm_settle_mismatch_ss_cold
     - X-terminal loop phase margin with SETTLE high at ss_cold, range H, IREF 13 nA, mean less 3 sigma
     - at least 45.0 deg
     - -
     - 68.08
     - -
     - pass
   * - lp_thd_l
     - Low-pass THD, range L, 100 mV peak at 10 Hz
     - at most -40.0 dB
     - -72.77
     - -65.68
     - -65.61
     - pass
   * - lp_thd_l_stretch
     - Low-pass THD, range L, 100 mV peak at 10 Hz
     - at most -46.0 dB (stretch)
     - -72.77
     - -65.68
     - -65.61
     - stretch
   * - kick_departure
     - Largest departure from the operating point 250 to 300 us after a 10 mV kick at V3, 20 ns steps, the channel's own response included
     - at most 200.0 uV
     - 42.5
     - 42.81
     - 53.18
     - pass
   * - release_thd
     - Low-pass THD, range H, after SETTLE falls at the tone's negative peak
     - at most -40.0 dB
     - -71.19
     - -44.63
     - -64.21
     - pass
   * - loop_relaxation
     - Peak-to-peak swing of the OTA output 97 to 117 ms after X is pulled to a rail for 2 ms, range L low-pass, SETTLE high and low
     - at most 1000.0 uV
     - 36.4
     - 337.4
     - 136.3
     - pass
   * - loop_pm_iref
     - X-terminal loop phase margin under its resistor load, both ranges, IREF at 7 and 13 nA
     - at least 45.0 deg
     - 49.48
     - 50.47
     - 50.24
     - pass
   * - loop_pm_settle_iref
     - X-terminal loop phase margin with SETTLE high, both ranges, IREF at 7 and 13 nA
     - at least 45.0 deg
     - 53.61
     - 64.4
     - 61.72
     - pass
   * - overload_recovery
     - OUT error after V2 at either rail for 100 ms inside its SETTLE pulse, 10 mV either way at Y
     - at most 2.0 mV
     - 0.2509
     - 0.0029
     - 0.1334
     - pass
   * - notch_depth
     - Notch depth below the passband, both ranges, OUT load 0 and 0.3 pF
     - at least 40.0 dB
     - 23.05
     - 23.04
     - 23.75
     - open, out of reach
   * - startup_fast_ramp
     - Settling after a 10 us supply ramp in both RNG states, quasi-floating gates included
     - at most 500.0 ms
     - 130
     - 100.3
     - 101.2
     - pass
   * - rng_recovery
     - Recovery after an RNG change inside its SETTLE pulse, both edges
     - at most 500.0 ms
     - 128.5
     - 100.3
     - 101
     - pass
   * - string_r
     - String resistance at the corner's temperature against the kit's equation on the corner's sheet
     - -1.0 to 1.0 %
     - -0.01565
     - -0.01484
     - -0.01727
     - pass
   * - string_noise
     - String noise power density against 4kTR
     - -10.0 to 10.0 %
     - 0.09944
     - 0.08493
     - 0.1117
     - pass
   * - offset_stored
     - Input-referred offset 0.45 to 0.5 s after SETTLE falls, untrimmed, mean and 3 sigma
     - -12.0 to 12.0 mV
     - -4.712
     - -
     - -
     - pass
   * - loop_pm_settle
     - X-terminal loop phase margin with SETTLE high, both ranges
     - at least 45.0 deg
     - 64.8
     - 74.57
     - 70.84
     - pass
   * - pr_noise
     - Input-gate pseudo-resistor noise power density against 4kT times its conductance
     - -10.0 to 10.0 %
     - 2.827e-05
     - 0.0004136
     - -7.167e-05
     - pass
   * - thd_gate_shift
     - Input-gate mean under the low-pass THD tone against its rest level
     - -10.0 to 10.0 mV
     - 0.2935
     - -0.3982
     - 0.297
     - pass
   * - thd_gate_drift
     - Input-gate mean, first against last measured period of the THD tone
     - -1.0 to 1.0 mV
     - -0.0059
     - -0.0351
     - 0.0139
     - pass
   * - tail_headroom
     - Tail source-drain voltage at the positive peak of the low-pass THD tone
     - at least 0.1 V
     - 0.07629
     - 0.01953
     - 0.1877
     - open, out of reach
   * - hp_function
     - Worst high-pass response error in both ranges
     - at most 10.0 %
     - 1.605
     - 1.353
     - 2.348
     - pass
   * - lp_noise_l
     - Input-referred noise at 25 Hz, low-pass, range L
     - at most 5.0 uV/rtHz
     - 3.172
     - 3.017
     - 3.843
     - pass
   * - power_l_ratio
     - Supply power in range L over that in range H
     - at most 0.75
     - 0.6699
     - -
     - -
     - pass
   * - model_hp
     - Verilog-A model against transistors, high-pass f0, Q and gain, worst of both ranges
     - at most 3.0 %
     - 0.1842
     - 1.539
     - 1.086
     - pass
   * - model_range_l
     - Verilog-A model against transistors, range L band-pass Q and notch depth, worse of the two
     - at most 3.0 %
     - 1.023
     - 0.4269
     - 1.328
     - pass
   * - cascade_power
     - Cascade supply power, range H
     - at most 2.0 uW
     - 0.266
     - -
     - -
     - pass
   * - cascade_power_stretch
     - Cascade supply power, range H
     - at most 1.2 uW (stretch)
     - 0.266
     - -
     - -
     - stretch
   * - cascade_offset
     - Cascade input-referred offset at the low-pass output, untrimmed, mean and 3 sigma
     - -12.0 to 12.0 mV
     - -7.994
     - -
     - -
     - pass
   * - cascade_f0_l
     - Cascade band-pass centre, range L
     - 26.0 to 54.0 Hz
     - 36.54
     - 26.44
     - 52.26
     - pass
   * - cascade_f0_ratio
     - Ratio of the cascade's band-pass centres, range H over range L
     - 3.84 to 4.16
     - 3.995
     - 4.014
     - 3.968
     - pass
   * - cascade_q_l
     - Cascade band-pass Q, range L
     - 1.32 to 1.79
     - 1.609
     - 1.616
     - 1.596
     - pass
   * - cascade_q_h
     - Cascade band-pass Q, range H
     - 1.32 to 1.79
     - 1.692
     - 1.693
     - 1.607
     - pass
   * - cascade_function
     - Cascade's worst response error of its four functions in both ranges against two ideal sections
     - at most 10.0 %
     - 16.72
     - 15.98
     - 18.45
     - open, out of reach
   * - cascade_lp_thd
     - Cascade low-pass THD, range H, 100 mV peak at 40 Hz
     - at most -40.0 dB
     - -62.72
     - -43.39
     - -57.54
     - pass
   * - cascade_lp_thd_stretch
     - Cascade low-pass THD, range H, 100 mV peak at 40 Hz
     - at most -46.0 dB (stretch)
     - -62.72
     - -43.39
     - -57.54
     - stretch
   * - cascade_lp_noise
     - Cascade input-referred noise at 100 Hz, low-pass, range H
     - at most 5.0 uV/rtHz
     - 3.204
     - 3.567
     - 4.386
     - pass
   * - cascade_startup
     - Cascade settling after a supply ramp in both RNG states, quasi-floating gates included
     - at most 500.0 ms
     - 129.7
     - 105.7
     - 100.8
     - pass
   * - cascade_rng_recovery
     - Cascade recovery after an RNG change inside its SETTLE pulse, both edges
     - at most 500.0 ms
     - 129.7
     - 102.2
     - 103.5
     - pass
   * - cascade_follow_loop
     - Follower X-terminal loop phase margin under each function's load, both ranges and SETTLE states, IREF at 7 and 13 nA
     - at least 45.0 deg
     - 66.44
     - 68.05
     - 66.89
     - pass
   * - function_l
     - Worst response error of the three functions, range L
     - none (stretch)
     - 2.472
     - 2.976
     - 1.736
     - stretch
   * - function_h
     - Worst response error of the three functions, range H
     - none (stretch)
     - 8.441
     - 8.104
     - 8.176
     - stretch
   * - notch_depth_l
     - Notch depth below the passband, range L, OUT load 0 and 0.3 pF
     - none (stretch)
     - 27.52
     - 26.89
     - 30.52
     - stretch
   * - notch_depth_h
     - Notch depth below the passband, range H, OUT load 0 and 0.3 pF
     - none (stretch)
     - 23.05
     - 23.04
     - 23.75
     - stretch
   * - loop_pm_l
     - X-terminal loop phase margin, range L, IREF 10 nA
     - none (stretch)
     - 70.92
     - 77.03
     - 66.86
     - stretch
   * - loop_pm_h
     - X-terminal loop phase margin, range H, IREF 10 nA
     - none (stretch)
     - 54.74
     - 58.18
     - 55.69
     - stretch
   * - power_l
     - Supply power, range L
     - none (stretch)
     - 0.03261
     - -
     - -
     - stretch

The drawn core, string and bank, signoff/gebq_ccii.toml,
signoff/gebq_rstring.toml and signoff/gebq_cbank.toml:

.. list-table::
   :header-rows: 1

   * - row
     - parameter
     - limit
     - tt
     - ss_cold
     - ff_hot
     - status
   * - core_lp_noise
     - Input-referred noise at 100 Hz, low-pass, range H, extracted core
     - at most 5.0 uV/rtHz
     - 2.478
     - 2.686
     - 3.243
     - pass

.. list-table::
   :header-rows: 1

   * - row
     - parameter
     - limit
     - tt
     - ss_cold
     - ff_hot
     - status
   * - string_r
     - Drawn string's resistance at the corner's temperature against the kit's equation on the corner's sheet
     - -1.0 to 1.0 %
     - -0.01565
     - -0.01484
     - -0.01727
     - pass

.. list-table::
   :header-rows: 1

   * - row
     - parameter
     - limit
     - tt
     - ss_cold
     - ff_hot
     - status
   * - cbank_ratio
     - Capacitance ratio of range L over range H at 40 Hz, TOP to BOT, against the schematic bank's, worst bottom-plate level
     - -5.0 to 0.0 %
     - -3.922
     - -3.516
     - -4.403
     - pass
   * - cbank_switch
     - Series resistance of the range-L switch, worst bottom-plate level
     - none (stretch)
     - 2.848
     - 4.327
     - 2.326
     - stretch

The drawn macro, signoff/gebq_channel.toml, on the flat macro with its
top-level wiring:

.. list-table::
   :header-rows: 1

   * - row
     - parameter
     - limit
     - tt
     - ss_cold
     - ff_hot
     - status
   * - macro_f0_l
     - Band-pass f0, range L, on the drawn and extracted channel macro
     - 26.0 to 54.0 Hz
     - 36.7
     - 26.54
     - 53.23
     - pass

The drawn follower, signoff/gebq_follow.toml, on its extraction under
channel 2's load of each function:

.. list-table::
   :header-rows: 1

   * - row
     - parameter
     - limit
     - tt
     - ss_cold
     - ff_hot
     - status
   * - follow_loop_pm
     - Follower X-terminal loop phase margin under each function's load, both SETTLE states, on the drawn and extracted follower
     - at least 45.0 deg
     - 66.44
     - 68.05
     - 66.89
     - pass

The rows of the long targets run too long for CI. bp_thd_l, which holds
the range-L band-pass tone to -40 dB at 7 and 10 nA, and its swing and push
rows are from ``make thd-sweep-bp SWEEP_AMPLITUDES=100`` on a clean clone
of 387e278, whose circuit is the CI's (Band-pass input range), each cell
the worse of the two currents. The notch floor under mismatch is from
``make mc`` on a clean clone of 7724b37, before range L had its own tail.

.. list-table::
   :header-rows: 1
   :widths: 12 20 20 10 8 8 8 8 6

   * - row
     - parameter
     - condition
     - limit
     - tt
     - ss_cold
     - ff_hot
     - netlist
     - testbench
   * - notch_floor_l_mismatch
     - notch floor below the passband, range L, mean + 3 sigma (% of gain), stretch
     - as notch_depth, 30 fixed-seed mismatch samples at tt, linear floor
     - none
     - 3.73
     - -
     - -
     - extracted channel
     - notch
   * - notch_floor_h_mismatch
     - notch floor below the passband, range H, mean + 3 sigma (% of gain), stretch
     - as notch_floor_l_mismatch
     - none
     - 10.2
     - -
     - -
     - extracted channel
     - notch
   * - bp_thd_l
     - band-pass THD, range L (dB)
     - 100 mV peak at 40 Hz, IREF 7 and 10 nA, 20 us steps, last 4 of 60 periods (1.4 to 1.5 s)
     - at most -40.0 dB
     - -55.73
     - -49.07
     - -44.65
     - extracted channel
     - thd_bp
   * - bp_swing_l_min
     - least level of A under the band-pass tone (V), stretch
     - as bp_thd_l
     - none
     - 0.154
     - 0.149
     - 0.224
     - extracted channel
     - thd_bp
   * - bp_swing_l_max
     - greatest level of A under the band-pass tone (V), stretch
     - as bp_thd_l
     - none
     - 0.446
     - 0.421
     - 0.437
     - extracted channel
     - thd_bp
   * - bp_push_ratio_l
     - the buffers' push peak against its cap under the band-pass tone, stretch
     - as bp_thd_l
     - none
     - 0.53
     - 0.56
     - 0.36
     - extracted channel
     - thd_bp

``make -j2 -k corners`` on a clean clone of 7724b37, beside ``make mc`` and
``make datasheet``, ran all 19 of its benches at every corner at 10 nA and
``make corners-iref`` at 7 and 13 nA (Reference current), each with every
row met but those out of reach. The 119 figures that it shares with the CI
of 48f1455 read the same to every digit. Its thd_bp run at ss_cold and 10 nA passed its
60-minute limit in the first half hour, when more than twice as many runs
as cores shared the machine, so the records of that target fail there. It
was run again alone in the same clone (``signoff sim targets/gebq_long.toml
thd_bp --corner ss_cold``, 61 minutes beside the other targets), and read
-56.07 dB with the full tail.

In the same CI the offset samples have a mean of -0.30 mV and a sigma of
2.82 mV at the operating point, and -0.23 mV and 2.62 mV 0.45 to 0.5 s after
SETTLE falls.

The two notch floor rows carry no limit, because the specification sets
none under mismatch, and they run under ``make mc`` alone. In ``make mc`` on
a clean clone of 7724b37, with the macro's top level, their mean + 3 sigma
lies 28.6 dB below the passband in range L and 19.9 dB in range H, and the
shallowest of the 30 samples reads 29.9 and 21.2 dB. The same run records
the SETTLE-high margin at tt and 7 nA, its least nominal point, at 53.19
degrees at mean less 3 sigma over 30 samples (loop_pm_settle_mismatch_7n,
both ranges), against 53.50 on 88f3121 without the top level. The design review gives every row
before and after the passives were drawn (Review of the drawn passives and
the reference current).

Low-pass THD against input level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification binds the low-pass THD in range H at 100 mV peak. We
sweep the input of the thd testbench from 10 to 300 mV peak at 40 Hz at
every corner with its deck, post script and options unchanged, so every
point is measured as lp_thd is: 1.5 s of tone from the operating point at
100 us steps under the trapezoidal rule, with THD over the last 4 periods
(1.4 to 1.5 s). signoff writes each amplitude (``--at amp=...``) as the
deck's last .param, after the deck's own 100 mV. The sweep script fails a
point whose fundamental at OUT lies outside 0.5 to 2 times its input. OUT
carried 0.99 to 1.12 times the input at every point but ss_cold at 300 mV,
where it carried 0.96 times. The figures are from ``make -j1 datasheet
SIM_CORES=2`` on a clean clone of 7724b37, with the macro's top level,
beside ``make corners`` and ``make mc``, each amplitude's three corners
side by side, and the 100 mV point reads as the lp_thd row.

===============  ============  =================  ================
input (mV peak)  THD, tt (dB)  THD, ss_cold (dB)  THD, ff_hot (dB)
===============  ============  =================  ================
10               -97.2         -94.1              -87.6
30               -89.2         -81.7              -77.8
100              -71.2         -56.1              -67.3
125              -62.3         -47.0              -65.1
150              -52.3         -37.8              -62.4
175              -42.9         -29.0              -57.4
200              -34.8         -21.1              -50.3
225              -28.2         -16.0              -43.1
250              -23.1         -13.6              -36.8
300              -16.5         -12.2              -27.5
===============  ============  =================  ================

No corner holds -40 dB at 300 mV. Interpolated on a straight line in dB
against the logarithm of the amplitude, THD reaches -40 dB at 183.7 mV at
tt (between 175 and 200 mV), 143.5 mV at ss_cold (between 125 and 150 mV)
and 236.9 mV at ff_hot (between 225 and 250 mV). The low-pass input in
range H therefore keeps -40 dB at every corner up to about 144 mV peak, set
by ss_cold, and 125 mV is the largest point of the sweep that holds at all
three. At tt and ss_cold the crossing lies where the tail's source-drain
voltage at the positive peak (tail_vsd_min) has fallen to 22 and 12 mV at
the point below it. At ff_hot the tail still has 86 mV at 225 mV, so
another limit sets the crossing there, which the sweep does not identify.

The post script also reads THD over the 4 periods ending at 0.5 s and at
1.0 s. We count a point as settled when its THD moves by at most 0.2 dB
from the window ending at 1.0 s to the end of the record. Seven points are
not settled by that rule:

=======  ===============  =================  =================  =================  ===================================
corner   input (mV peak)  THD to 0.5 s (dB)  THD to 1.0 s (dB)  THD to 1.5 s (dB)  input-gate drift, 0.5 to 1.5 s (mV)
=======  ===============  =================  =================  =================  ===================================
tt       10               -96.83             -96.92             -97.19             0.003
ss_cold  10               -94.21             -93.73             -94.11             -0.002
ss_cold  200              -21.82             -21.48             -21.06             12.2
ss_cold  225              -17.30             -16.63             -16.02             17.8
ss_cold  250              -14.93             -14.16             -13.59             23.1
ss_cold  300              -13.21             -12.61             -12.15             21.8
ff_hot   150              -62.91             -62.60             -62.37             0.036
=======  ===============  =================  =================  =================  ===================================

- At ss_cold from 200 mV up the steady state is not reached by 1.5 s.
  THD still rises by 0.42 to 0.61 dB from the window ending at 1.0 s to the
  end, and the input gates' mean walks by 12 to 23 mV between the periods
  ending at 0.5 and 1.5 s (gate_run_drift_mv), so the steady-state THD lies
  above these figures. All of them already lie 18.9 dB or more above the
  line, and the points about the ss_cold crossing moved by 0.05 dB or less.
- At ff_hot THD rises by 0.23 dB at 150 mV and by 0.06 to 0.19 dB at the
  other points from 100 to 300 mV, so the ff_hot figures read low by up to a
  few tenths of a dB and its -40 dB level may lie a little below 236.9 mV.
- At 10 mV THD moves by 0.38 dB at ss_cold and 0.27 dB at tt, 54 dB or
  more below the line, while the input gates' mean moves by 3 uV.

Band-pass input range
~~~~~~~~~~~~~~~~~~~~~

The specification binds THD for the low-pass in range H alone. In range L
the band-pass output A swings more than the input near f0, and that swing
is common mode at the input pair. The thd_bp testbench drives V3 through
10 kohm with a 40 Hz tone, at most 20 us a step under the trapezoidal rule,
and reads THD over the last 4 of 60 periods (1.4 to 1.5 s).

At 100 mV peak the tone reads -63.9, -56.1 and -50.1 dB at tt, ss_cold and
ff_hot with the macro's top level (``make corners`` on a clean clone of
7724b37, and its ss_cold run again alone), against -64.0, -55.9 and
-50.1 dB on 9582541. A swings from 0.154 to 0.446 V, from 0.148 to 0.422 V
and from 0.223 to 0.437 V, and X leads A by at most 1.5, 2.0 and 2.6 mV, so
the push does not clip. The ff_hot record is still moving at 1.5 s: its
windows ending at 0.5, 1.0 and 1.5 s read -51.2, -50.5 and -50.1 dB. At the
ends of IREF (``make corners-iref``) the tone reads -63.0 / -63.5 dB at tt,
-53.8 / -57.3 at ss_cold and -45.9 / -52.9 at ff_hot (7 / 13 nA), and X
leads A by at most 3.7 mV, at ff_hot and 7 nA.

With range L's own tail (f = 1/4), row bp_thd_l holds the 100 mV tone to
-40 dB at every corner at 7 and 10 nA in make thd-sweep-bp's record. Run as
``make thd-sweep-bp SWEEP_AMPLITUDES=100 SIM_CORES=6`` on a clean clone of
387e278, whose circuit is the CI's, it read:

=======  =====  ========  ====================  ===============  ============  =========================
corner   IREF   THD (dB)  THD to 0.5 / 1.0 s    A (V)            X over A      push peak against its cap
=======  =====  ========  ====================  ===============  ============  =========================
tt       7 nA   -55.73    -55.76 / -55.74       0.154 to 0.446   5.7 mV        2.72 of 5.14 nA (0.53)
tt       10 nA  -56.84    -56.86 / -56.85       0.154 to 0.446   4.9 mV        2.82 of 5.83 nA (0.48)
ss_cold  7 nA   -49.07    -49.05 / -49.06       0.151 to 0.421   7.8 mV        2.26 of 4.02 nA (0.56)
ss_cold  10 nA  -52.46    -52.44 / -52.45       0.149 to 0.421   6.8 mV        2.35 of 4.54 nA (0.52)
ff_hot   7 nA   -44.65    -46.10 / -45.21       0.224 to 0.437   2.4 mV        2.58 of 7.19 nA (0.36)
ff_hot   10 nA  -49.01    -50.09 / -49.41       0.224 to 0.436   1.3 mV        2.76 of 8.12 nA (0.34)
=======  =====  ========  ====================  ===============  ============  =========================

The tone reads 7.1, 3.6 and 1.1 dB worse at tt, ss_cold and ff_hot and 10 nA
than with the full tail (above), and at ff_hot the record still moves by
about 0.6 dB a half second at 1.5 s, as it did then. The push peaks at
about a third to a half of its cap. The target's report step refuses a
single amplitude ("one amplitude is no sweep"), so that run ended without a
plot, and the amplitudes other than 100 mV were not run again; the sweep
plot keeps its commit.

The range above 100 mV has been swept only on the extracted core with the
strings and banks as schematics (3fba7b6 and a7b2c40). There the largest
input that kept -40 dB at every corner was 125 mV peak, set by ss_cold,
which crossed -40 dB at about 141.5 mV (Design failures, "Push half of X
clipping on the range-L band-pass tone", gives that sweep). The 125 and
150 mV points have not been run on the drawn passives.

Supply rejection
~~~~~~~~~~~~~~~~

We give the supply rejection as the gain from VDD to OUT, 20 log10
\|vout/vdd\|, so a more negative figure is better. The specification sets no
limit on it and no row reads it. The psr testbench wires the channel as the
ac testbench does, with each input driven through 10 kohm from a source that
holds its DC level, OUT loaded by 0.3 pF, SETTLE low and IREF drawn from VDD,
and puts the AC stimulus on VDD alone. VCM is a fixed source and does not
follow VDD.

Every input is held by its source, so the four functions present the same
small-signal circuit to VDD and differ only in the DC level of the banks'
bottom plates. The testbench prints all 16 figures at each corner, and the
table gives one line for each range and frequency. The functions agree but
in range H at ss_cold, where the column gives their span (low-pass, notch
and high-pass at -44.3, -41.1 and -41.1 dB at 50 Hz, band-pass at
-37.3 dB). There the figures follow the operating point, which each
function reaches from other DC levels and which the order of the core's
devices alone moves by as much.

The psr_tran testbench gives two of the figures in the state that a SETTLE
pulse leaves, because the AC analysis linearises the channel about its DC
operating point with SETTLE low, which puts each pull gate on VBN, while a
pulse leaves it several mV below (Design failures, "Supply rejection taken
in the leakage state"). SETTLE is high at the operating point and falls at
0.2 ms, a 10 mV sine rides on VDD from 100 ms, and the component of OUT at
the tone is read from 0.2 to 0.3 s, after the straight line through OUT's
means over the first and last periods has been taken off. The run uses the
low-pass at reltol 1e-5 and at most 50 us a step under the trapezoidal
rule.

The figures are from ``make datasheet`` (its psr and psr_tran runs) on a
clean clone of 7724b37, with the macro's top level, and both benches took
their DC operating points at every corner. The benches have no row, so the
table is typed from each corner's run log. On a641df8, before the core's
ports and MIM contacts were redrawn and the top level was added, the same
decks read up to 10.6 dB more rejection at every point but range H at
ss_cold, whose worst function now reads 1.3 dB better (range L at ss_cold
and 50 Hz read -54.56 dB there). At tt and ff_hot the redrawn port spines
moved them, most of it through VDD's spine two slots from the Z copy's pull
gate, which the core's layout now keeps away, and at ss_cold the operating
point moves them by several dB as well. The table predates that mend
(Design failures, "Supply spine beside the Z copy's pull gate").

==========================================  ================  ================  ======
gain from VDD to OUT (dB)                   tt                ss_cold           ff_hot
==========================================  ================  ================  ======
range L, 50 Hz                              -43.03            -43.92            -31.34
range L, 100 Hz                             -47.09            -47.51            -37.72
range H, 50 Hz                              -42.05 to -41.87  -41.72 to -38.68  -33.89
range H, 100 Hz                             -35.25 to -35.16  -33.00 to -31.67  -31.82
range L, 50 Hz, sine after a SETTLE pulse   -44.29            -46.00            -30.57
range H, 100 Hz, sine after a SETTLE pulse  -35.87            -32.25            -31.21
==========================================  ================  ================  ======

The worst figure in range L, at ff_hot, lies near that corner's f0 of
53 Hz. At the ends of IREF (``make corners-iref`` on the same clone) the
worst figure is -30.1 dB (ff_hot, 7 nA, range L at 50 Hz), with -30.6 dB at
ff_hot and 7 nA in range H at 100 Hz, and in range H at ss_cold the
functions differ by up to 1.7 dB at 50 Hz.

The cascade's bench cascade_psr puts the same stimulus on VDD with channel
2's inputs wired from FOUT or VCM by the function, so there the functions
differ. At tt on d779d3d, after the mend and with the follower's first cut,
its least rejection over the functions, ranges and both frequencies reads
-29.5 dB (range L band-pass, 50 Hz) against the channel's -35.5 dB (range
L, 50 Hz) on the same tree (``signoff sim signoff/gebq.toml psr
cascade_psr --corner tt``). The rows psr_worst and cascade_psr_worst,
without a limit, give both at every corner in make datasheet
(targets/gebq_long.toml), which did not run on that tree.

These figures hold for a small ripple. A supply step after SETTLE falls
moves the pull gates and with them the buffers' current (Design budget,
"Pull-gate hold"), so the rejection after such a step is that of a
different bias until the next SETTLE pulse. ``make corners`` runs psr, and
``make datasheet`` runs both benches into build/datasheet.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The Verilog-A model (models/gebq_ccii.va, compiled by OpenVAF) stands for
the CCII+ in the records that are too long for CI. The model bench fits it
afresh at each corner from block benches on the extracted core, each with
the core loaded as in the channel, and then runs the channel's AC bench
twice, once on the core and once on the model. Its equations are those of
a second-generation conveyor:

- X follows Y through alpha, a shelf from its DC value to its in-band value
  above alpha_corner, with the X loop's pole at x_ugf and a zero at x_zero
  where Y reaches the pair's gates ahead of the loop. The class-AB buffer
  bounds X's voltage (x_low, x_high) and current (x_source_limit,
  x_sink_limit). X's impedance is x_resistance in series with
  x_inductance, the rise that the loop's falling gain gives in band.
- XS, the X side of the input pair, presents a conductance beside a series
  RC to VSS, as Y does. The channel joins XS to X, so the X buffer supplies
  that current, and Z copies it into A although it never passes R1 and C1.
- Z delivers beta times the X current, fading where Z leaves
  z_low to z_high. Its admittance, a conductance beside a series RC, acts
  on Z against X rather than against VSS, because Z is a replica of the X
  buffer on the same drive and its Miller branch cancels in the copy when
  X and Z move together. Its current returns through the drive node, which
  the loop holds, and not through X.
- Y draws y_current at mid-rail and presents a conductance beside a series
  RC. The reference input is a resistance and the supply a constant current.
- RNG selects the range. RNG high drops three of the OTA tail's four
  fingers, which moves the loop, the pair's terminals, the offset and the
  supply current, so each of those parameters has a range-L twin named with
  the suffix _l. The X current limits, the Z swing limits and the reference
  are shared, because RNG does not move the buffers or the mirror. The
  model passes from one set to the other on a smooth step of RNG centred at
  0.9 V.

The model bench runs the terminal deck and the swing deck's Y sweep in each
range, and the X load and Z sweeps in range H alone. Range H's small-signal
parameters are taken at 100 Hz, between the two ranges' centres, and range
L's at 25 Hz, a quarter of that, near its own f0. The conductances are
taken at 0.1 Hz. The fit inverts the model's own
equations. alpha is read from X plus the drop of the bench's X current
across X's impedance, and beta from the X bench's current ratio plus Yz Zx,
because that bench holds Z while X moves.

Where the results do not allow a quantity's own reading, the fit takes a
default, and the model bench prints a line in its log that names the
quantity, the corner and the reason (``model_fit: fallback for ...``).

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - quantity
     - condition
     - default
   * - y_series_resistance, xs_series_resistance or z_series_resistance
     - the conductance at the band is no more than the one near DC
     - 1 ohm, a plain capacitance
   * - x_zero
     - alpha lags at the band by at least the loop pole's own lag
     - 1e12 Hz, out of band
   * - alpha_corner
     - alpha has no shelf
     - the band (100 Hz, or 25 Hz in range L)
   * - alpha_corner
     - alpha does not pass half of its shelf from 0.1 Hz to the band
     - 0.1 Hz
   * - alpha_corner
     - alpha is already past half its shelf at the first point from 0.1 Hz
     - that point
   * - x_low, x_high, z_low, z_high
     - the sweep does not reach the swing limit at that end
     - the sweep's end

The model bench of ``make model`` inside ``make datasheet`` on a clean
clone of 7724b37, on the leaves with the macro's top level and with every
deck's operating points DC solutions, reads model_f0 at 0.29, 0.72 and
0.16 % and model_hp at 0.27, 0.97 and 1.06 %, as in the CI of 48f1455. The
tables below are from that run.

====================================================  =========  ==============  ==============  ==============
figure                                                limit      tt              ss_cold         ff_hot
====================================================  =========  ==============  ==============  ==============
model_f0, band-pass f0, worse range (%)               at most 3  0.29            0.72            0.16
f0 range L, core and model (Hz)                                  36.54, 36.56    26.43, 26.46    53.16, 53.22
f0 range H, core and model (Hz)                                  146.4, 146.8    106.3, 107.1    211.3, 210.9
Q range H, core and model                                        1.075, 1.071    1.075, 1.059    1.072, 1.071
alpha, DC and in band                                            0.9999, 1.0010  0.9999, 1.0003  0.9996, 0.9979
beta in band                                                     0.9986          0.9973          0.9986
x_ugf (kHz) and loop phase margin (deg)                          5.40, 58.1      4.80, 59.3      5.20, 62.1
X current limits, out and in (nA)                                4.43, 1.17      3.36, 0.90      6.18, 1.47
x_resistance (kohm), x_inductance (H)                            103, 635        132, 1029       479, 396
z_capacitance (pF) behind z_series_resistance (Mohm)             6.87, 16.0      7.71, 20.8      6.12, 13.6
y_capacitance and xs_capacitance (pF)                            0.52, 0.54      0.53, 0.55      1.54, 1.54
offset, X minus Y at mid-rail (mV)                               0.00            -0.01           0.18
====================================================  =========  ==============  ==============  ==============

The model bench also reads the high-pass response of both views as the ac
bench reads it, and holds the worst error of its f0, Q and gain over both
ranges to the limit of model_f0 (project row model_hp). The high-pass gain
is read at 10 kHz. The figures below are from the same run.

=============================================  =========  ============  ============  ============
figure                                         limit      tt            ss_cold       ff_hot
=============================================  =========  ============  ============  ============
model_hp, high-pass f0, Q and gain, worst (%)  at most 3  0.27          0.97          1.06
high-pass f0 range L, core and model (Hz)                 36.52, 36.51  26.45, 26.40  52.83, 52.85
high-pass f0 range H, core and model (Hz)                 146.5, 146.8  106.3, 106.9  209.9, 209.8
high-pass Q range L, core and model                       1.016, 1.014  1.019, 1.009  1.005, 1.002
high-pass Q range H, core and model                       1.085, 1.082  1.077, 1.071  1.080, 1.069
high-pass gain range L, core and model                    0.991, 0.991  0.992, 0.991  0.989, 0.991
high-pass gain range H, core and model                    0.935, 0.935  0.943, 0.940  0.927, 0.934
=============================================  =========  ============  ============  ============

Range L's loop sets its band-pass Q and its notch floor, which its f0
barely shows, so the model bench also reads range L's band-pass Q and notch
depth on both views (the notch on the ac deck's fine passes at the full OUT
load) and holds the worse of the two errors to the same 3 % (project row
model_range_l, the notch's error taken on its depth in dB). The table gives
the model bench at each corner (``signoff sim signoff/gebq.toml model
--corner CORNER``) on the split tail of ca499b8, before the fit per range,
when the model kept range H's loop in range L, and after it.

==============================================  =========  ==============  ==============  ==============
figure                                          limit      tt              ss_cold         ff_hot
==============================================  =========  ==============  ==============  ==============
model_range_l before, worse of Q and notch (%)  at most 3  43.3            64.9            84.7
model_range_l after (%)                         at most 3  0.99            2.84            1.59
band-pass Q range L, core and model after                  1.033, 1.033    1.042, 1.038    1.027, 1.029
notch range L, core and model after (dB)                   27.58, 27.86    25.96, 26.70    30.58, 30.09
notch range L, model before (dB)                           39.54           42.81           56.48
f0 range L, core and model after (Hz)                      36.43, 36.44    26.35, 26.36    52.84, 52.93
f0 range L, model before (Hz)                              36.83           26.65           53.59
model_f0 before and after (%)                   at most 3  1.08, 0.28      1.13, 0.71      1.43, 0.18
model_hp before and after (%)                   at most 3  2.75, 0.24      4.17, 0.81      2.62, 1.04
==============================================  =========  ==============  ==============  ==============

The notch at ss_cold holds the least margin, and the model's range-L notch
still reads 0.74 dB deeper than the core's there. The floor is that
sensitive to alpha's phase at f0: the model's ac deck at ss_cold with
x_zero_l moved out of band, 1.3 mrad less lead at the notch, read the notch
0.26 dB shallower. Range H's notch,
which no row holds, reads 2.0 dB deeper in the model at ss_cold, where the
fit puts x_zero out of band because alpha lags more than the loop's pole.

The planted fault "model_range_l_dropped" gives range L range H's fit, so
the model runs range H's loop in both ranges. With the patch applied to a
copy of the tree, model_range_l reads 43.3, 64.9 and 84.7 % at tt,
ss_cold and ff_hot while model_f0 reads 1.08, 1.13 and 1.43 %.

``make model`` then runs the long records through the card fitted at each
corner (scripts/records/records.tcl with the decks in benches/records), and
writes them to build/reports/model with a summary in build/reports/model.log,
where every line says that it comes from the Verilog-A model. A record that
fails or has not settled is written as FAILED and fails the target. The run
of ``make model`` inside ``make datasheet`` on a clean clone of 7724b37,
through the cards that its model bench fitted, wrote no FAILED record and
read:

- low-pass THD in range H at 100 mV and 40 Hz: -95.8, -92.7 and -78.7 dB
  (tt, ss_cold, ff_hot), and -17.8, -11.4 and -32.5 dB at 300 mV, where the
  model's swing and current limits set in;
- OUT back within 2 mV 37.7, 50.3 and 26.2 ms after an RNG change;
- no error after the overload sequence, because the model has no gates and
  no SETTLE, so those two records show the filter alone and not the resets.

The runs on a641df8 and fe9ea02 read the same to within 0.1 ms. Those runs
took the mode record under the trapezoidal rule, because under Gear's rule
it had stopped at the RNG edge at ff_hot. The model now changes range with
RNG, and the record runs under Gear's rule again (Design failures, "Model's
mode record stopping at ff_hot").

The model's THD below 150 mV is far under the core's (the thd bench at
100 mV in the CI of 48f1455: -71.2, -56.1 and -67.3 dB), because the model is
linear inside its limits. It shows where the swing and current limits set
in, not the core's own distortion, which "Low-pass THD against input level"
gives.

The planted fault "zbuf_miller_undersized" draws the Z copy's Miller
capacitor at the size of its coupling capacitor, so Z no longer matches X
in band and the core's range-H f0 moves while the model, fitted with Z as a
replica of X, stays. It reads model_f0 13.8 % at tt and 13.5 % at ss_cold
(``signoff sim signoff/gebq.toml model --corner tt,ss_cold`` on a copy of
602ac75's tree with the patch applied), where the unpatched bench reads
0.37 and 0.73 %.

Unmet rows
~~~~~~~~~~

These rows stand open in the pending list, each out of reach after three
attempts recorded in doc/attempts (figures from the CI on 47d095f):

- tail_headroom reads 76 mV at tt and 20 mV at ss_cold against 0.1 V. At
  0.57 V the tail, the 230 mV peak-to-peak common-mode swing, the input
  part and its drain diode leave about 80 mV for tail and part together,
  and a crushed part costs far more THD than a crushed tail. THD holds at
  every corner. The split's longer well followers rest their wells about
  13 to 17 mV higher and took about 7 mV of it at ss_cold.
- notch_depth reads 23.0 to 23.8 dB, in range H, against 40 dB, after three
  attempts at a lead capacitor (Design budget, "Notch floor"). Under
  mismatch the floor at mean + 3 sigma lies 28.6 dB below the passband in
  range L and 19.9 dB in range H (``make mc`` on 7724b37).
- loop_pm_mismatch and loop_pm_mismatch_ss_cold read 39.10 and 38.85
  degrees at mean less 3 sigma against 45, over 30 samples at 13 nA in
  range H (Design budget, "X loop under mismatch"). The SETTLE-high rows of
  the same runs are met.
- cascade_function reads 16.72, 15.98 and 18.45 % against 10 %, in range
  H's notch above its centre, after four attempts at the follower; two
  channels with an ideal unity follower already read 9.54, 8.99 and
  10.45 % (Fourth-order cascade).

These parts are not built yet, and stand in the pending list too: an
always-on bias of the pull gates with SETTLE low (Design review, Q17),
whose absence the droop bench shows (Design budget, "Pull-gate hold"); and
the cascade macro.

Plots
-----

``make datasheet`` runs the testbenches below into build/datasheet, then
the low-pass THD sweep in range H (``make thd-sweep-lp``), and then
scripts/doc/datasheet.tcl, which writes the data and a gnuplot script for each
plot and runs gnuplot (installing gnuplot-nox first where it is missing).
scripts/doc/thd_sweep.tcl draws the THD sweeps in the same way. Every plot in
doc/plots carries the line "generated by make" and the target that made it.
``make datasheet`` also remakes the schematic plots in doc/schematics
(``make schematic-plots``) and the plots of the drawn blocks and the
macro, and each of
those carries a PNG comment that names the target that made it. The
testbenches are the decks that signoff runs, so their figures are those of
the table above.

The range-L band-pass sweep (doc/plots/thd_sweep_bp_l.png) is made by
``make thd-sweep-bp``, where ``SWEEP_AMPLITUDES="100 125 150"`` selects the
three points about the crossing, and is not part of ``make datasheet``,
because each amplitude took 28 to 34 minutes. Its committed plot is the
sweep on the schematic passives (3fba7b6 and a7b2c40, drawn on 70008df)
and reads "generated by make datasheet", because that sweep was then part
of ``make datasheet``.

.. figure:: plots/responses_l.png
   :width: 100%

.. figure:: plots/responses_h.png
   :width: 100%

   The three responses in ranges L and H at tt, ss_cold and ff_hot, the
   extracted core (solid) against the model (dashed), from the model bench.

.. figure:: plots/thd_sweep_lp_h.png
   :width: 80%

   Low-pass THD in range H against the input amplitude at 40 Hz on the
   extracted core at each corner, from the thd testbench, with the -40 dB
   line. The circles mark each corner's -40 dB level (Low-pass THD against
   input level).

.. figure:: plots/noise.png
   :width: 80%

   Input-referred noise density of the low-pass output in range H on the
   extracted core, strings and banks, from the noise bench's sweep at 20
   points a decade, whose 100 Hz points are the lp_noise figures.

.. figure:: plots/offset.png
   :width: 80%

   Input-referred offset of the 30 fixed-seed mismatch samples at tt, from
   the offset bench.

.. figure:: plots/startup.png
   :width: 100%

.. figure:: plots/startup_settling.png
   :width: 100%

   Start-up from a 1 ms supply ramp at each corner, from the startup bench.
   SETTLE falls 100 ms after the ramp. The lower plot shows the errors that
   the bench holds, OUT within 2 mV of its final level and the eight reset
   gates within 10 mV summed, and the dotted line marks the startup figure.

.. figure:: plots/thd_sweep_bp_l.png
   :width: 80%

   Band-pass THD in range L against the input amplitude at 40 Hz on the
   extracted core with the strings and banks as schematics (3fba7b6 and
   a7b2c40) at each corner, from the thd_bp testbench at 20 us steps, with
   the -40 dB line.

Each testbench runs its corners side by side on SIM_CORES cores (three by
default), and the THD sweep one amplitude after another, so ``make -j3``
runs three of them at once. A testbench reruns only when its deck, the
netlists, the drawn core or the measurements change. The plots committed
here, but the range-L band-pass sweep's, are those that ``make -j1
datasheet SIM_CORES=2`` wrote on a clean clone of 7724b37, beside ``make
-j2 corners`` and ``make mc``, with the macro's top level; it ran to its end
with no failed run in 2 hours 19 minutes on the shared machine.
