gebq mode: RNG from one range to the other while running, inside a 110 ms SETTLE pulse
.include $ROOT/cells/gebq_ccii.spice
.include $ROOT/build/pex/gebq_channel_hier.spice
.include $ROOT/benches/kit_terms.spice
.param vcm={vdd/2} edge=10u
.param pulse=10m change=20m release=120m
* rangel is the range after the change: 1 steps H to L, 0 steps L to H
.param rangel=1

* CONTROL SEQUENCE
* SETTLE rises 10 ms before RNG changes and falls 100 ms after it.
vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {iref}
vrng rng 0 pwl(0 {vctl*(1-rangel)} {change} {vctl*(1-rangel)} {change+edge} {vctl*rangel})
vsettle settle 0 pwl(0 0 {pulse} 0 {pulse+edge} {vctl} {release} {vctl} {release+edge} 0)

v1s s1 0 dc 0
v2s s2 0 dc {vcm}
v3s s3 0 dc 0
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

* INTEGRATION
* Gear's rule with at most 100 us a step. The 10 us edges of RNG and SETTLE
* excite modes far faster than the step, which the trapezoidal rule would
* leave ringing from point to point. Gear damps them, and would damp a growing
* mode too, so the operating point's stability is shown by the kick bench at
* 20 ns steps, not here.
.option method=gear
xdut v1 v2 v3 out rng settle iref vdd 0 gebq_channel
cload out 0 0.3p

* Recovery is counted from the RNG change until OUT is within 2 mV of its level
* at the end of the run, the errors of all eight quasi-floating gates sum to
* less than 10 mV, and the dropped fingers' gate is within 1 mV of its end,
* which in range H lies on VBP.
.param guess={vcm}
.include $ROOT/benches/first_guess.spice
* the operating point from gmin stepping: at ss_cold the default stepping fell
* through to a transient ramp
.include $ROOT/benches/dc_start.spice
.option gmin=1e-18
.control
set num_threads=1
save v(out) v(xdut.xccii.xota_gla) v(xdut.xccii.xota_gra) v(xdut.xccii.xota_glb) v(xdut.xccii.xota_grb) v(xdut.xccii.xota_glc) v(xdut.xccii.xota_grc) v(xdut.xccii.xxbuf_gn) v(xdut.xccii.xzbuf_gn) v(xdut.xccii.xbias_tg) v(xdut.xccii.bias_p)
tran 100u 450m 0 100u
let last = length(time) - 1
let out_err = abs(v(out) - v(out)[last])
let gate_err = abs(v(xdut.xccii.xota_gla) - v(xdut.xccii.xota_gla)[last])
let gate_err = gate_err + abs(v(xdut.xccii.xota_gra) - v(xdut.xccii.xota_gra)[last])
let gate_err = gate_err + abs(v(xdut.xccii.xota_glb) - v(xdut.xccii.xota_glb)[last])
let gate_err = gate_err + abs(v(xdut.xccii.xota_grb) - v(xdut.xccii.xota_grb)[last])
let gate_err = gate_err + abs(v(xdut.xccii.xota_glc) - v(xdut.xccii.xota_glc)[last])
let gate_err = gate_err + abs(v(xdut.xccii.xota_grc) - v(xdut.xccii.xota_grc)[last])
let gate_err = gate_err + abs(v(xdut.xccii.xxbuf_gn) - v(xdut.xccii.xxbuf_gn)[last])
let gate_err = gate_err + abs(v(xdut.xccii.xzbuf_gn) - v(xdut.xccii.xzbuf_gn)[last])
let tg_err = abs(v(xdut.xccii.xbias_tg) - v(xdut.xccii.xbias_tg)[last])
let outside = (out_err gt 2m) + (gate_err gt 10m) + (tg_err gt 1m)
let outside = outside gt 0.5
meas tran recovered when outside=0.5 fall=last
let recovery_ms = (recovered - 20m)*1000
let out_step_mv = 1000*(v(out)[last] - v(out)[0])
let tg_vbp_mv = 1000*(v(xdut.xccii.xbias_tg)[last] - v(xdut.xccii.bias_p)[last])
print recovery_ms out_step_mv tg_vbp_mv
.endc
.end
