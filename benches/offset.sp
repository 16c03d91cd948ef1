gebq offset: low-pass, input-referred offset at DC
.include $ROOT/cells/gebq_ccii.spice
.include $ROOT/cells/gebq_channel.spice
.include $ROOT/benches/kit_terms.spice
.param vcm={vdd/2}

vdd vdd 0 {vdd}
iref vdd iref 10n
vrng rng 0 dc 0
vsettle settle 0 0

v1s s1 0 dc 0
v2s s2 0 dc {vcm}
v3s s3 0 dc 0
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

xdut v1 v2 v3 out rng settle iref vdd 0 gebq_channel
cload out 0 0.3p

* The low-pass gain is exactly 1 at DC, so OUT minus the V2 source is the offset.
* Newton's first guess at the channel's mid-rail nodes: without it, an
* operating point on the extracted core can converge to a false point or fail.
.nodeset v(xdut.x)={vcm} v(xdut.a)={vcm} v(out)={vcm}
.option gmin=1e-18
.control
set num_threads=1
op
let vos_mv = (v(out) - v(s2))*1000
print vos_mv
.endc
.end
