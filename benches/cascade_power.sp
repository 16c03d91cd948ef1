gebq cascade_power: the cascade's supply power in ranges H and L after settling
.include $ROOT/build/pex/gebq_channel_hier.spice
.include $ROOT/cells/gebq_cascade.spice
.include $ROOT/benches/kit_terms.spice
.param vcm={vdd/2} rangel=0 lp=1 bp=0 nt=0 hp=0

* The reference current is drawn from the same rail, so it counts in the supply power.
vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {3*iref}
vrng rng 0 dc {vctl*rangel}
vsettle settle 0 0

v1s s1 0 dc 0
v2s s2 0 dc {vcm}
v3s s3 0 dc 0
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

xdut v1 v2 v3 fout v1b v2b v3b out rng settle iref vdd 0 gebq_cascade
.include $ROOT/benches/cascade_wiring.spice
cload out 0 0.3p

.param guess={vcm}
.include $ROOT/benches/cascade_guess.spice
.include $ROOT/benches/cascade_start.spice
* KLU, pivots down to 1e-22 and 1e-18 S from every node to VSS (a millionth
* of the input gates' path to their followers) serve the gmin stepping that
* follows a failed Newton solve: at ss_cold the default solver found pairs of
* the strings' nodes singular under it, which then fell to true gmin stepping
* for minutes a point, and without the pivots and the shunt it ended on a
* singular matrix in the strings' bodies and fell back to true gmin stepping
* or a transient operating point.
.option gmin=1e-18 klu pivtol=1e-22 gshunt=1e-18

* The quiet low-pass cascade from its operating point in each range, with the
* trapezoidal rule and at most 100 us a step, as the channel's power bench;
* the supply current is averaged over the last 20 ms. p_uw is range H's. The
* VCM source of channel 2's V2 draws nothing in the low-pass, whose V2 is on FOUT.
.control
set num_threads=1
save i(vdd) v(vdd) v(out) v(fout) v(xdut.outa) v(s2)
foreach rangel 0 1
  destroy all
  alterparam rangel=$rangel
  set range = H
  if $rangel > 0
    set range = L
  end
  reset
  tran 100u 40m 0 100u
  * The second DC solution holds channel 1's OUT and FOUT near 0.1 V, so a
  * point with either output more than 50 mV from VCM stops the run.
  let outa_mv = 1000*(v(xdut.outa)[0] - v(s2)[0])
  let fout_mv = 1000*(v(fout)[0] - v(s2)[0])
  let out_mv = 1000*(v(out)[0] - v(s2)[0])
  echo "cascade_power: range $range at $&outa_mv, $&fout_mv and $&out_mv mV from VCM (channel 1, FOUT, OUT)"
  if (abs(outa_mv) > 50) | (abs(fout_mv) > 50) | (abs(out_mv) > 50)
    echo "cascade_power: range $range not the cascade's operating point"
    quit 1
  end
  let supply_avg = 0
  let supply_level = 0
  meas tran supply_avg avg i(vdd) from=20m to=40m
  meas tran supply_level avg v(vdd) from=20m to=40m
  let power = -supply_avg*supply_level*1e6
  if $rangel > 0
    set p_l = "$&power"
  else
    set p_h = "$&power"
  end
end

* A failed measure leaves its sentinel of zero, so no figure is printed.
let p_uw = $p_h
let p_l_uw = $p_l
if (p_uw > 0) & (p_l_uw > 0)
  let p_ratio_l = p_l_uw/p_uw
  print p_uw p_l_uw p_ratio_l
else
  echo "cascade_power: no current drawn from the supply in one of the ranges, nothing printed"
end
.endc
.end
