gebq noise: low-pass in range H, input-referred at 100 Hz
.include $ROOT/cells/gebq_ccii.spice
.include $ROOT/cells/gebq_channel.spice
.param vcm={vdd/2}

vdd vdd 0 {vdd}
iref vdd iref 10n
vrng rng 0 dc 0
vsettle settle 0 0

v1s s1 0 dc 0
v2s s2 0 dc {vcm} ac 1
v3s s3 0 dc 0
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

xdut v1 v2 v3 out rng settle iref vdd 0 gebq_channel
cload out 0 0.3p

.control
set num_threads=1
noise v(out) v2s lin 1 100 100
setplot noise1
let vn_uv = inoise_spectrum*1e6
let vn_out_uv = onoise_spectrum*1e6

* A missing node or source gives zero noise, so a figure is printed only when
* both densities are positive.
if (vn_uv > 0) & (vn_out_uv > 0)
  print vn_uv vn_out_uv
else
  echo "noise: no noise at the output, nothing printed"
end
.endc
.end
