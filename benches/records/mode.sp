gebq records mode: RNG from H to L while running, inside a 110 ms SETTLE pulse, through the Verilog-A model
.include corner.spice
.param vcm={vdd/2} edge=10u
.param pulse=10m change=20m release=120m

* CONTROL SEQUENCE
* SETTLE rises 10 ms before RNG changes and falls 100 ms after it
vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {iref}
vrng rng 0 pwl(0 0 {change} 0 {change+edge} {vctl})
vsettle settle 0 pwl(0 0 {pulse} 0 {pulse+edge} {vctl} {release} {vctl} {release+edge} 0)

v1s s1 0 dc 0
v2s s2 0 dc {vcm}
v3s s3 0 dc 0
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

xdut v1 v2 v3 out rng settle iref vdd 0 gebq_channel
cload out 0 0.3p

* The model's X inductance holds a flux of hundreds of henries times a current
* at noise level, which the default chgtol takes for a charge error, cutting
* the step to microseconds once OUT is quiet. chgtol=1e-11 keeps the 250 us
* step there and moves OUT by 0.01 mV. The 250 us step keeps OUT within 0.1 mV
* of a 100 us run from 1 ms after the change.
.param guess={vcm}
.include $ROOT/benches/first_guess.spice
* Gear's rule at at most 250 us a step, as in the other records. The model
* changes range with RNG, so the record holds both ranges' loops.
.option method=gear gmin=1e-18 chgtol=1e-11
.control
pre_osdi $ROOT/build/models/gebq_ccii.osdi
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out)
tran 250u 450m 0 250u
linearize v(out)
wrdata model_mode_out.txt v(out)
.endc
.end
