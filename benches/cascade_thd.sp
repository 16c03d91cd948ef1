gebq cascade_thd: the cascade's low-pass, 100 mV peak at 40 Hz in range H
.include $ROOT/build/pex/gebq_channel_hier.spice
.include $ROOT/cells/gebq_cascade.spice
.include $ROOT/benches/kit_terms.spice
.param vcm={vdd/2} amp=0.1 tone=40 rangel=0 lp=1 bp=0 nt=0 hp=0

vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {3*iref}
vrng rng 0 dc {vctl*rangel}
vsettle settle 0 0

* INPUTS THROUGH 10 KOHM
v1s s1 0 dc 0
v2s s2 0 dc {vcm} sin({vcm} {amp} {tone})
v3s s3 0 dc 0
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

xdut v1 v2 v3 fout v1b v2b v3b out rng settle iref vdd 0 gebq_cascade
.include $ROOT/benches/cascade_wiring.spice
cload out 0 0.3p

* The channel's record: 60 periods from the operating point under the
* trapezoidal rule at most 100 us a step, the last 4 measured, with the windows
* ending at 0.5 and 1.0 s read by the post script as well.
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
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(fout) v(xdut.outa) v(s2)
tran 100u 1.5 0 100u
* The second DC solution holds channel 1's OUT and FOUT near 0.1 V, so a
* point with either output more than 50 mV from VCM stops the run.
let outa_mv = 1000*(v(xdut.outa)[0] - v(s2)[0])
let fout_mv = 1000*(v(fout)[0] - v(s2)[0])
let out_mv = 1000*(v(out)[0] - v(s2)[0])
echo "cascade_thd: at $&outa_mv, $&fout_mv and $&out_mv mV from VCM (channel 1, FOUT, OUT)"
if (abs(outa_mv) > 50) | (abs(fout_mv) > 50) | (abs(out_mv) > 50)
  echo "cascade_thd: not the cascade's operating point"
  quit 1
end
linearize v(out)
wrdata thd_lp_h.txt v(out)
.endc
.end
