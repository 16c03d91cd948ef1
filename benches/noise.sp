gebq noise: low-pass, input-referred at 100 Hz in range H or at 25 Hz in range L
.include $ROOT/cells/gebq_ccii.spice
.include $ROOT/build/pex/gebq_channel_hier.spice
.include $ROOT/benches/string_noise.spice
.include $ROOT/benches/string_size.spice
.include $ROOT/benches/kit_terms.spice

* SELECTION
* rangel = 1 runs range L, whose sweep and spot frequency are four times
* lower, as its f0 is
.param rangel=0
.param vcm={vdd/2} slow={1+3*rangel}
vslow slow 0 dc {slow}

vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {iref}
vrng rng 0 dc {vctl*rangel}
vsettle settle 0 0

v1s s1 0 dc 0
v2s s2 0 dc {vcm} ac 1
v3s s3 0 dc 0
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

xdut v1 v2 v3 out rng settle iref vdd 0 gebq_channel
cload out 0 0.3p

* STRING NOISE
* The kit's string bodies are noiseless, so each string gets its injector, which
* transient decks leave out.
xnoise_r1 xdut.x out 0 gebq_rstring_noise
xnoise_r2 v2 xdut.a 0 gebq_rstring_noise

* PSEUDO-RESISTOR NOISE
* BSIM4 gives a cut-off MOS at zero drain-source voltage a few percent of the
* 4kTg that thermal equilibrium requires. Each input gate gets a noisy resistor
* of the measured conductance of its path to its follower, in parallel with a
* noiseless negative copy, which restores the noise and leaves the conductance
* as it was. The test sources probe that conductance, and each gate and its
* follower level are brought out under the gate's own name.
vgate_la g_la xdut.xccii.xota_gla dc 0
vgate_lb g_lb xdut.xccii.xota_glb dc 0
vgate_lc g_lc xdut.xccii.xota_glc dc 0
vgate_ra g_ra xdut.xccii.xota_gra dc 0
vgate_rb g_rb xdut.xccii.xota_grb dc 0
vgate_rc g_rc xdut.xccii.xota_grc dc 0
vref_la ref_la xdut.xccii.xota_ry dc 0
vref_lb ref_lb xdut.xccii.xota_ry dc 0
vref_lc ref_lc xdut.xccii.xota_ry dc 0
vref_ra ref_ra xdut.xccii.xota_rx dc 0
vref_rb ref_rb xdut.xccii.xota_rx dc 0
vref_rc ref_rc xdut.xccii.xota_rx dc 0
itest_la 0 xdut.xccii.xota_gla dc 0 ac 0
itest_lb 0 xdut.xccii.xota_glb dc 0 ac 0
itest_lc 0 xdut.xccii.xota_glc dc 0 ac 0
itest_ra 0 xdut.xccii.xota_gra dc 0 ac 0
itest_rb 0 xdut.xccii.xota_grb dc 0 ac 0
itest_rc 0 xdut.xccii.xota_grc dc 0 ac 0
rnoise_la xdut.xccii.xota_gla ref_la 1e12
rnoise_lb xdut.xccii.xota_glb ref_lb 1e12
rnoise_lc xdut.xccii.xota_glc ref_lc 1e12
rnoise_ra xdut.xccii.xota_gra ref_ra 1e12
rnoise_rb xdut.xccii.xota_grb ref_rb 1e12
rnoise_rc xdut.xccii.xota_grc ref_rc 1e12
rcancel_la xdut.xccii.xota_gla ref_la -1e12 noisy=0
rcancel_lb xdut.xccii.xota_glb ref_lb -1e12 noisy=0
rcancel_lc xdut.xccii.xota_glc ref_lc -1e12 noisy=0
rcancel_ra xdut.xccii.xota_gra ref_ra -1e12 noisy=0
rcancel_rb xdut.xccii.xota_grb ref_rb -1e12 noisy=0
rcancel_rc xdut.xccii.xota_grc ref_rc -1e12 noisy=0

* A lone copy of one pseudo-resistor, held at the Y follower's level by its own
* source, gives the share of the noise that the kit already models.
vrep ref_rep 0 dc 0.2
xrep_a g_rep m_rep m_rep m_rep sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.74 ps=3.48
xrep_b ref_rep m_rep m_rep m_rep sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.74 ps=3.48
crep g_rep 0 1.8p
itest_rep 0 g_rep dc 0 ac 0
rnoise_rep g_rep ref_rep 1e30 noisy=0
rcancel_rep g_rep ref_rep -1e30 noisy=0

.param guess={vcm}
.include $ROOT/benches/first_guess.spice
* the operating point from Newton at the core's own levels: gmin stepping from
* the guess at X, A and OUT fell to a transient ramp at ss_cold in range H
.include $ROOT/benches/core_guess.spice
.option gmin=1e-18
.control
set num_threads=1

* PROBE
* Each gate's resistance to its follower is the real part of its voltage
* against the follower under a unit AC test current at 1 uHz, where the
* coupling capacitors are 1e4 times its resistance or more. The seven gates
* take their test currents together, in one linearisation of one operating
* point: at 1 uHz a gate reaches the rest of the circuit only through its
* pseudo-resistor to its follower, so another gate's current moves it only
* with its follower, which the difference takes out. A pair of DC solutions,
* differenced, came apart at ss_cold when one of them fell back to a
* transient operating point. The lone copy is read last, so that resistance
* is its own below.
op
let level = v(xdut.xccii.xota_ry)
alter vrep dc = $&level
alter v2s acmag = 0
foreach gate la lb lc ra rb rc rep
  alter itest_$gate acmag = 1
end
ac lin 1 1e-6 1e-6
foreach gate la lb lc ra rb rc rep
  let resistance = real(v(g_$gate) - v(ref_$gate))
  if resistance <= 0
    echo "noise: gate $gate shows no resistance to its follower"
    quit 1
  end
  alter itest_$gate acmag = 0
  echo "gate_r_$gate = $&resistance"
  alter rnoise_$gate = $&resistance
  let negative = -resistance
  alter rcancel_$gate = $&negative
end
alter v2s acmag = 1

* SHARE THAT THE KIT ALREADY GIVES
* The copy's own noise a decade below its corner against 4kT Re(Z) there;
* the restoration then adds only the rest.
let celsius = @rnoise_la[temp]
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

* ngspice reads $gate[ as an index of gate, so each gate is named in full.
let restored = @rnoise_la[resistance]/(1 - $own)
alter rnoise_la = $&restored
let negative = -restored
alter rcancel_la = $&negative
let restored = @rnoise_lb[resistance]/(1 - $own)
alter rnoise_lb = $&restored
let negative = -restored
alter rcancel_lb = $&negative
let restored = @rnoise_lc[resistance]/(1 - $own)
alter rnoise_lc = $&restored
let negative = -restored
alter rcancel_lc = $&negative
let restored = @rnoise_ra[resistance]/(1 - $own)
alter rnoise_ra = $&restored
let negative = -restored
alter rcancel_ra = $&negative
let restored = @rnoise_rb[resistance]/(1 - $own)
alter rnoise_rb = $&restored
let negative = -restored
alter rcancel_rb = $&negative
let restored = @rnoise_rc[resistance]/(1 - $own)
alter rnoise_rc = $&restored
let negative = -restored
alter rcancel_rc = $&negative

* NOISE AND SPECTRUM
* One sweep, 20 points a decade from 1 Hz, whose 41st point is 100 Hz, gives
* the figures there and writes the input-referred spectrum. Range L sweeps
* from 0.25 Hz, so that its 41st point is 25 Hz. A swept noise analysis
* leaves its integrated plot current, so the spectrum is the plot before it.
let slow = @vslow[dc]
let sweep_start = 1/slow
let sweep_stop = 1k/slow
let spot_target = 100/slow
set sweep_start = "$&sweep_start"
set sweep_stop = "$&sweep_stop"
set spot_target = "$&spot_target"
set wr_vecnames
set wr_singlescale
noise v(out) v2s dec 20 $sweep_start $sweep_stop
setplot previous
wrdata noise_spectrum.txt inoise_spectrum
let spot_hz = real(frequency[40])
if abs(spot_hz/$spot_target - 1) > 1e-9
  echo "noise: the sweep's 41st point is not $spot_target Hz"
  quit 1
end
let vn_uv = inoise_spectrum[40]*1e6
let vn_out_uv = onoise_spectrum[40]*1e6

* A missing node or source gives zero noise, so a figure is printed only when
* both densities are positive.
if (vn_uv > 0) & (vn_out_uv > 0)
  print vn_uv vn_out_uv
else
  echo "noise: no noise at the output, nothing printed"
end
.endc
.end
