gebq thd: low-pass in range H and band-pass in range L, 100 mV peak
.include $ROOT/cells/gebq_ccii.spice
.include $ROOT/cells/gebq_channel.spice

* SELECTION
* rangel = 1 runs the band-pass tone in range L, 0 the low-pass tone in range H
.param rangel=0
.param vcm={vdd/2} amp=0.1 tone=40

vdd vdd 0 {vdd}
iref vdd iref 10n
vrng rng 0 dc {vctl*rangel}
vsettle settle 0 0

* INPUTS THROUGH 10 KOHM
v1s s1 0 dc 0
v2s s2 0 dc {vcm} sin({vcm} {amp*(1-rangel)} {tone})
v3s s3 0 dc {vcm*rangel} sin({vcm*rangel} {amp*rangel} {tone})
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

xdut v1 v2 v3 out rng settle iref vdd 0 gebq_channel
cload out 0 0.3p

* Each run starts from the operating point and runs 20 periods, and the last 4
* are measured, which leaves 0.4 s for node E of both banks to settle under the
* signal. Note that ngspice's default gmin exceeds the kit's diffusion leakage
* and so sets E's level in range H.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(xdut.xccii.tail) v(vdd)

alterparam rangel=0
reset
tran 125u 500m 0 125u
let tail_vsd = v(vdd) - v(xdut.xccii.tail)
meas tran tail_vsd_min min tail_vsd from=400m to=500m
print tail_vsd_min
linearize v(out)
wrdata thd_lp_h.txt v(out)
destroy all

alterparam rangel=1
reset
tran 125u 500m 0 125u
linearize v(out)
wrdata thd_bp_l.txt v(out)
.endc
.end
