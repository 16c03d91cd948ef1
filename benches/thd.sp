gebq thd: low-pass, 100 mV peak, at 40 Hz in range H or at 10 Hz in range L
.include $ROOT/cells/gebq_ccii.spice
.include $ROOT/build/pex/gebq_channel_hier.spice
.include $ROOT/benches/kit_terms.spice

* SELECTION
* rangel = 1 runs range L, whose tone, step and windows are four times
* slower, as its f0 is
.param rangel=0
.param vcm={vdd/2} amp=0.1 slow={1+3*rangel} tone={40/slow}
vslow slow 0 dc {slow}

vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {iref}
vrng rng 0 dc {vctl*rangel}
vsettle settle 0 0

* INPUTS THROUGH 10 KOHM
v1s s1 0 dc 0
v2s s2 0 dc {vcm} sin({vcm} {amp} {tone})
v3s s3 0 dc 0
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

xdut v1 v2 v3 out rng settle iref vdd 0 gebq_channel
cload out 0 0.3p

* The run starts from the operating point, whose gate and node-E levels are
* the rest levels that the kit's leakage sets with gmin far below it, and runs
* 60 periods. The last 4 (1.4 to 1.5 s in range H) are measured. The post
* script also reads THD over the 4 periods ending at 0.5 s and at 1.0 s, and
* the gates are compared with the period ending at 0.5 s, so that a record
* still walking away from its steady state shows. Range L scales every time
* by four (6 s, windows ending at 2 and 4 s).
* The integration is ngspice's default trapezoidal rule, because Gear's damps
* a growing mode and a record that is clean only under Gear proves nothing.
* The operating point's own stability is shown at 20 ns steps by the kick
* bench. The maximum step (100 us in range H, 400 us in range L) puts 250
* points in a period of the tone, which resolves it and its harmonics well.
.param guess={vcm}
.include $ROOT/benches/first_guess.spice
* the operating point from Newton at the core's own levels: on the split core
* gmin stepping from the guess at X, A and OUT took range L's point at
* ss_cold by true gmin stepping, whose record then ran ten times as long
.include $ROOT/benches/core_guess.spice
.option gmin=1e-18
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(xdut.xccii.tail) v(vdd)
+ v(xdut.xccii.xota_gla) v(xdut.xccii.xota_glb) v(xdut.xccii.xota_glc)
+ v(xdut.xccii.xota_gra) v(xdut.xccii.xota_grb) v(xdut.xccii.xota_grc)
+ v(xdut.xccii.xxbuf_gn) v(xdut.xccii.xzbuf_gn)

* TIMES OF THE RANGE
let slow = @vslow[dc]
let t_step = 100u*slow
let t_stop = 1.5*slow
let t_from = 1.4*slow
let t_first = 1.425*slow
let t_last = 1.475*slow
let t_early = 0.475*slow
let t_window = 0.5*slow
set t_step = "$&t_step"
set t_stop = "$&t_stop"
set t_from = "$&t_from"
set t_first = "$&t_first"
set t_last = "$&t_last"
set t_early = "$&t_early"
set t_window = "$&t_window"
set range = h
if slow > 1
  set range = l
end

tran $t_step $t_stop 0 $t_step

* TAIL HEADROOM
let tail_vsd = v(vdd) - v(xdut.xccii.tail)
let tail_vsd_min = -1
meas tran tail_vsd_min min tail_vsd from=$t_from to=$t_stop
print tail_vsd_min

* GATE SHIFT AND DRIFT
* Each mean starts at a sentinel that fails its row, because a failed measure
* keeps the value it had.
let gate_shift_mv = 0
let gate_drift_mv = 0
let gate_run_drift_mv = 0
foreach gate gla glb glc gra grb grc
  let rest = v(xdut.xccii.xota_$gate)[0]
  let mean_all = 1e3
  let mean_first = 1e3
  let mean_last = -1e3
  let mean_early = 1e3
  meas tran mean_all avg v(xdut.xccii.xota_$gate) from=$t_from to=$t_stop
  meas tran mean_first avg v(xdut.xccii.xota_$gate) from=$t_from to=$t_first
  meas tran mean_last avg v(xdut.xccii.xota_$gate) from=$t_last to=$t_stop
  meas tran mean_early avg v(xdut.xccii.xota_$gate) from=$t_early to=$t_window
  let shift = 1000*(mean_all - rest)
  let drift = 1000*(mean_last - mean_first)
  let run_drift = 1000*(mean_last - mean_early)
  if abs(shift) > abs(gate_shift_mv)
    let gate_shift_mv = shift
  end
  if abs(drift) > abs(gate_drift_mv)
    let gate_drift_mv = drift
  end
  if abs(run_drift) > abs(gate_run_drift_mv)
    let gate_run_drift_mv = run_drift
  end
end
print gate_shift_mv gate_drift_mv gate_run_drift_mv

* PULL GATES
let pull_shift_mv = 0
let pull_run_drift_mv = 0
foreach pull xxbuf_gn xzbuf_gn
  let rest = v(xdut.xccii.$pull)[0]
  let mean_all = 1e3
  let mean_last = -1e3
  let mean_early = 1e3
  meas tran mean_all avg v(xdut.xccii.$pull) from=$t_from to=$t_stop
  meas tran mean_last avg v(xdut.xccii.$pull) from=$t_last to=$t_stop
  meas tran mean_early avg v(xdut.xccii.$pull) from=$t_early to=$t_window
  let shift = 1000*(mean_all - rest)
  let run_drift = 1000*(mean_last - mean_early)
  if abs(shift) > abs(pull_shift_mv)
    let pull_shift_mv = shift
  end
  if abs(run_drift) > abs(pull_run_drift_mv)
    let pull_run_drift_mv = run_drift
  end
end
print pull_shift_mv pull_run_drift_mv

linearize v(out)
wrdata thd_lp_{$range}.txt v(out)
.endc
.end
