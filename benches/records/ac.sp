gebq records ac: low-pass, band-pass, notch and high-pass in ranges L and H through the Verilog-A model
.include corner.spice

* SELECTION
* rangel: 1 for range L; lp, bp, nt, hp pick the function (one of them 1)
.param rangel=1 lp=1 bp=0 nt=0 hp=0
.param vcm={vdd/2}

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {iref}
vrng rng 0 dc {vctl*rangel}
vsettle settle 0 0

* INPUTS THROUGH 10 KOHM
* an unused input sits at VSS, except V2, which holds VCM
v1s s1 0 dc {vcm*(nt+hp)} ac {nt+hp}
v2s s2 0 dc {vcm} ac {lp+nt}
v3s s3 0 dc {vcm*bp} ac {bp}
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

xdut v1 v2 v3 out rng settle iref vdd 0 gebq_channel
cload out 0 0.3p

.param guess={vcm}
.include $ROOT/benches/first_guess.spice
.option gmin=1e-18
.control
pre_osdi $ROOT/build/models/gebq_ccii.osdi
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
    ac dec 100 0.1 10k
    wrdata model_ac_{$function}_{$range}.txt v(out)
    destroy all
  end
end
.endc
.end
