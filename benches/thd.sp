gebq thd: low-pass in range H and band-pass in range L, 100 mV peak
.include $ROOT/cells/gebq_ccii.spice
.include $ROOT/cells/gebq_channel.spice

* SELECTION
* rangel = 1 runs the band-pass tone in range L, 0 the low-pass tone in range H
.param rangel=0
.param vcm={vdd/2} amp=0.1 tone=40

vdd vdd 0 {vdd}
iref vdd iref 10n
vrng rng 0 dc {vctl*rangel}
vsettle settle 0 0

* INPUTS THROUGH 10 KOHM
v1s s1 0 dc 0
v2s s2 0 dc {vcm} sin({vcm} {amp*(1-rangel)} {tone})
v3s s3 0 dc {vcm*rangel} sin({vcm*rangel} {amp*rangel} {tone})
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

xdut v1 v2 v3 out rng settle iref vdd 0 gebq_channel
cload out 0 0.3p

* Each run starts from the operating point, whose gate and node-E levels are
* the rest levels that the kit's leakage sets with gmin far below it, and runs
* 20 periods, of which the last 4 are measured. The gates' mean over the
* measured periods is printed against their rest level (shift) and between the
* first and last measured period (drift), so that a record still walking away
* from its steady state shows.
* Newton's first guess at the channel's mid-rail nodes: without it, an
* operating point on the extracted core can converge to a false point or fail.
.nodeset v(xdut.x)={vcm} v(xdut.a)={vcm} v(out)={vcm}
.option gmin=1e-18
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(xdut.xccii.tail) v(vdd)
+ v(xdut.xccii.xota_gla) v(xdut.xccii.xota_glb) v(xdut.xccii.xota_glc)
+ v(xdut.xccii.xota_gra) v(xdut.xccii.xota_grb) v(xdut.xccii.xota_grc)

alterparam rangel=0
reset
tran 125u 500m 0 125u
let tail_vsd = v(vdd) - v(xdut.xccii.tail)
meas tran tail_vsd_min min tail_vsd from=400m to=500m
print tail_vsd_min

* GATE SHIFT AND DRIFT
let gate_shift_mv = 0
let gate_drift_mv = 0
foreach gate gla glb glc gra grb grc
  let rest = v(xdut.xccii.xota_$gate)[0]
  let mean_all = 1e3
  let mean_first = 1e3
  let mean_last = -1e3
  meas tran mean_all avg v(xdut.xccii.xota_$gate) from=400m to=500m
  meas tran mean_first avg v(xdut.xccii.xota_$gate) from=400m to=425m
  meas tran mean_last avg v(xdut.xccii.xota_$gate) from=475m to=500m
  let shift = 1000*(mean_all - rest)
  let drift = 1000*(mean_last - mean_first)
  if abs(shift) > abs(gate_shift_mv)
    let gate_shift_mv = shift
  end
  if abs(drift) > abs(gate_drift_mv)
    let gate_drift_mv = drift
  end
end
print gate_shift_mv gate_drift_mv
linearize v(out)
wrdata thd_lp_h.txt v(out)
destroy all

alterparam rangel=1
reset
tran 125u 500m 0 125u
linearize v(out)
wrdata thd_bp_l.txt v(out)
.endc
.end
