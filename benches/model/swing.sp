gebq model: CCII+ transfer, offset, rest currents and swing limits, range H or L
* The model bench includes the corner's header, the kit terms and the netlist ahead of this deck.
* At DC the channel's X sees only R1 into C1, an open end. Here X returns
* through rxl, of R1's size, to a source: opened for the transfer, it sets the
* X current for the current limits and the Z sweeps. rxl is a bench resistor
* and no string, and Z is held without R2, because under the sign-off's
* ngspice settings a DC sweep through the strings' behavioural bodies needs
* gmin stepping at every point (13 points in 92 s against 12 s without them).
.param vcm={vdd/2}

* SWEEPS
* part 0 runs every sweep; the model bench runs part 1 (the Y sweep) and part 2
* (the X load and Z sweeps) as two runs side by side, one ngspice process each.
.param part=0
.csparam part = {part}

* RANGE
* rangel 1 raises RNG, which drops three of the tail's four fingers (range L)
.param rangel=0

vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {iref}
vrng rng 0 dc {vctl*rangel}
* SETTLE is high, so that the buffers' pull gates are held through the sweeps.
* With SETTLE low they rest on junction currents alone, and at ss_cold the Z
* sweep with X held low lost its operating point near mid-rail. At DC the
* input gates sit at their followers' level in either state.
vsettle settle 0 {vctl}

* TERMINAL Y THROUGH 10 KOHM
vys sy 0 dc {vcm}
rsy sy y 10k

* CORE WITH AMMETERS AT X AND Z
xccii xo x y z iref settle rng vdd 0 gebq_ccii
vxm xo x dc 0
vzm z zm dc 0

* X LOAD
vxl sl 0 dc {vcm}
rxl sl x 51.7meg

* Z HOLD
vzh zm 0 dc {vcm}

.nodeset v(x)={vcm} v(z)={vcm}
* KLU, because at ss_cold under the sign-off's settings each of the 136 sweep
* points takes dynamic gmin stepping, and KLU ran the deck in 406 s against
* 516 s side by side with the same points to 0.3 uV. On KLU the points that
* Newton solves from their neighbour take fewer than 40 iterations, and the
* others (128 of 136 at tt, all at ss_cold) take gmin stepping after 400 as
* after 40, which every time completes, so 40 a point gives the same points
* to 23 nV at every corner in 40 % of the time (Design failures, "Model's
* swing sweep on false points").
.option gmin=1e-18 itl2=40 klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let supply = @vdd[dc]
let mid = @vys[dc]
let low = mid - 0.05
let high = mid + 0.05
let fine = supply/60
let coarse = supply/24

* Y SWEPT, X UNLOADED, Z AT VCM
if part <> 2
  alter rxl = 1e15
  dc vys 0 $&supply $&fine
  let y_current = -i(vys)
  let supply_current = -i(vdd)
  let x_current = i(vxm)
  let z_current = i(vzm)
  wrdata transfer.txt v(y) v(x) y_current x_current z_current supply_current v(iref)
  destroy all
end

if part <> 1
  * X LOAD SWEPT, Y AT VCM
  * rxl is a third of R1's size here, so that the sweep drives X past its push
  * cap at either end: the cap takes the Widlar's fold, near 7 nA at ff_hot,
  * which 0.33 V across 51.7 Mohm (6.4 nA) did not reach.
  alter rxl = 17meg
  dc vxl 0 $&supply $&coarse
  let x_current = i(vxm)
  wrdata xload.txt v(x) x_current
  destroy all

  * Z SWEPT AT TWO X CURRENTS
  alter rxl = 51.7meg
  alter vxl dc = $&low
  dc vzh 0 $&supply $&coarse
  let x_current = i(vxm)
  let z_current = i(vzm)
  wrdata zswing_low.txt x_current z_current
  destroy all
  alter vxl dc = $&high
  dc vzh 0 $&supply $&coarse
  let x_current = i(vxm)
  let z_current = i(vzm)
  wrdata zswing_high.txt x_current z_current
end
.endc
.end
