gebq loop: X-terminal loop gain under R1, C1 and the OUT load, both ranges
.include $ROOT/cells/gebq_ccii.spice
.include $ROOT/benches/kit_terms.spice
.include $ROOT/build/pex/gebq_top.spice

* The loop is broken between the core's X output and its XS sense input, which
* the channel joins, for Tian's two injections. Y is held at VCM through the
* source resistance and Z drives its own R2 and C2, so the Z-Y feedback that
* forms the filter poles stays out of the X loop.
.param rangel=1 inject=1 settle=0
.param vcm={vdd/2}

* run_l = 0 or run_h = 0 leaves that range out, which halves the operating
* points of the mismatch samples, whose rows run range H alone
.param run_l=1 run_h=1
vrun_l run_l 0 dc {run_l}
vrun_h run_h 0 dc {run_h}

vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {iref}
vrng rng 0 dc {vctl*rangel}
vsettle settle 0 dc {vctl*settle}
vcms scm 0 dc {vcm}
rsy scm y 10k
rs2 scm v2 10k

* CORE WITH THE BREAK
xccii xo x y z iref settle rng vdd 0 gebq_ccii
vinj xo x dc 0 ac {inject}
iinj 0 x dc 0 ac {1-inject}

* LOADS
xr1 x out 0 gebq_rstring
xc1 out 0 rng vdd 0 gebq_cbank
cload out 0 0.3p
xr2 v2 z 0 gebq_rstring
xc2 z 0 rng vdd 0 gebq_cbank

* TOP LEVEL
* the macro's wiring, its X on the XS and R1 side of the break and its node A
* on Z's side, which carries R2 and C2
xtop x z 0 v2 0 out rng settle iref vdd 0 gebq_top

* Newton's first guess: without it, range H at ss_cold on the extracted core
* converged to a false point with Z at -0.93 V and IREF at 0.1 V.
.nodeset v(x)={vcm} v(z)={vcm} v(out)={vcm}
.option gmin=1e-18

* the operating point from gmin stepping: a plain Newton solve overflowed in a
* string unit's body at tt and 7 nA, and at ss_cold and 13 nA the default
* stepping failed and the ramp's point left X 11 mV off OUT
.include $ROOT/benches/dc_start.spice

.control
set num_threads=1
let run_l = @vrun_l[dc]
let run_h = @vrun_h[dc]
set run_l = "$&run_l"
set run_h = "$&run_h"
if ($run_l = 0) & ($run_h = 0)
  echo "loop: neither range is run, nothing printed"
  quit 1
end

* Each state is two sweeps, one an injection; the first sweep's plot is
* named as ngspice made it, because a range left out changes the numbering.

* RANGE L, BOTH STATES
if $run_l > 0
alterparam settle=0
alterparam rangel=1
alterparam inject=1
reset
ac dec 40 1 1meg
set first = $curplot
alterparam inject=0
reset
ac dec 40 1 1meg
let z2 = {$first}.v(x)/{$first}.i(vinj)
let z1 = -v(x)/{$first}.v(x)
let forward = -1/{$first}.v(x) - 1 - z1/z2
let gain = forward*z2/(z1+z2)
let gain_db = db(gain)
let phase = 180*cph(gain)/pi
meas ac fu_l_hz when gain_db=0 fall=last
meas ac phase_l find phase at=fu_l_hz
let pm_l_deg = 180 + phase_l
print pm_l_deg
set pm_l = "$&pm_l_deg"

alterparam settle=1
alterparam rangel=1
alterparam inject=1
reset
ac dec 40 1 1meg
set first = $curplot
alterparam inject=0
reset
ac dec 40 1 1meg
let z2 = {$first}.v(x)/{$first}.i(vinj)
let z1 = -v(x)/{$first}.v(x)
let forward = -1/{$first}.v(x) - 1 - z1/z2
let gain = forward*z2/(z1+z2)
let gain_db = db(gain)
let phase = 180*cph(gain)/pi
meas ac fu_ls_hz when gain_db=0 fall=last
meas ac phase_ls find phase at=fu_ls_hz
let pm_ls_deg = 180 + phase_ls
print pm_ls_deg
set pm_ls = "$&pm_ls_deg"
end

* RANGE H, BOTH STATES
if $run_h > 0
alterparam settle=0
alterparam rangel=0
alterparam inject=1
reset
ac dec 40 1 1meg
set first = $curplot
alterparam inject=0
reset
ac dec 40 1 1meg
let z2 = {$first}.v(x)/{$first}.i(vinj)
let z1 = -v(x)/{$first}.v(x)
let forward = -1/{$first}.v(x) - 1 - z1/z2
let gain = forward*z2/(z1+z2)
let gain_db = db(gain)
let phase = 180*cph(gain)/pi
meas ac fu_h_hz when gain_db=0 fall=last
meas ac phase_h find phase at=fu_h_hz
let pm_h_deg = 180 + phase_h
print pm_h_deg
set pm_h = "$&pm_h_deg"

alterparam settle=1
alterparam rangel=0
alterparam inject=1
reset
ac dec 40 1 1meg
set first = $curplot
alterparam inject=0
reset
ac dec 40 1 1meg
let z2 = {$first}.v(x)/{$first}.i(vinj)
let z1 = -v(x)/{$first}.v(x)
let forward = -1/{$first}.v(x) - 1 - z1/z2
let gain = forward*z2/(z1+z2)
let gain_db = db(gain)
let phase = 180*cph(gain)/pi
meas ac fu_hs_hz when gain_db=0 fall=last
meas ac phase_hs find phase at=fu_hs_hz
let pm_hs_deg = 180 + phase_hs
print pm_hs_deg
set pm_hs = "$&pm_hs_deg"
end

* WORST OF THE RANGES RUN
if $run_l > 0
  let pm_deg = $pm_l
  let pm_settle_deg = $pm_ls
  if $run_h > 0
    if $pm_h < $pm_l
      let pm_deg = $pm_h
    end
    if $pm_hs < $pm_ls
      let pm_settle_deg = $pm_hs
    end
  end
else
  let pm_deg = $pm_h
  let pm_settle_deg = $pm_hs
end
print pm_deg
print pm_settle_deg
.endc
.end
