gebq cascade_noise: the cascade's low-pass, input-referred at 100 Hz in range H
.include $ROOT/build/pex/gebq_channel_hier.spice
.include $ROOT/cells/gebq_cascade.spice
.include $ROOT/benches/string_noise.spice
.include $ROOT/benches/string_size.spice
.include $ROOT/benches/kit_terms.spice
.param vcm={vdd/2} rangel=0 lp=1 bp=0 nt=0 hp=0

vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {3*iref}
vrng rng 0 dc {vctl*rangel}
vsettle settle 0 0

v1s s1 0 dc 0
v2s s2 0 dc {vcm} ac 1
v3s s3 0 dc 0
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

xdut v1 v2 v3 fout v1b v2b v3b out rng settle iref vdd 0 gebq_cascade
.include $ROOT/benches/cascade_wiring.spice
cload out 0 0.3p

* STRING NOISE
* The kit's string bodies are noiseless, so each of the four strings gets its
* injector, as in the channel's noise bench.
xnoise_r1a xdut.xch1.x xdut.outa 0 gebq_rstring_noise
xnoise_r2a v2 xdut.xch1.a 0 gebq_rstring_noise
xnoise_r1b xdut.xch2.x out 0 gebq_rstring_noise
xnoise_r2b v2b xdut.xch2.a 0 gebq_rstring_noise

* PSEUDO-RESISTOR NOISE
* Each of the eighteen input gates (six a block: a for channel 1, f for the
* follower, b for channel 2) gets a noisy resistor of the measured conductance
* of its path to its follower level, beside a noiseless negative copy, as in
* the channel's noise bench: the pair restores the noise that BSIM4 leaves out
* of a cut-off MOS and adds no net conductance.
vgate_ala g_ala xdut.xch1.xccii.xota_gla dc 0
vref_ala ref_ala xdut.xch1.xccii.xota_ry dc 0
itest_ala 0 xdut.xch1.xccii.xota_gla dc 0 ac 0
rnoise_ala xdut.xch1.xccii.xota_gla ref_ala 1e12
rcancel_ala xdut.xch1.xccii.xota_gla ref_ala -1e12 noisy=0
vgate_alb g_alb xdut.xch1.xccii.xota_glb dc 0
vref_alb ref_alb xdut.xch1.xccii.xota_ry dc 0
itest_alb 0 xdut.xch1.xccii.xota_glb dc 0 ac 0
rnoise_alb xdut.xch1.xccii.xota_glb ref_alb 1e12
rcancel_alb xdut.xch1.xccii.xota_glb ref_alb -1e12 noisy=0
vgate_alc g_alc xdut.xch1.xccii.xota_glc dc 0
vref_alc ref_alc xdut.xch1.xccii.xota_ry dc 0
itest_alc 0 xdut.xch1.xccii.xota_glc dc 0 ac 0
rnoise_alc xdut.xch1.xccii.xota_glc ref_alc 1e12
rcancel_alc xdut.xch1.xccii.xota_glc ref_alc -1e12 noisy=0
vgate_ara g_ara xdut.xch1.xccii.xota_gra dc 0
vref_ara ref_ara xdut.xch1.xccii.xota_rx dc 0
itest_ara 0 xdut.xch1.xccii.xota_gra dc 0 ac 0
rnoise_ara xdut.xch1.xccii.xota_gra ref_ara 1e12
rcancel_ara xdut.xch1.xccii.xota_gra ref_ara -1e12 noisy=0
vgate_arb g_arb xdut.xch1.xccii.xota_grb dc 0
vref_arb ref_arb xdut.xch1.xccii.xota_rx dc 0
itest_arb 0 xdut.xch1.xccii.xota_grb dc 0 ac 0
rnoise_arb xdut.xch1.xccii.xota_grb ref_arb 1e12
rcancel_arb xdut.xch1.xccii.xota_grb ref_arb -1e12 noisy=0
vgate_arc g_arc xdut.xch1.xccii.xota_grc dc 0
vref_arc ref_arc xdut.xch1.xccii.xota_rx dc 0
itest_arc 0 xdut.xch1.xccii.xota_grc dc 0 ac 0
rnoise_arc xdut.xch1.xccii.xota_grc ref_arc 1e12
rcancel_arc xdut.xch1.xccii.xota_grc ref_arc -1e12 noisy=0
vgate_fla g_fla xdut.xfollow.xota_gla dc 0
vref_fla ref_fla xdut.xfollow.xota_ry dc 0
itest_fla 0 xdut.xfollow.xota_gla dc 0 ac 0
rnoise_fla xdut.xfollow.xota_gla ref_fla 1e12
rcancel_fla xdut.xfollow.xota_gla ref_fla -1e12 noisy=0
vgate_flb g_flb xdut.xfollow.xota_glb dc 0
vref_flb ref_flb xdut.xfollow.xota_ry dc 0
itest_flb 0 xdut.xfollow.xota_glb dc 0 ac 0
rnoise_flb xdut.xfollow.xota_glb ref_flb 1e12
rcancel_flb xdut.xfollow.xota_glb ref_flb -1e12 noisy=0
vgate_flc g_flc xdut.xfollow.xota_glc dc 0
vref_flc ref_flc xdut.xfollow.xota_ry dc 0
itest_flc 0 xdut.xfollow.xota_glc dc 0 ac 0
rnoise_flc xdut.xfollow.xota_glc ref_flc 1e12
rcancel_flc xdut.xfollow.xota_glc ref_flc -1e12 noisy=0
vgate_fra g_fra xdut.xfollow.xota_gra dc 0
vref_fra ref_fra xdut.xfollow.xota_rx dc 0
itest_fra 0 xdut.xfollow.xota_gra dc 0 ac 0
rnoise_fra xdut.xfollow.xota_gra ref_fra 1e12
rcancel_fra xdut.xfollow.xota_gra ref_fra -1e12 noisy=0
vgate_frb g_frb xdut.xfollow.xota_grb dc 0
vref_frb ref_frb xdut.xfollow.xota_rx dc 0
itest_frb 0 xdut.xfollow.xota_grb dc 0 ac 0
rnoise_frb xdut.xfollow.xota_grb ref_frb 1e12
rcancel_frb xdut.xfollow.xota_grb ref_frb -1e12 noisy=0
vgate_frc g_frc xdut.xfollow.xota_grc dc 0
vref_frc ref_frc xdut.xfollow.xota_rx dc 0
itest_frc 0 xdut.xfollow.xota_grc dc 0 ac 0
rnoise_frc xdut.xfollow.xota_grc ref_frc 1e12
rcancel_frc xdut.xfollow.xota_grc ref_frc -1e12 noisy=0
vgate_bla g_bla xdut.xch2.xccii.xota_gla dc 0
vref_bla ref_bla xdut.xch2.xccii.xota_ry dc 0
itest_bla 0 xdut.xch2.xccii.xota_gla dc 0 ac 0
rnoise_bla xdut.xch2.xccii.xota_gla ref_bla 1e12
rcancel_bla xdut.xch2.xccii.xota_gla ref_bla -1e12 noisy=0
vgate_blb g_blb xdut.xch2.xccii.xota_glb dc 0
vref_blb ref_blb xdut.xch2.xccii.xota_ry dc 0
itest_blb 0 xdut.xch2.xccii.xota_glb dc 0 ac 0
rnoise_blb xdut.xch2.xccii.xota_glb ref_blb 1e12
rcancel_blb xdut.xch2.xccii.xota_glb ref_blb -1e12 noisy=0
vgate_blc g_blc xdut.xch2.xccii.xota_glc dc 0
vref_blc ref_blc xdut.xch2.xccii.xota_ry dc 0
itest_blc 0 xdut.xch2.xccii.xota_glc dc 0 ac 0
rnoise_blc xdut.xch2.xccii.xota_glc ref_blc 1e12
rcancel_blc xdut.xch2.xccii.xota_glc ref_blc -1e12 noisy=0
vgate_bra g_bra xdut.xch2.xccii.xota_gra dc 0
vref_bra ref_bra xdut.xch2.xccii.xota_rx dc 0
itest_bra 0 xdut.xch2.xccii.xota_gra dc 0 ac 0
rnoise_bra xdut.xch2.xccii.xota_gra ref_bra 1e12
rcancel_bra xdut.xch2.xccii.xota_gra ref_bra -1e12 noisy=0
vgate_brb g_brb xdut.xch2.xccii.xota_grb dc 0
vref_brb ref_brb xdut.xch2.xccii.xota_rx dc 0
itest_brb 0 xdut.xch2.xccii.xota_grb dc 0 ac 0
rnoise_brb xdut.xch2.xccii.xota_grb ref_brb 1e12
rcancel_brb xdut.xch2.xccii.xota_grb ref_brb -1e12 noisy=0
vgate_brc g_brc xdut.xch2.xccii.xota_grc dc 0
vref_brc ref_brc xdut.xch2.xccii.xota_rx dc 0
itest_brc 0 xdut.xch2.xccii.xota_grc dc 0 ac 0
rnoise_brc xdut.xch2.xccii.xota_grc ref_brc 1e12
rcancel_brc xdut.xch2.xccii.xota_grc ref_brc -1e12 noisy=0

* A lone copy of one pseudo-resistor, held at channel 1's Y follower level by
* its own source, gives the share of the noise that the kit already models.
vrep ref_rep 0 dc 0.2
xrep_a g_rep m_rep m_rep m_rep sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.74 ps=3.48
xrep_b ref_rep m_rep m_rep m_rep sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.74 ps=3.48
crep g_rep 0 1.8p
itest_rep 0 g_rep dc 0 ac 0
rnoise_rep g_rep ref_rep 1e30 noisy=0
rcancel_rep g_rep ref_rep -1e30 noisy=0

.param guess={vcm}
.include $ROOT/benches/cascade_guess.spice
.include $ROOT/benches/cascade_start.spice
* Pivots down to 1e-21 and 1e-18 S from every node to VSS (a millionth of
* the input gates' path to their followers) serve the gmin stepping that
* follows a failed Newton solve: with the default tolerance at tt the sparse
* solver found pairs of the strings' nodes singular under it, which fell from
* dynamic to true gmin stepping for minutes a point, and without the shunt
* it met singular strings at ss_cold. KLU, which pivots better, breaks
* .noise.
.option gmin=1e-18 pivtol=1e-21 gshunt=1e-18
.control
set num_threads=1

* PROBE
* Each gate's resistance to its follower level from one linearisation at
* 1 uHz with every test current applied together, as in the channel's noise
* bench; the lone copy is read last.
op
* The second DC solution holds channel 1's OUT and FOUT near 0.1 V, so a
* point with either output more than 50 mV from VCM stops the run.
let outa_mv = 1000*(v(xdut.outa) - v(s2))
let fout_mv = 1000*(v(fout) - v(s2))
let out_mv = 1000*(v(out) - v(s2))
echo "cascade_noise: at $&outa_mv, $&fout_mv and $&out_mv mV from VCM (channel 1, FOUT, OUT)"
if (abs(outa_mv) > 50) | (abs(fout_mv) > 50) | (abs(out_mv) > 50)
  echo "cascade_noise: not the cascade's operating point"
  quit 1
end
let level = v(xdut.xch1.xccii.xota_ry)
alter vrep dc = $&level
alter v2s acmag = 0
set gates = ( ala alb alc ara arb arc fla flb flc fra frb frc bla blb blc bra brb brc )
foreach gate $gates rep
  alter itest_{$gate} acmag = 1
end
ac lin 1 1e-6 1e-6
foreach gate $gates rep
  let resistance = real(v(g_{$gate}) - v(ref_{$gate}))
  if resistance <= 0
    echo "cascade_noise: gate $gate shows no resistance to its follower"
    quit 1
  end
  alter itest_{$gate} acmag = 0
  echo "gate_r_$gate = $&resistance"
  alter rnoise_{$gate} = $&resistance
  let negative = -resistance
  alter rcancel_{$gate} = $&negative
end
alter v2s acmag = 1

* SHARE THAT THE KIT ALREADY GIVES
let celsius = @rnoise_ala[temp]
let kt4 = 4*1.380649e-23*(celsius + 273.15)
set kt4 = "$&kt4"
let spot = 0.1/(2*3.14159265*resistance*1.8p)
set spot = "$&spot"
alter v2s acmag = 0
alter itest_rep acmag = 1
ac lin 1 $spot $spot
let resistive = real(v(g_rep))
set resistive = "$&resistive"
alter itest_rep acmag = 0
alter v2s acmag = 1
noise v(g_rep) v2s lin 1 $spot $spot
let share = onoise_spectrum*onoise_spectrum/($kt4*$resistive)
set own = "$&share"
echo "kit_share = $&share"
destroy all
foreach gate $gates
  let restored = @rnoise_{$gate}[resistance]/(1 - $own)
  alter rnoise_{$gate} = $&restored
  let negative = -restored
  alter rcancel_{$gate} = $&negative
end

* NOISE AND SPECTRUM
* 20 points a decade from 1 Hz, whose 41st point is 100 Hz
set wr_vecnames
set wr_singlescale
noise v(out) v2s dec 20 1 1k
setplot previous
wrdata noise_spectrum.txt inoise_spectrum
let spot_hz = real(frequency[40])
if abs(spot_hz/100 - 1) > 1e-9
  echo "cascade_noise: the sweep's 41st point is not 100 Hz"
  quit 1
end
let vn_uv = inoise_spectrum[40]*1e6
let vn_out_uv = onoise_spectrum[40]*1e6

* A missing node or source gives zero noise, so a figure is printed only when
* both densities are positive.
if (vn_uv > 0) & (vn_out_uv > 0)
  print vn_uv vn_out_uv
else
  echo "cascade_noise: no noise at the output, nothing printed"
end
.endc
.end
