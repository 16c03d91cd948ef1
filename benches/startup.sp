gebq startup: supply ramp with SETTLE held for 100 ms after it, range L low-pass
.include $ROOT/cells/gebq_ccii.spice
.include $ROOT/cells/gebq_channel.spice
.param ramp=1m hold=100m edge=10u

* SUPPLY RAMP AND CONTROL
* VCM comes from the same rail, so it ramps with it.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd iref 10n
vrng rng 0 dc {vctl}
vsettle settle 0 pwl(0 {vctl} {ramp+hold} {vctl} {ramp+hold+edge} 0)

v1s s1 0 dc 0
v2s s2 0 pwl(0 0 {ramp} {vdd/2})
v3s s3 0 dc 0
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

.option method=gear
xdut v1 v2 v3 out rng settle iref vdd 0 gebq_channel
cload out 0 0.3p

* Settled means OUT within 2 mV of its level at the end of the run and the
* errors of all eight quasi-floating gates summed within 10 mV, which holds
* each gate within 10 mV. The time is counted from the end of the ramp.
.control
set num_threads=1
save v(out) v(xdut.xccii.xota.gla) v(xdut.xccii.xota.gra) v(xdut.xccii.xota.glb) v(xdut.xccii.xota.grb) v(xdut.xccii.xota.glc) v(xdut.xccii.xota.grc) v(xdut.xccii.xxbuf.gn) v(xdut.xccii.xzbuf.gn)
tran 100u 600m uic
let last = length(time) - 1
let out_err = abs(v(out) - v(out)[last])
let gate_err = abs(v(xdut.xccii.xota.gla) - v(xdut.xccii.xota.gla)[last])
let gate_err = gate_err + abs(v(xdut.xccii.xota.gra) - v(xdut.xccii.xota.gra)[last])
let gate_err = gate_err + abs(v(xdut.xccii.xota.glb) - v(xdut.xccii.xota.glb)[last])
let gate_err = gate_err + abs(v(xdut.xccii.xota.grb) - v(xdut.xccii.xota.grb)[last])
let gate_err = gate_err + abs(v(xdut.xccii.xota.glc) - v(xdut.xccii.xota.glc)[last])
let gate_err = gate_err + abs(v(xdut.xccii.xota.grc) - v(xdut.xccii.xota.grc)[last])
let gate_err = gate_err + abs(v(xdut.xccii.xxbuf.gn) - v(xdut.xccii.xxbuf.gn)[last])
let gate_err = gate_err + abs(v(xdut.xccii.xzbuf.gn) - v(xdut.xccii.xzbuf.gn)[last])
let outside = (out_err gt 2m) + (gate_err gt 10m)
let outside = outside gt 0.5
meas tran settled when outside=0.5 fall=last
let settle_ms = (settled - 1m)*1000
let gate_residue_mv = 1000*abs(v(xdut.xccii.xota.gla)[last])
let out_final = v(out)[last]
print settle_ms gate_residue_mv out_final
.endc
.end
