gebq startup_fast: supply ramp of 10 us with SETTLE held for 100 ms after it, low-pass in ranges L and H
.include $ROOT/cells/gebq_ccii.spice
.include $ROOT/build/pex/gebq_channel_hier.spice
.include $ROOT/benches/kit_terms.spice
.param ramp=1m hold=100m edge=10u rangel=1

* SUPPLY RAMP AND CONTROL
* VCM comes from the same rail, so it ramps with it.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
.param iref=10n
iref vdd iref {iref}
vrng rng 0 dc {vctl*rangel}
vsettle settle 0 pwl(0 {vctl} {ramp+hold} {vctl} {ramp+hold+edge} 0)

v1s s1 0 dc 0
v2s s2 0 pwl(0 0 {ramp} {vdd/2})
v3s s3 0 dc 0
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

* INTEGRATION
* Gear's rule with at most 100 us a step. The supply ramp and the 10 us SETTLE
* edges excite modes far faster than the step, which the trapezoidal rule would
* leave ringing from point to point. Gear damps them, and would damp a growing
* mode too, so the operating point's stability is shown by the kick bench at
* 20 ns steps, not here.
.option method=gear
xdut v1 v2 v3 out rng settle iref vdd 0 gebq_channel
cload out 0 0.3p

* Settled means OUT within 2 mV of its level at the end of the run and the
* errors of all eight quasi-floating gates summed within 10 mV, which holds
* each gate within 10 mV. The time is counted from the end of the ramp, and
* the worse of the two RNG states is the figure. Each run starts from the operating
* point with every source at its value at time zero, the supply at 0 V.
* The first guess is 0 V, the mid-rail nodes' level with the supply at 0 V.
* Without a guess the operating point on the extracted core of the
* interleaved buffers converged at tt to a false point with the strings at
* hundreds of volts, and the run stopped at its first step.
.param guess=0
.include $ROOT/benches/first_guess.spice
* the operating point from gmin stepping: in range L at ff_hot a plain Newton
* solve from the guess converged to a false point with the buffers' bias
* resistor at -2e10 V, and the run stopped in its first microseconds
.include $ROOT/benches/dc_start.spice
.option gmin=1e-18
.control
set num_threads=1
save v(out) v(xdut.xccii.xota_gla) v(xdut.xccii.xota_gra) v(xdut.xccii.xota_glb) v(xdut.xccii.xota_grb) v(xdut.xccii.xota_glc) v(xdut.xccii.xota_grc) v(xdut.xccii.xxbuf_gn) v(xdut.xccii.xzbuf_gn) v(xdut.xccii.xota_ry)
set worst = 0
foreach rangel 1 0
  set range = h
  if $rangel > 0
    set range = l
  end
  foreach ramp 10u
    alterparam rangel=$rangel
    alterparam ramp=$ramp
    reset
    tran 100u 700m 0 100u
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
    let outside = (out_err gt 2m) + (gate_err gt 10m)
    let outside = outside gt 0.5

    * a run that never settles keeps the sentinel, which fails the row
    let settled = 10
    meas tran settled when outside=0.5 fall=last
    let ramp_ms = (settled - $ramp)*1000
    echo "settle_ramp_{$ramp}_$range = $&ramp_ms"
    let worst = $worst
    if ramp_ms > worst
      set worst = "$&ramp_ms"
    end
    let gate_offset_mv = 1000*(v(xdut.xccii.xota_gla)[last] - v(xdut.xccii.xota_ry)[last])
    let out_final = v(out)[last]
    echo "gate_offset_{$ramp}_$range = $&gate_offset_mv"
    echo "out_final_{$ramp}_$range = $&out_final"
  end
end
let settle_ms = $worst
print settle_ms
.endc
.end
