gebq cascade_psr: gain from VDD to the cascade's OUT at 50 and 100 Hz, four functions in ranges L and H
.include $ROOT/build/pex/gebq_channel_hier.spice
.include $ROOT/cells/gebq_cascade.spice
.include $ROOT/benches/kit_terms.spice

* SELECTION
* rangel: 1 for range L; lp, bp, nt, hp pick the function (one of them 1)
.param rangel=1 lp=1 bp=0 nt=0 hp=0
.param vcm={vdd/2}

* SUPPLY AND CONTROL
vdd vdd 0 dc {vdd} ac 1
.param iref=10n
iref vdd iref {3*iref}
vrng rng 0 dc {vctl*rangel}
vsettle settle 0 0

* INPUTS THROUGH 10 KOHM
* The sources hold each input's DC level and carry no AC, so that VDD alone
* moves. VCM is a fixed source and does not follow VDD.
v1s s1 0 dc {vcm*(nt+hp)}
v2s s2 0 dc {vcm}
v3s s3 0 dc {vcm*bp}
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

xdut v1 v2 v3 fout v1b v2b v3b out rng settle iref vdd 0 gebq_cascade
.include $ROOT/benches/cascade_wiring.spice
cload out 0 0.3p

.param guess={vcm}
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

* The least rejection over the functions, both ranges and both frequencies is
* psr_worst_db, the figure printed beside the channel's.
set worst = -1000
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
      set name = lp_{$range}
    end
    if $code = 2
      alterparam bp=1
      set name = bp_{$range}
    end
    if $code = 3
      alterparam nt=1
      set name = notch_{$range}
    end
    if $code = 4
      alterparam hp=1
      set name = hp_{$range}
    end
    reset

    * ngspice's ac lin 2 gives its first point alone, so 75 Hz rides along
    ac lin 3 50 100
    let gain = db(v(out)/v(vdd))
    let psr_{$name}_50_db = gain[0]
    let psr_{$name}_100_db = gain[2]
    print psr_{$name}_50_db psr_{$name}_100_db
    let highest = vecmax(gain)
    let worst = $worst
    if highest > worst
      set worst = "$&highest"
    end
    destroy all
  end
end
let psr_worst_db = $worst
print psr_worst_db
.endc
.end
