gebq overload: V2 to either rail for 100 ms inside a SETTLE pulse, with 10 mV either way at Y, range L low-pass
.include $ROOT/cells/gebq_ccii.spice
.include $ROOT/build/pex/gebq_top.spice
.include $ROOT/benches/kit_terms.spice
.param vcm={vdd/2} edge=10u
* case picks the rail and the sign of the offset: 1 and 2 take V2 to VSS,
* 3 and 4 to VDD, with -10 mV at Y in 1 and 3 and +10 mV in 2 and 4
.param case=1
.param high={case > 2.5 ? 1 : 0} vos={(case == 1 || case == 3) ? -10m : 10m}
.param first=10m rise=50m start=60m stop=160m fall=270m

* The channel is wired here as in gebq_channel, with a source in series with Y
* that stands for an offset of the OTA, so that either sign of offset can be
* tried against the Y-Z positive feedback that a rail could latch.
vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {iref}
vrng rng 0 dc {vctl}
* SETTLE is high at the operating point and falls at 10 ms, as after
* power-up, so that the level before the pulse is taken with every
* quasi-floating gate at the charge that a SETTLE pulse leaves; the
* operating point with SETTLE low puts them at their leakage levels instead,
* which the channel never reaches in use.
vsettle settle 0 pwl(0 {vctl} {first} {vctl} {first+edge} 0 {rise} 0 {rise+edge} {vctl} {fall} {vctl} {fall+edge} 0)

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
xtop x a v1 v2 v3 out rng settle iref vdd 0 gebq_top
cload out 0 0.3p

* Each case is a run of its own, so that signoff runs the four side by side,
* and starts from the operating point. It is judged by OUT 430 ms after
* SETTLE falls against OUT before the pulse.
* INTEGRATION
* Gear's rule with at most 100 us a step. The 10 us edges of V2 and SETTLE
* excite modes far faster than the step, which the trapezoidal rule would
* leave ringing from point to point. Gear damps them, and would damp a growing
* mode too, so the operating point's stability is shown by the kick bench at
* 20 ns steps, not here.
* The absolute current tolerance is 1 fA, because at the default 1 pA, on
* branches of tens of pA, Newton accepted a point after V2 came back from
* VDD and the run jumped to a false state with X at 1.56 V and the OTA
* output at -0.86 V, which it kept to the end.
.option method=gear gmin=1e-18 abstol=1e-15 klu
.control
set num_threads=1
save v(out)
tran 100u 700m 0 100u
meas tran out_before find v(out) at=45m
meas tran out_after find v(out) at=700m
let overload_err_mv = 1000*abs(out_after - out_before)
print overload_err_mv
.endc
.end
