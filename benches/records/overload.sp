gebq records overload: V2 to either rail for 100 ms inside a SETTLE pulse, with 10 mV either way at Y, range L low-pass, through the Verilog-A model
.include corner.spice
.param vcm={vdd/2} edge=10u
.param high=0 vos=10m pulse=1
.param rise=50m start=60m stop=160m fall=270m

* The channel is wired as in gebq_channel, with a source in series with Y that
* stands for an offset, so that either sign can be tried against the Y-Z
* positive feedback that a rail could latch. The model has no gates, so the
* SETTLE pulse reaches nothing and case 5 runs without it as the bench does.
vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {iref}
vrng rng 0 dc {vctl}
vsettle settle 0 pwl(0 0 {rise} 0 {rise+edge} {vctl*pulse} {fall} {vctl*pulse} {fall+edge} 0)

v1s s1 0 dc 0
v2s s2 0 pwl(0 {vcm} {start} {vcm} {start+edge} {high*vdd} {stop} {high*vdd} {stop+edge} {vcm})
v3s s3 0 dc 0
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

xccii x x y a iref settle rng vdd 0 gebq_ccii
vos y a dc {vos}
xr1 x out 0 gebq_rstring
xc1 out v1 rng vdd 0 gebq_cbank
xr2 v2 a 0 gebq_rstring
xc2 a v3 rng vdd 0 gebq_cbank
cload out 0 0.3p

* Every case starts from the operating point and runs 0.7 s at a 500 us step,
* which puts the recovery within 0.1 ms of a 100 us run. chgtol is raised
* because the model's X inductance otherwise cuts the step to microseconds
* wherever OUT is quiet.
* Gear's rule at at most 500 us a step, as the overload bench on the core uses
* Gear for the same edges.
.option method=gear gmin=1e-18 chgtol=1e-11
.control
pre_osdi $ROOT/build/models/gebq_ccii.osdi
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out)
foreach case 1 2 3 4 5
  if $case = 1
    alterparam high=0
    alterparam vos=-10m
  end
  if $case = 2
    alterparam vos=10m
  end
  if $case = 3
    alterparam high=1
    alterparam vos=-10m
  end
  if $case = 4
    alterparam vos=10m
  end
  if $case = 5
    alterparam high=0
    alterparam vos=0
    alterparam pulse=0
  end
  reset
  tran 500u 700m 0 500u
  linearize v(out)
  wrdata model_overload_case{$case}.txt v(out)
  destroy all
end
.endc
.end
