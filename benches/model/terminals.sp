gebq model: CCII+ terminals and X loop, small signal, range H or L
* The model bench includes the corner's header, the kit terms and the netlist ahead of this deck.

* DRIVE
* ay drives Y, ax injects current into X, az drives Z through its hold;
* zhold holds Z at VCM through 1 ohm, else Z carries the channel's R2 and C2.
* Z moves with Y while Y is driven, because the channel joins them: a
* capacitance between the two would otherwise count as Y's own.
* inject selects Tian's voltage (1) or current (0) injection at the X break.
.param ay=0 ax=0 az=0 zhold=1 tian=0 inject=1

* RANGE
* rangel 1 raises RNG, which drops three of the tail's four fingers (range L)
.param rangel=0
.param vcm={vdd/2}

vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {iref}
vrng rng 0 dc {vctl*rangel}
vsettle settle 0 0

* TERMINAL Y THROUGH 10 KOHM
vys sy 0 dc {vcm} ac {ay}
rsy sy y 10k

* CORE, X BROKEN FROM XS FOR THE LOOP
* vxs carries the current of the X side of the input pair, which the channel
* joins to X.
xccii xo xs y z iref settle rng vdd 0 gebq_ccii
vinj xo x dc 0 ac {tian*inject}
vxs x xs dc 0
iinj 0 x dc 0 ac {ax + tian*(1-inject)}

* X LOAD AS IN THE CHANNEL
xr1 x out 0 gebq_rstring
xc1 out v1 rng vdd 0 gebq_cbank
cload out 0 0.3p
v1s s1 0 dc 0
rs1 s1 v1 10k

* Z LOAD AS IN THE CHANNEL, WITH ITS HOLD
vzm z zm dc 0
xr2 v2 zm 0 gebq_rstring
xc2 zm v3 rng vdd 0 gebq_cbank
v2s s2 0 dc {vcm}
rs2 s2 v2 10k
v3s s3 0 dc 0
rs3 s3 v3 10k
rzh zm zh {zhold > 0.5 ? 1 : 1e15}
vzh zh 0 dc {vcm} ac {az + ay}

.nodeset v(x)={vcm} v(z)={vcm} v(out)={vcm}

* KLU in place of the default sparse solver, and the operating point from
* gmin stepping. At ss_cold on the drawn passives the default solver's
* pivoting reported the strings' nodes singular at every stepping, and 3 of
* the 5 points came from a transient ramp in 13 minutes; with KLU all 5
* converge in gmin stepping and the deck takes about 80 s.
.include $ROOT/benches/dc_start.spice
.option gmin=1e-18 klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Y DRIVEN: alpha, the Y and XS admittances and the X current
alterparam ay=1
reset
ac dec 20 1m 1meg
let alpha = v(x)/v(y)
let y_admittance = -i(vys)/v(y)
let xs_admittance = i(vxs)/v(x)
let x_current = i(vinj)/v(y)
wrdata follow.txt alpha y_admittance xs_admittance x_current
destroy all

* X DRIVEN: X impedance and beta
alterparam ay=0
alterparam ax=1
reset
ac dec 20 1m 1meg
let x_impedance = -v(x)/i(vinj)
let beta = i(vzm)/i(vinj)
wrdata xdrive.txt x_impedance beta
destroy all

* Z DRIVEN: Z admittance
alterparam ax=0
alterparam az=1
reset
ac dec 20 1m 1meg
let z_admittance = -i(vzm)/v(z)
wrdata zdrive.txt z_admittance
destroy all

* X LOOP, Z ON ITS OWN LOAD
alterparam az=0
alterparam zhold=0
alterparam tian=1
alterparam inject=1
reset
ac dec 20 1 1meg
set voltage_plot = $curplot
alterparam inject=0
reset
ac dec 20 1 1meg
let z2 = {$voltage_plot}.v(x)/{$voltage_plot}.i(vinj)
let z1 = -v(x)/{$voltage_plot}.v(x)
let forward = -1/{$voltage_plot}.v(x) - 1 - z1/z2
let loop_gain = forward*z2/(z1+z2)
wrdata loop.txt loop_gain
.endc
.end
