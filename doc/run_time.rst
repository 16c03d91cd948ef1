CI run time
===========

These notes keep the history of CI's wall time and of the benches'
core-minutes, with what each change to the benches saved or cost. Each
figure names the commit whose CI or run made it.

The CI of a9e27a2
-----------------

``.ci/run`` on a clean clone of a9e27a2 with an empty HOME passed in 51 min
2 s on 8 cores, past the 45 minutes that CI must keep to, with no other
simulation beside it. signoff/gebq.toml ended SIGNOFF OPEN on its five rows
out of reach after 50 min: its spec took 2680 s, its benches 318.9
core-minutes over 44.6 minutes with at most 8 runs at once (``tclsh
scripts/doc/run_times.tcl build/signoff/gebq``), and its four planted
faults 320 s. signoff/gebq_follow.toml took 497 s, signoff/gebq_ccii.toml
75 s, signoff/gebq_channel.toml 80 s, signoff/gebq_rstring.toml 17 s and
signoff/gebq_cbank.toml 9 s, each SIGNOFF PASS, and 573 tcltest cases
passed. Every row's verdict and figure equals the CI of 47d095f, whose
tree differs only in documents and one comment; that CI took 68 min 21 s
(462.1 core-minutes) on a machine that ran at about half its speed, as the
kick reruns below show.

The drawn follower at three times the core's widths, 831 devices in its
extraction, doubled the cascade's transient benches: cascade_startup took
53.3 core-minutes against 27.3 on 4774511 with the schematic follower, and
cascade_thd 38.0 against 19.6. The channel's benches took 1.2 to 1.6 times
as long (kick 6.5 against 5.0 at tt). Rerun alone on the idle machine, the
kick run at tt in range H took 145.6 s as 4774511's CI wrote it and 161.7 s
as 47d095f's CI wrote it (``ngspice -b run.sp`` in each run folder, the
kit's spinit beside it), so the split core costs that deck about 11 %. The
cascade's two transient benches start last, after the channel's rows, and
set CI's tail. Three changes were not made: the follower's pair units
drawn with fewer, wider fingers (two or four where the core has eight; the
script's wiring broke at both and was left), the cascade's transient rows
placed before the channel's so that their benches start first, and a
Newton start from benches/core_guess.spice for the decks whose points
ngspice reaches by true gmin stepping at ss_cold (ac 6.3 core-minutes
against 0.8 at tt, notch 8.2, mode 9.6, and the loop's ss_cold samples). The table
gives each bench's wall time at each corner in minutes, from its run
folders, with a bench of several runs at a corner as their sum.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
   * - ac
     - 0.8
     - 6.3
     - 0.8
   * - cascade_ac
     - 0.5
     - 0.4
     - 0.4
   * - cascade_noise
     - 0.3
     - 1.1
     - 0.3
   * - cascade_offset
     - 2.4 (30 runs)
     - \-
     - \-
   * - cascade_power
     - 0.6
     - \-
     - \-
   * - cascade_startup
     - 17.7 (2 runs)
     - 17.7 (2 runs)
     - 17.9 (2 runs)
   * - cascade_thd
     - 12.5
     - 12.7
     - 12.8
   * - follow_loop
     - 1.6 (2 runs)
     - 2.2 (2 runs)
     - 1.4 (2 runs)
   * - kick
     - 6.5 (2 runs)
     - 6.2 (2 runs)
     - 6.2 (2 runs)
   * - loop
     - 9.5 (33 runs)
     - 26.2 (33 runs)
     - 1.2 (3 runs)
   * - mode
     - 2.4 (2 runs)
     - 9.6 (2 runs)
     - 2.3 (2 runs)
   * - model
     - 2.2
     - 4.1
     - 2.8
   * - noise
     - 0.1 (2 runs)
     - 0.5 (2 runs)
     - 0.1 (2 runs)
   * - notch
     - 1.1
     - 8.2
     - 1.1
   * - offset
     - 10.8 (30 runs)
     - \-
     - \-
   * - overload
     - 6.3 (4 runs)
     - 6.6 (4 runs)
     - 6.2 (4 runs)
   * - power
     - 0.4
     - \-
     - \-
   * - prnoise
     - 0.0
     - 0.0
     - 0.0
   * - relax
     - 10.4 (4 runs)
     - 8.5 (4 runs)
     - 9.5 (4 runs)
   * - release
     - 2.1
     - 2.0
     - 1.9
   * - startup
     - 7.4
     - 7.7
     - 7.2
   * - startup_fast
     - 2.6
     - 2.7
     - 2.8
   * - string
     - 0.0
     - 0.0
     - 0.0
   * - thd
     - 7.6 (2 runs)
     - 7.9 (2 runs)
     - 7.6 (2 runs)

The CI of 4774511
-----------------

``.ci/run`` on a clean clone of 4774511 with an empty HOME took 32 min 14 s
on 8 cores and passed, with no other simulation beside it. signoff/gebq.toml
ended SIGNOFF OPEN on its five rows out of reach after 31 min 30 s: its spec
took 1682 s, and its benches took 209.4 core-minutes over 28.0 minutes with
at most 8 runs at once (``tclsh scripts/doc/run_times.tcl
build/signoff/gebq``), and its four planted faults 207 s.
signoff/gebq_ccii.toml took 105 s, signoff/gebq_channel.toml 63 s,
signoff/gebq_rstring.toml 15 s and signoff/gebq_cbank.toml 7 s, each SIGNOFF
PASS, and 570 tcltest cases passed. The CI of 397d0bf, the same circuit
with the follower-on-A fault still in CI, failed on that fault after 39 min
52 s on a machine with other runs beside it (263.9 core-minutes over 35.3
minutes).

The cascade's benches took 57.6 of the 209.4 core-minutes: cascade_startup
27.3 (two runs a corner), cascade_thd 19.6, follow_loop 9.0 (two IREF ends a
corner), cascade_ac 0.8, cascade_noise 0.5 and cascade_power 0.4, against
the plan's 330 core-minutes for the whole of CI. The table gives each
bench's wall time at each corner in minutes, from its run folders, with a
bench of several runs at a corner as their sum.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
   * - ac
     - 0.6
     - 1.1
     - 0.6
   * - cascade_ac
     - 0.2
     - 0.3
     - 0.3
   * - cascade_noise
     - 0.1
     - 0.3
     - 0.1
   * - cascade_power
     - 0.4
     - \-
     - \-
   * - cascade_startup
     - 9.2 (2 runs)
     - 8.9 (2 runs)
     - 9.2 (2 runs)
   * - cascade_thd
     - 6.2
     - 6.7
     - 6.7
   * - follow_loop
     - 1.9 (2 runs)
     - 3.7 (2 runs)
     - 3.4 (2 runs)
   * - kick
     - 5.0 (2 runs)
     - 5.1 (2 runs)
     - 4.7 (2 runs)
   * - loop
     - 7.3 (33 runs)
     - 16.0 (33 runs)
     - 1.1 (3 runs)
   * - mode
     - 1.6 (2 runs)
     - 1.7 (2 runs)
     - 1.7 (2 runs)
   * - model
     - 1.7
     - 3.0
     - 1.9
   * - noise
     - 0.5 (2 runs)
     - 1.5 (2 runs)
     - 0.7 (2 runs)
   * - notch
     - 0.9
     - 1.9
     - 1.0
   * - offset
     - 6.2 (30 runs)
     - \-
     - \-
   * - overload
     - 6.1 (4 runs)
     - 5.7 (4 runs)
     - 5.8 (4 runs)
   * - power
     - 0.2
     - \-
     - \-
   * - prnoise
     - 0.0
     - 0.0
     - 0.0
   * - relax
     - 7.8 (4 runs)
     - 7.8 (4 runs)
     - 9.1 (4 runs)
   * - release
     - 1.6
     - 1.7
     - 1.6
   * - startup
     - 4.9
     - 4.9
     - 5.0
   * - startup_fast
     - 2.4
     - 2.2
     - 2.1
   * - string
     - 0.0
     - 0.0
     - 0.0
   * - thd
     - 5.8 (2 runs)
     - 5.8 (2 runs)
     - 5.7 (2 runs)

The cascade decks from Newton
-----------------------------

From bc398a4 the cascade's five benches start each operating point from a
plain Newton solve at the corner's own levels (Design failures, "Cascade
operating point by Newton from its own levels"), where d5b03c6 stepped gmin
from tt's levels. The table gives the wall time of ``signoff sim
signoff/gebq.toml BENCH --corner CORNER --out DIR`` in seconds (from
``date`` before and after), on d5b03c6 and on bc398a4, with cascade_offset
at ``--samples 2``. Each run had at most one other beside it, on a machine
shared with other work. A dash is a run not made: on d5b03c6 cascade_noise
did not finish in 30 minutes at ss_cold (The CI of 1e06ea7).

.. list-table::
   :header-rows: 1

   * - bench
     - tt, d5b03c6
     - tt, bc398a4
     - ss_cold, d5b03c6
     - ss_cold, bc398a4
     - ff_hot, d5b03c6
     - ff_hot, bc398a4
   * - cascade_ac
     - 104
     - 24
     - 309
     - 27
     - 126
     - 21
   * - cascade_noise
     - 69
     - 16
     - \-
     - 71
     - \-
     - 11
   * - cascade_offset
     - 30
     - 8
     - \-
     - 38
     - \-
     - 7
   * - cascade_thd
     - 485
     - 534
     - \-
     - 490
     - \-
     - 508
   * - cascade_power
     - 54
     - 30
     - \-
     - 33
     - \-
     - 31

On d5b03c6 cascade_ac's ss_cold run failed its post, since two points came
from a transient ramp. The THD record of 1.5 s at 100 us steps sets
cascade_thd's time, of which its operating point takes seconds either way.
On bc398a4 the five benches take 30.8 core-minutes over the three corners,
25.5 of them in cascade_thd, and cascade_offset about 4 s a sample at tt.

The CI of 1e06ea7
-----------------

``.ci/run`` on a clean clone of 1e06ea7 with an empty HOME took 45 min 7 s
on 8 cores and passed, with other simulations running beside it for most of
the run (a load average near 10), so its times are longer than an idle
machine's would be; no idle run was made. signoff/gebq.toml ended SIGNOFF
OPEN on its four rows out of reach after 44 min 9 s: its spec took 2341 s,
and its benches took 309.0 core-minutes over 38.9 minutes with at most 8 runs
at once (``tclsh scripts/doc/run_times.tcl build/signoff/gebq``), against
189.0 over 24.1 minutes in the CI of dbace6a on an idle machine. Its three
planted faults took 306 s side by side, against 1046 s, since the Z copy's
undersized Miller capacitor no longer sends the model bench at ss_cold to
true gmin stepping (The model bench on KLU). signoff/gebq_ccii.toml took
242 s, signoff/gebq_channel.toml 140 s, signoff/gebq_rstring.toml 35 s and
signoff/gebq_cbank.toml 21 s, each SIGNOFF PASS, and 568 tcltest cases
passed.

The cascade adds one bench to CI, cascade_power at tt (1.2 minutes). Its
other benches stay out of CI with their rows (signoff/pending). Timed alone
at tt while designing, on a loaded machine: cascade_ac 1.9 minutes (eight
points), cascade_noise 4.3, cascade_thd 12.6 (1.5 s of tone), cascade_offset
about 0.4 a sample (12 for 30 samples), and cascade_startup about 7.5 a run
(two runs). At ss_cold cascade_ac took 8.7 minutes and two of its eight
points still fell to a transient ramp, cascade_startup 13 minutes a run, and
cascade_noise did not finish in 30 minutes (Design failures, "Cascade
operating point at ss_cold"). The design review put the follower's loop row
at 69.8 core-minutes over the three corners and the cascade's benches near
171 (design review C6), against the 330 core-minutes that the plan gives CI,
so they are planned again once the follower holds.

The model bench on KLU
----------------------

The model bench's two channel decks run on KLU from a021708, because on the
default solver the planted fault's reordered core took every range-H point
at ss_cold from true gmin stepping (Design failures, "Model fault's range-H
points by true gmin stepping"). The table gives the wall time of ``signoff
sim signoff/gebq.toml model --corner CORNER --out DIR`` in seconds, with
that of the core's channel deck in parentheses (from the run folder's file
times), on e85a423 and on a021708, on the nominal tree and on a copy with
tests/faults/zbuf_miller_undersized.patch applied. Each bench ran alone
with NGSPICE_RUNS=2 on a machine shared with other work, so its six decks
ran two at a time rather than at once as in CI, and the load of the
machine varied: the nominal core's deck at ss_cold on e85a423 took 101,
120 and 137 s in three runs.

.. list-table::
   :header-rows: 1

   * - core
     - commit
     - tt
     - ss_cold
     - ff_hot
   * - nominal
     - e85a423
     - 122 (57)
     - 222 (101)
     - 136 (59)
   * - faulty
     - e85a423
     - 119 (49)
     - 1056 (939)
     - 152 (71)
   * - nominal
     - a021708
     - 132 (47)
     - 279 (147)
     - 180 (77)
   * - faulty
     - a021708
     - 130 (42)
     - 248 (132)
     - 155 (58)

Run by hand at ss_cold with signoff's start-up file, two at a time, the
core's deck took 120 and 137 s on the nominal core on the default solver, 152 s on
the nominal core on KLU and 149 s on the faulty core on KLU. The fault
still fails model_f0 at every corner (13.36, 12.97 and 13.98 % at tt,
ss_cold and ff_hot on a021708). On 1fb8fea, whose core's spines lie in
another order, the faulty core's model bench at ss_cold took 235 s with its
deck 122 s and read model_f0 12.95 %, and the nominal one's took 264, 117
and 134 s at ss_cold, tt and ff_hot. No CI has run on either commit.

The CI of dbace6a
-----------------

``.ci/run`` on a clean clone of dbace6a with an empty HOME took 42 min 27 s
on 8 cores with nothing beside it, and passed. signoff/gebq.toml ended
SIGNOFF OPEN on its four rows out of reach after 41 min 38 s: its benches
took 189.0 core-minutes over 24.1 minutes with at most 8 runs at once
(spec 1451 s), and its planted faults 1046 s side by side. Of those the Z
copy's undersized Miller capacitor took 1010 s, because at ss_cold the model
bench's transistor ac deck, which now also takes range L's notch on fine
passes, solved the faulty core's points by true gmin stepping after dynamic
stepping failed; the fault that drops range L's fit took 198 s and the pull
mismatch 58 s. That fault is the path that sets CI's time.
signoff/gebq_ccii.toml took 161 s, signoff/gebq_channel.toml 83 s,
signoff/gebq_rstring.toml 18 s and signoff/gebq_cbank.toml 12 s, each
SIGNOFF PASS. The table gives each bench's wall time at each corner in
minutes, from its run folders (``tclsh scripts/doc/run_times.tcl
build/signoff/gebq``), with a bench of several runs at a corner as their
sum.

The benches took 39.5 core-minutes more than in the CI of 48f1455, most of
it in range L's own runs: the thd bench runs range L's 10 Hz record beside
range H's (about 4 minutes a corner), startup and startup_fast run both RNG
states (about 4 and 1 minutes a corner), mode runs both edges (about 1
minute a corner), noise runs range L (under a minute a corner), and the
loop's sampled rows, now in range H, took 20.4 minutes at ss_cold against
14.9.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
   * - gebq ac
     - 0.7
     - 1.6
     - 0.9
   * - gebq kick
     - 6.7 (2 runs)
     - 7.0 (2 runs)
     - 5.9 (2 runs)
   * - gebq loop
     - 8.5 (33 runs)
     - 20.4 (33 runs)
     - 1.3 (3 runs)
   * - gebq mode
     - 1.9 (2 runs)
     - 1.9 (2 runs)
     - 1.9 (2 runs)
   * - gebq model
     - 1.9
     - 3.0
     - 2.0
   * - gebq noise
     - 0.6 (2 runs)
     - 2.0 (2 runs)
     - 1.2 (2 runs)
   * - gebq notch
     - 0.9
     - 2.0
     - 1.1
   * - gebq offset
     - 10.1 (30 runs)
     - -
     - -
   * - gebq overload
     - 6.7 (4 runs)
     - 6.1 (4 runs)
     - 5.8 (4 runs)
   * - gebq power
     - 0.2
     - -
     - -
   * - gebq prnoise
     - 0.0
     - 0.0
     - 0.0
   * - gebq relax
     - 9.0 (4 runs)
     - 9.4 (4 runs)
     - 11.0 (4 runs)
   * - gebq release
     - 1.9
     - 1.9
     - 1.7
   * - gebq startup
     - 6.9
     - 6.8
     - 6.7
   * - gebq startup_fast
     - 2.5
     - 2.4
     - 2.5
   * - gebq string
     - 0.0
     - 0.0
     - 0.0
   * - gebq thd
     - 8.0 (2 runs)
     - 7.6 (2 runs)
     - 8.5 (2 runs)


The CI of 48f1455
-----------------

``.ci/run`` on a clean clone of 48f1455 with an empty HOME took 23 min 8 s
on 8 cores with nothing beside it, and passed. signoff/gebq.toml ended
SIGNOFF OPEN on its four rows out of reach after 22 min 23 s: its benches
took 149.5 core-minutes over 19.9 minutes with at most 8 runs at once, and
its planted faults 142 s. signoff/gebq_ccii.toml took 229 s,
signoff/gebq_channel.toml 54 s (DRC, LVS, extraction, LEF, macro_f0_l and
its layout fault), signoff/gebq_rstring.toml 15 s and
signoff/gebq_cbank.toml 8 s, each SIGNOFF PASS. The build before ``make
test`` (netlists, the leaves and the macro, make pex with the macro's
extraction and top level, make macro and the model) took under a minute.
The table gives each bench's wall time at each corner in minutes, from its
run folders (``tclsh scripts/doc/run_times.tcl build/signoff/gebq``).

The benches took 34.8 core-minutes less than in the CI of 7d2a7f1, which
ran the same runs without gebq_top and had ``make typ`` beside it for its
first 7 minutes. The difference was not traced.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
   * - gebq ac
     - 0.5
     - 1.8
     - 0.9
   * - gebq kick
     - 6.3 (2 runs)
     - 6.2 (2 runs)
     - 5.8 (2 runs)
   * - gebq loop
     - 6.6 (33 runs)
     - 14.9 (33 runs)
     - 1.3 (3 runs)
   * - gebq mode
     - 0.8
     - 1.1
     - 1.0
   * - gebq model
     - 1.2
     - 2.1
     - 1.4
   * - gebq noise
     - 0.3
     - 2.5
     - 0.6
   * - gebq notch
     - 0.8
     - 3.2
     - 1.4
   * - gebq offset
     - 10.1 (30 runs)
     - -
     - -
   * - gebq overload
     - 5.8 (4 runs)
     - 6.5 (4 runs)
     - 6.0 (4 runs)
   * - gebq power
     - 0.1
     - -
     - -
   * - gebq prnoise
     - 0.0
     - 0.0
     - 0.0
   * - gebq relax
     - 9.2 (4 runs)
     - 9.6 (4 runs)
     - 9.0 (4 runs)
   * - gebq release
     - 2.4
     - 4.0
     - 1.5
   * - gebq startup
     - 2.9
     - 3.0
     - 2.8
   * - gebq startup_fast
     - 1.4
     - 1.3
     - 1.2
   * - gebq string
     - 0.0
     - 0.0
     - 0.0
   * - gebq thd
     - 4.3
     - 3.8
     - 4.0


The CI of 7d2a7f1
-----------------

``.ci/run`` on a clean clone of 7d2a7f1 with an empty HOME took 25 min 27 s
on 8 cores and passed, with one other ngspice run (``make typ``) beside it
for its first 7 minutes. signoff/gebq.toml ended
SIGNOFF OPEN on its four rows out of reach after 25 min 15 s: its benches
took 184.3 core-minutes over 23.2 minutes with at most 8 runs at once, and
its planted faults 117 s. signoff/gebq_ccii.toml took 151 s,
signoff/gebq_rstring.toml 20 s and signoff/gebq_cbank.toml 9 s, each SIGNOFF
PASS. The table gives each bench's wall time at each corner in minutes,
from its run folders (``tclsh scripts/doc/run_times.tcl build/signoff/gebq``),
with a bench of several runs at a corner as their sum.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
   * - gebq ac
     - 0.8
     - 1.7
     - 1.1
   * - gebq kick
     - 8.0 (2 runs)
     - 8.3 (2 runs)
     - 8.7 (2 runs)
   * - gebq loop
     - 7.9 (33 runs)
     - 16.4 (33 runs)
     - 1.6 (3 runs)
   * - gebq mode
     - 1.4
     - 1.4
     - 1.3
   * - gebq model
     - 1.2
     - 2.0
     - 1.2
   * - gebq noise
     - 0.6
     - 1.1
     - 0.7
   * - gebq notch
     - 0.8
     - 3.0
     - 1.9
   * - gebq offset
     - 9.7 (30 runs)
     - -
     - -
   * - gebq overload
     - 8.1 (4 runs)
     - 7.4 (4 runs)
     - 8.0 (4 runs)
   * - gebq power
     - 0.2
     - -
     - -
   * - gebq prnoise
     - 0.0
     - 0.0
     - 0.0
   * - gebq relax
     - 12.8 (4 runs)
     - 12.7 (4 runs)
     - 12.8 (4 runs)
   * - gebq release
     - 4.9
     - 4.9
     - 2.2
   * - gebq startup
     - 3.3
     - 3.5
     - 3.4
   * - gebq startup_fast
     - 1.8
     - 1.7
     - 1.7
   * - gebq string
     - 0.0
     - 0.0
     - 0.0
   * - gebq thd
     - 4.6
     - 4.8
     - 4.7

The loop bench's 33 runs at tt and at ss_cold are its three nominal runs and
the 30 mismatch samples of the rows at 13 nA, which run range L alone, four
operating points a sample. The samples took 6.5 and 13.6 core-minutes, and
the nominal runs 1.4 and 2.7, against about 21 and 44 that both ranges would have taken at
the loop deck's eight points a run (Design review, X5). The benches' 184.3
core-minutes against 276.5 in the CI of 6371a0a below, with the same decks
apart from the loop's, show how much of CI's time this machine's speed sets:
the offset samples took 9.7 minutes against 18.4, and the relax cases 38.3
against 66.9. On 2 cores the same benches would take about 92 minutes.

Earlier runs
------------

``.ci/run`` on a clean clone of 6371a0a with nothing else running took 39.0
minutes and passed. ``make test`` runs the tcltest suite and the four
configurations side by side under the release bars. signoff/gebq.toml ended
SIGNOFF OPEN on the two rows out of reach after 38.5 minutes: its benches
took 35.6 minutes, 276.5 core-minutes with at most 8 runs at once, and its
planted faults 3.0. signoff/gebq_ccii.toml took 5.2 minutes,
signoff/gebq_rstring.toml 39 s and signoff/gebq_cbank.toml 22 s, each
SIGNOFF PASS, and the tcltest suite gave 453 passed. The table gives each
bench's wall time at each corner in that run, in minutes, from its run
folders (``tclsh scripts/doc/run_times.tcl build/signoff/gebq``). A bench with
several runs at a corner (mismatch samples, the ends of IREF, both ranges
of the kick bench, the overload and relax cases) shows their sum.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
   * - gebq ac
     - 1.1
     - 2.0
     - 2.4
   * - gebq kick
     - 13.8 (2 runs)
     - 13.5 (2 runs)
     - 13.3 (2 runs)
   * - gebq loop
     - 2.1 (3 runs)
     - 4.4 (3 runs)
     - 2.9 (3 runs)
   * - gebq mode
     - 2.0
     - 2.1
     - 2.1
   * - gebq model
     - 1.8
     - 2.5
     - 2.7
   * - gebq noise
     - 0.9
     - 1.8
     - 1.3
   * - gebq notch
     - 1.4
     - 3.1
     - 3.3
   * - gebq offset
     - 18.4 (30 runs)
     - -
     - -
   * - gebq overload
     - 15.3 (4 runs)
     - 14.6 (4 runs)
     - 13.5 (4 runs)
   * - gebq power
     - 0.3
     - -
     - -
   * - gebq prnoise
     - 0.0
     - 0.0
     - 0.0
   * - gebq relax
     - 22.6 (4 runs)
     - 22.0 (4 runs)
     - 22.3 (4 runs)
   * - gebq release
     - 6.8
     - 7.9
     - 3.5
   * - gebq startup
     - 5.8
     - 5.9
     - 5.8
   * - gebq startup_fast
     - 2.5
     - 2.7
     - 2.4
   * - gebq string
     - 0.0
     - 0.0
     - 0.0
   * - gebq thd
     - 7.7
     - 8.3
     - 7.7


The model bench's wall time is the longest of its runs, not their sum: it
runs the terminal deck and the swing deck's Y sweep in each range, the X
load and Z sweeps and the channel on the core at once, one ngspice process
each, and the channel on the fitted model after the fit. NGSPICE_RUNS, where
it is set, caps how many of those run at a time, for a machine whose cores
are shared. The two range-L decks were added after the CI runs above and
have no CI figure yet.

CI took 73.6 minutes on 0967869 with 475.8 core-minutes of benches, and
61.3 minutes on 7801806, where it failed on thd_gate_shift at ss_cold
(Design failures, "THD and mode benches about a point from a transient
ramp") and the model fault's model bench took most of the 17.8 minutes
after the benches. It then took 49.8 minutes on 2db17e2, 40.6 on bdd7bf2
46.5 on 443969e, 41.1 on 58b82b9 and 45.4 on a7b6b96, each passing.
bdd7bf2 and 443969e run the same benches, in 272.2 and 303.7 core-minutes,
and so do 58b82b9 and a7b6b96, in 295.8 and 322.0, so the machine's speed
alone moved CI by 4 to 6 minutes between such runs. These changes were
made for CI's time, each without a coarser step, a shorter record or a
dropped case:

- The notch floor's 30 mismatch samples (77.7 core-minutes in the CI of
  0967869) and the range-L band-pass tone (98.3) carry no limit and moved
  to ``make mc`` and ``make thd-sweep-bp`` (targets/gebq_long.toml).
- The overload bench runs on KLU, because the default solver's fill-in on
  range L's matrix made each case at ff_hot about five times slower: 3.1
  against 17.5 minutes for case 1 side by side, measured for b0256ff
  (Design failures, "Default solver's fill-in in the overload bench"). KLU
  gained nothing on the range-H tones or the start-up decks, which keep the
  default solver.
- The ac deck solves only the operating points that each bench reads, 8 of
  its 22 for the ac bench and the model bench's channels and 18 for the
  notch bench. At ss_cold the ac run fell from 405 to 160 s, measured for
  cc18ba8.
- The model bench's terminal and swing decks run on KLU. The terminal deck
  at ss_cold took 813 s on the default solver and 75 s on KLU, with the
  deck of the CI of 0dec55f run by hand (Design failures, "Strings singular
  to the default solver in the terminal deck"), and the model bench at
  ss_cold, past 30 minutes in the CI of 0dec55f, took 7.9 in the CI of
  2db17e2.
- The swing deck's points go to gmin stepping after 40 Newton iterations
  rather than 400, with the same points, in 2304f2e: 69 against 175 s at
  ss_cold side by side, with the decks of the model bench's run on 9f3ccf1
  run by hand (Design failures, "Newton iterations spent before each swing
  point's stepping").
- The model bench runs its four decks that need no fit at once, with the
  swing deck in two parts, in 58b82b9. The planted model fault, which
  reruns the model bench at every corner after the benches, took 2.8
  minutes in the CI of 58b82b9 against 7.1 in that of 443969e, and the
  model bench at ss_cold 3.5 against 5.3 minutes. The model bench's 61
  printed figures at each corner, and every value in the channel's
  values.csv, are the same in the CIs of 443969e and 58b82b9.
- The tcltest suite runs beside the configurations instead of before them,
  in 58b82b9.
- The noise bench probes its seven gates in one AC analysis and takes its
  figures from the spectrum's sweep, so it solves 5 operating points in
  place of 12, in a641df8. On copies of the CI of a7b6b96's run folders,
  three at once outside the project, its figures were those of that CI to
  2e-9 and the gate resistances to 4e-5. In the CI of 6371a0a the noise
  bench took 4.0 core-minutes against 8.2 in that of a7b6b96, and
  gebq_ccii's copy of it 5.5 against 15.3, and lp_noise and gebq_ccii's
  core_lp_noise at ss_cold, which moved by 2e-9, are the only values of the
  two configurations' values.csv that differ. The rest of the 45.5
  core-minutes between those two CIs went in benches whose decks did not
  change (the start-up bench took 17.5 against 22.7), so most of it is the
  machine's speed, and some may be the gebq_ccii noise runs that no longer
  share the cores.
- The drawn blocks' own configurations run beside the channel's.
- The longest benches' rows come first in signoff/gebq.toml, because
  signoff starts the benches in the order of the first row that reads each;
  the locked rows' benches start before them, and release_thd's row comes
  after the kick's, so that the release bench's runs start before the relax
  and overload cases.

Other changes cost time. The drawn passives hold more nodes than the
schematics did, so every run takes longer (the thd tone 7.7 against 6.5
minutes at tt and the offset samples 18.4 against 15.7, in the CIs of
6371a0a and 0967869). The ac, notch, noise, thd, mode, offset and psr decks
and the model's terminal deck start
each operating point from gmin stepping with 1000 iterations a step
(benches/dc_start.spice), because at ss_cold the default stepping left
points that were no DC solution. The planted model fault reruns the model
bench at every corner after the benches, and the loop bench runs at both
ends of IREF.

CI does not reach the aim of 30 minutes: the benches' 276.5 core-minutes
alone set 35 minutes on 8 cores. Where that time goes was measured with
ngspice's ``rusage all`` on copies of run folders of the CIs of 443969e and
a7b6b96, on the extracted core, strings and banks, outside the project.
The copies of a7b6b96 ran with the start-up file that signoff gives
every run (``ngbehavior=hsa`` among its settings). The copy of the loop at
ss_cold from 443969e ran without it, as its 1730 iterations show, and the
relax copy at tt, case 1, from the same CI was not run again with it:

- A transient's steps are set by its deck's maximum step (12046 points in
  the 120 ms of a relax case at 10 us), and each takes 2 to 2.3 Newton
  iterations, where 2 is the least. 10 ms of the relax case at tt took
  13.5 s of transient time, of which 9.3 s loading the matrix; with the
  strings' kit bodies replaced by plain resistors of the same value, a copy
  made only for this measurement, the same 10 ms took 2.8 s. So most of
  every channel transient is the evaluation of the kit's behavioural
  res_xhigh_po bodies, which the design keeps: the two strings' extracted
  netlists hold 278 of them, with their dummies. With the start-up file,
  30 us of the kick bench at tt in range H took 40.6 s for 1524 points, of
  which 27.2 s loading the matrix, on KLU, and 44.0 s on the default solver.
- A small-signal run's time is its operating points. At ss_cold the loop
  deck's first point took 1846 Newton iterations in 19.9 s with the
  start-up file, where dynamic gmin stepping fails and true gmin stepping
  completes, and 1730 in 11.7 s without it, and its ac sweep 0.2 s. ngspice
  solves the point again for every ac and noise analysis, also when only an
  AC source has changed, so the loop, notch, noise and ac benches spend
  almost all their time in such points.
- No other way to the point paid off, on copies of the CI of a7b6b96's
  run folders with the start-up file, three to six at once. spice3
  stepping (``gminsteps=8``) failed on the loop deck's first point at
  ss_cold and went on to source stepping, 619 iterations in all. Source
  stepping alone (``gminsteps=0``) took 352 there, but points of the loop
  and ac decks at ss_cold fell back to a transient ramp, and the ac deck at
  ff_hot took 156 s against 120 s in that CI. 200 iterations a gmin step
  (``itl2=200``) took 1079 on that point, but the ac deck at ss_cold 277 s
  against 96 s. The points that these ways reach lie up to 1.2 mV apart at
  Z, and the loop's margin at ss_cold moved by up to 0.4 degrees with
  them, which is as closely as ngspice's tolerances fix that point.
