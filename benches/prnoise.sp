gebq prnoise: one input-gate pseudo-resistor, its restored noise against thermal equilibrium
.include $ROOT/benches/kit_terms.spice

* One gate's pseudo-resistor as in gebq_ota: two pfet_01v8 halves in
* anti-series with gates and wells on their middle node, between a 1.8 pF gate
* and a source at the rest level. The restoration is the noise bench's own.
.param rest={vdd/3}
vrest ref 0 dc {rest} ac 1
xhalf_a g m m m sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.74 ps=3.48
xhalf_b ref m m m sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.74 ps=3.48
cgate g 0 1.8p
itest 0 g dc 0 ac 0
rnoise g ref 1e12
rcancel g ref -1e12 noisy=0

.option gmin=1e-18
.control
set num_threads=1

* CONDUCTANCE BY PROBE
* As in the noise bench, the gate's resistance to its source is the real part
* of its voltage under a unit AC test current at 1 uHz, where the gate
* capacitor's impedance is 1e4 times that resistance or more. The probe is one
* linearisation of one operating point, so no two DC solutions are differenced.
alter vrest acmag = 0
alter itest acmag = 1
ac lin 1 1e-6 1e-6
let resistance = real(v(g) - v(ref))
if resistance <= 0
  echo "prnoise: the gate shows no resistance to its source"
  quit 1
end
alter itest acmag = 0
alter vrest acmag = 1
set resistance = "$&resistance"

* CONDUCTANCE FROM THE DEVICES
* The corner frequency comes from the two halves' own gds, and the reference
* density from the real part of the gate's impedance there, 4kT Re(Z) in
* thermal equilibrium, which also holds the well junction of the middle node.
op
let gds_a = @m.xhalf_a.msky130_fd_pr__pfet_01v8[gds]
let gds_b = @m.xhalf_b.msky130_fd_pr__pfet_01v8[gds]
let celsius = @rnoise[temp]
let r_model = 1/gds_a + 1/gds_b
set r_model = "$&r_model"
set celsius = "$&celsius"
let corner_hz = 1/(2*3.14159265*r_model*1.8p)
let spot_hz = corner_hz/10
set spot_hz = "$&spot_hz"

* IMPEDANCE AT THE GATE
alter vrest acmag = 0
alter itest acmag = 1
ac lin 1 $spot_hz $spot_hz
let resistive = real(v(g))
set resistive = "$&resistive"

* SHARE THAT THE KIT ALREADY GIVES
* The restoration adds only what BSIM4 leaves out, so the device's own noise is
* taken first with the restoration set aside.
let kt4 = 4*1.380649e-23*($celsius + 273.15)
set kt4 = "$&kt4"
alter rnoise = 1e30
alter rcancel = -1e30
alter itest acmag = 0
alter vrest acmag = 1
noise v(g) vrest lin 1 $spot_hz $spot_hz
let own = onoise_spectrum^2/($kt4*$resistive)
let restored = $resistance/(1 - own)
alter rnoise = $&restored
let negative = -restored
alter rcancel = $&negative
let own_pct = 100*own
print own_pct

* SPOT NOISE A DECADE BELOW THE CORNER
noise v(g) vrest lin 1 $spot_hz $spot_hz
let density = onoise_spectrum^2
let r_model = $r_model
let noise_err_pct = 100*(density/($kt4*$resistive) - 1)
if density > 0
  print noise_err_pct r_model
else
  echo "prnoise: no noise at the gate, nothing printed"
end
.endc
.end
