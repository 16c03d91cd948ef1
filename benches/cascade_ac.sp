gebq cascade_ac: the cascade's low-pass, band-pass, notch and high-pass in ranges L and H, at FOUT and OUT
.include $ROOT/build/pex/gebq_channel_hier.spice
.include $ROOT/cells/gebq_cascade.spice
.include $ROOT/benches/kit_terms.spice

* SELECTION
* rangel: 1 for range L; lp, bp, nt, hp pick the function (one of them 1)
.param rangel=1 lp=1 bp=0 nt=0 hp=0
.param vcm={vdd/2}

* SUPPLY AND CONTROL
* iref is each block's reference, and the cascade's pin takes all three
vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {3*iref}
vrng rng 0 dc {vctl*rangel}
vsettle settle 0 0

* CHANNEL 1 INPUTS THROUGH 10 KOHM
v1s s1 0 dc {vcm*(nt+hp)} ac {nt+hp}
v2s s2 0 dc {vcm} ac {lp+nt}
v3s s3 0 dc {vcm*bp} ac {bp}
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
* each sweep's operating point as a plot of its own, which the control block
* checks, so that the point is not solved twice
.option keepopinfo
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach rl 1 0
  alterparam rangel=$rl
  set range = h
  if $rl = 1
    set range = l
  end
  foreach code 1 2 3 4
    alterparam lp=0
    alterparam bp=0
    alterparam nt=0
    alterparam hp=0
    if $code = 1
      alterparam lp=1
      set function = lp
    end
    if $code = 2
      alterparam bp=1
      set function = bp
    end
    if $code = 3
      alterparam nt=1
      set function = notch
    end
    if $code = 4
      alterparam hp=1
      set function = hp
    end
    reset
    ac dec 100 1 10k

    * The second DC solution holds channel 1's OUT and FOUT near 0.1 V, so a
    * sweep whose operating point has either output more than 50 mV from VCM
    * stops the run. That point is the plot before the sweep's.
    setplot previous
    let outa_mv = 1000*(v(xdut.outa) - v(s2))
    let fout_mv = 1000*(v(fout) - v(s2))
    let out_mv = 1000*(v(out) - v(s2))
    echo "cascade_ac: {$function}_{$range} at $&outa_mv, $&fout_mv and $&out_mv mV from VCM (channel 1, FOUT, OUT)"
    if (abs(outa_mv) > 50) | (abs(fout_mv) > 50) | (abs(out_mv) > 50)
      echo "cascade_ac: {$function}_{$range} is not the cascade's operating point"
      quit 1
    end
    setplot next
    wrdata ac_{$function}_{$range}.txt v(fout) v(out)
    destroy all
  end
end
.endc
.end
