gebq relax: the low-pass channel in range L with X pulled to a rail for 2 ms, SETTLE high and low
.include $ROOT/cells/gebq_ccii.spice
.include $ROOT/build/pex/gebq_top.spice
.include $ROOT/benches/kit_terms.spice

* SELECTION
* case picks the rail and the state of SETTLE: X is pulled to VDD in 1 and 3
* and to VSS in 2 and 4, with SETTLE low in 1 and 2 and high in 3 and 4
.param case=1
.param sign={(case == 1 || case == 3) ? 1 : -1} settle={case > 2.5 ? 1 : 0}
.param vcm={vdd/2}

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {iref}
vrng rng 0 dc {vctl}
* SETTLE is high at the operating point in every case and, where it is to be
* low, falls at 0.2 ms, so that the quasi-floating gates start from the
* charge that a SETTLE pulse leaves, as in use, and not from their leakage
* levels.
vsettle settle 0 pwl(0 {vctl} 0.2m {vctl} 0.21m {vctl*settle})

* INPUTS THROUGH 10 KOHM
v1s s1 0 dc 0
v2s s2 0 dc {vcm}
v3s s3 0 dc 0
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

* The channel is wired here as in gebq_channel, top level included, so that the
* kick can reach X.
xccii x x a a iref settle rng vdd 0 gebq_ccii
xr1 x out 0 gebq_rstring
xc1 out v1 rng vdd 0 gebq_cbank
xr2 v2 a 0 gebq_rstring
xc2 a v3 rng vdd 0 gebq_cbank
xtop x a v1 v2 v3 out rng settle iref vdd 0 gebq_top
cload out 0 0.3p

* THE KICK
* 100 nA into X, twenty times the push cap, holds X at the rail from 1 ms to
* 3 ms, so that the OTA output swings to the other rail and CB drives both
* pull gates with it. The quasi-floating gates of the pair hardly move in
* 2 ms, so the loop, not their reset, decides how the channel comes back.
ikick 0 x dc 0 pulse(0 {sign*100n} 1m 10u 10u 2m 1)
.nodeset v(x)={vcm} v(a)={vcm} v(out)={vcm}
.option method=gear gmin=1e-18 abstol=1e-15 klu

* Gear's rule at most 10 us a step resolves the X loop's large-signal modes
* (a relaxation near 0.7 kHz takes 140 steps a period) and damps the 10 ns
* modes that the release excites. The figure is the peak-to-peak swing of the
* OTA output over the last 20 ms of 120 ms, when the channel's own response
* (range L, 40 Hz, Q near 1) has decayed by more than 60 dB; a relaxation
* swings it nearly rail to rail. X's swing is printed beside it but not
* judged, because with SETTLE low the pull to a rail also moves the input
* pair's quasi-floating gates, and X then drifts as they recover.
.control
set num_threads=1
save v(out) v(x) v(xccii.drive) v(xccii.xxbuf_gn) v(xccii.xzbuf_gn)
tran 10u 120m 0 10u

* SWING OVER THE LAST 20 MS
* a measure that fails keeps its sentinel of 1 V, which fails the row
let x_max = 1
let x_min = 0
let d_max = 1
let d_min = 0
meas tran x_max max v(x) from=100m to=120m
meas tran x_min min v(x) from=100m to=120m
meas tran d_max max v(xccii.drive) from=100m to=120m
meas tran d_min min v(xccii.drive) from=100m to=120m
let x_ptp_uv = 1e6*(x_max - x_min)
let drive_ptp_uv = 1e6*(d_max - d_min)
let ptp_uv = drive_ptp_uv
meas tran gn_x_before find v(xccii.xxbuf_gn) at=0.9m
meas tran gn_x_after find v(xccii.xxbuf_gn) at=120m
meas tran x_before find v(x) at=0.9m
meas tran out_before find v(out) at=0.9m
meas tran out_after find v(out) at=120m
let out_return_uv = 1e6*abs(out_after - out_before)
print x_ptp_uv drive_ptp_uv ptp_uv out_return_uv
.endc
.end
