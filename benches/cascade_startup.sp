gebq cascade_startup: a supply ramp with SETTLE held for 100 ms, then RNG changed inside a SETTLE pulse, low-pass, from each range
.include $ROOT/build/pex/gebq_channel_hier.spice
.include $ROOT/cells/gebq_cascade.spice
.include $ROOT/benches/kit_terms.spice
.param ramp=1m hold=100m edge=10u rangel=1 lp=1 bp=0 nt=0 hp=0
.param change=520m pulse={change-10m} release={change+100m}
vchange change 0 dc {change}
vpulse pulse 0 dc {pulse}

* SUPPLY RAMP AND CONTROL
* rangel is the range of the ramp; RNG steps to the other range at change,
* inside a SETTLE pulse that rises 10 ms before it and falls 100 ms after it.
* VCM comes from the same rail, so it ramps with it.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
.param iref=10n
iref vdd iref {3*iref}
vrng rng 0 pwl(0 {vctl*rangel} {change} {vctl*rangel} {change+edge} {vctl*(1-rangel)})
vsettle settle 0 pwl(0 {vctl} {ramp+hold} {vctl} {ramp+hold+edge} 0 {pulse} 0 {pulse+edge} {vctl}
+ {release} {vctl} {release+edge} 0)

v1s s1 0 dc 0
v2s s2 0 pwl(0 0 {ramp} {vdd/2})
v3s s3 0 dc 0
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k
.param vcm={vdd/2}

xdut v1 v2 v3 fout v1b v2b v3b out rng settle iref vdd 0 gebq_cascade
.include $ROOT/benches/cascade_wiring.spice
cload out 0 0.3p

* INTEGRATION
* Gear's rule with at most 100 us a step, as in the channel's start-up and
* mode benches; the operating point's stability is shown at resolved steps by
* the channel's kick bench and the follower's loop.
.option method=gear

* Each run starts cold, from the operating point with the supply at 0 V, so the
* ramp in each range is a run of its own (rangel), which then steps RNG to the
* other range: a second ramp after a supply drop would start with the
* quasi-floating gates still charged, since their pseudo-resistors hold them
* for seconds. Settled means OUT and FOUT within 2 mV of
* their levels at the end of the segment, each block's quasi-floating gates'
* errors summed within 10 mV, as the channel's benches hold its eight, and
* each block's dropped tail fingers' gate within 1 mV. Start-up counts from
* the end of the ramp to the rise of the SETTLE pulse (510 ms), recovery from
* the RNG change to the end of the run (1.03 s), so a record still moving at
* the end of its segment reads past the 500 ms limit.
.param guess=0
.include $ROOT/benches/cascade_guess.spice
.include $ROOT/benches/dc_start.spice
* KLU: at ss_cold the default solver found pairs of the strings' nodes
* singular under gmin stepping, which then fell to true gmin stepping for
* minutes a point
* Pivots down to 1e-22 and 1e-18 S from every node to VSS, a millionth of
* the input gates' path to their followers: at ss_cold gmin stepping
* otherwise ended on a singular matrix in the strings' bodies and fell back
* to true gmin stepping or a transient operating point.
.option gmin=1e-18 klu pivtol=1e-22 gshunt=1e-18
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) v(out) v(fout)
+ v(xdut.xch1.xccii.xota_gla) v(xdut.xch1.xccii.xota_glb) v(xdut.xch1.xccii.xota_glc)
+ v(xdut.xch1.xccii.xota_gra) v(xdut.xch1.xccii.xota_grb) v(xdut.xch1.xccii.xota_grc)
+ v(xdut.xfollow.xota_gla) v(xdut.xfollow.xota_glb) v(xdut.xfollow.xota_glc)
+ v(xdut.xfollow.xota_gra) v(xdut.xfollow.xota_grb) v(xdut.xfollow.xota_grc)
+ v(xdut.xch2.xccii.xota_gla) v(xdut.xch2.xccii.xota_glb) v(xdut.xch2.xccii.xota_glc)
+ v(xdut.xch2.xccii.xota_gra) v(xdut.xch2.xccii.xota_grb) v(xdut.xch2.xccii.xota_grc)
+ v(xdut.xch1.xccii.xxbuf_gn) v(xdut.xch1.xccii.xzbuf_gn)
+ v(xdut.xch2.xccii.xxbuf_gn) v(xdut.xch2.xccii.xzbuf_gn)
+ v(xdut.xch1.xccii.xbias_tg) v(xdut.xfollow.xbias_tg) v(xdut.xch2.xccii.xbias_tg)
tran 100u 1.03 0 100u
let change = @vchange[dc]
let pulse = @vpulse[dc]
let ramp = 1m
let span = time le pulse
let before = floor(mean(span)*length(time) + 0.5)
let mark = before - 1
let last = length(time) - 1
foreach segment 1 2
  if $segment = 1
    let end_at = mark
  else
    let end_at = last
  end
  let out_err = abs(v(out) - v(out)[end_at]) + 0*time
  let fout_err = abs(v(fout) - v(fout)[end_at])
  let gate_err = 0*time
  foreach block xch1.xccii.xota_ xfollow.xota_ xch2.xccii.xota_
    let block_err = 0*time
    foreach gate gla glb glc gra grb grc
      let block_err = block_err + abs(v(xdut.{$block}{$gate}) - v(xdut.{$block}{$gate})[end_at])
    end
    let gate_err = gate_err + (block_err gt 10m)
  end
  let pull_err = abs(v(xdut.xch1.xccii.xxbuf_gn) - v(xdut.xch1.xccii.xxbuf_gn)[end_at])
  let pull_err = pull_err + abs(v(xdut.xch1.xccii.xzbuf_gn) - v(xdut.xch1.xccii.xzbuf_gn)[end_at])
  let gate_err = gate_err + (pull_err gt 10m)
  let pull_err = abs(v(xdut.xch2.xccii.xxbuf_gn) - v(xdut.xch2.xccii.xxbuf_gn)[end_at])
  let pull_err = pull_err + abs(v(xdut.xch2.xccii.xzbuf_gn) - v(xdut.xch2.xccii.xzbuf_gn)[end_at])
  let gate_err = gate_err + (pull_err gt 10m)
  let tg_err = 0*time
  foreach node xch1.xccii.xbias_tg xfollow.xbias_tg xch2.xccii.xbias_tg
    let tg_err = tg_err + (abs(v(xdut.$node) - v(xdut.$node)[end_at]) gt 1m)
  end
  let outside = (out_err gt 2m) + (fout_err gt 2m) + (gate_err gt 0.5) + (tg_err gt 0.5)
  let outside = outside gt 0.5
  * A segment that ends with OUT or FOUT more than 50 mV from VCM has settled
  * on a wrong state, and keeps the sentinel of 10 s, which fails its row.
  let wrong = (abs(v(out)[end_at] - v(vdd)[end_at]/2) gt 50m) + (abs(v(fout)[end_at] - v(vdd)[end_at]/2) gt 50m)
  if $segment = 1
    let outside = outside*(time le pulse)
    let settled = 10
    meas tran settled when outside=0.5 fall=last
    if wrong > 0
      let settled = 10
    end
    let settle_ms = (settled - ramp)*1000
    let out_settled = v(out)[end_at]
    let fout_settled = v(fout)[end_at]
  else
    let recovered = 10
    meas tran recovered when outside=0.5 fall=last
    if wrong > 0
      let recovered = 10
    end
    let recovery_ms = (recovered - change)*1000
    let out_recovered = v(out)[end_at]
    let fout_recovered = v(fout)[end_at]
  end
end
wrdata cascade_startup.txt v(vdd) v(out) v(fout)
print settle_ms recovery_ms out_settled fout_settled out_recovered fout_recovered
.endc
.end
