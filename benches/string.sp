gebq_rstring resistance and noise against the kit's res_xhigh_po equations
.include $ROOT/benches/string_noise.spice
.include $ROOT/benches/string_size.spice
.include $ROOT/benches/kit_terms.spice

* KIT CORNER PARAMETERS
* The expected body takes the corner's own sheet at its temperature, not the
* kit's sheet parameter, so that a redefinition lost from kit_terms.spice
* shows as an error here.
.csparam rs_corner = {xhigh_po_rs}
.csparam polycd = {sw_polycd}
.csparam head_factor = {sw_poly_head_res}

* STRING BETWEEN MID-RAIL AND A CURRENT PROBE
* The probe leaves B open for .noise, so the output is the string's own voltage noise,
* with the body's noise from the injector that every noise deck puts across a string.
Xstring a b 0 gebq_rstring
xnoise a b 0 gebq_rstring_noise
Vmid a 0 dc {vdd/2} ac 1
Iprobe b 0 dc 100p

.control
set num_threads=1

* AT THE CORNER'S TEMPERATURE
* The sheet holds only there, so the deck never changes the temperature.
op
let r_corner = (v(a) - v(b))/100p
let celsius = @r.xnoise.rnoise[temp]
let units = @r.xnoise.rnoise[scale]
let unit_length = @r.xnoise.rnoise[l]*1e6

noise v(b) Vmid lin 1 100 100
setplot noise1
let density = mean(onoise_spectrum)^2
let r_corner = op1.r_corner
let celsius = op1.celsius
let units = op1.units
let unit_length = op1.unit_length
let johnson = 4*1.380649e-23*(celsius + 273.15)*r_corner

* KIT EQUATION
let width = 0.35 - 0.056 + 2*polycd - 0.0672*(0.69 - 0.35)
let body = rs_corner*(unit_length - 0.0592)/width
let head = head_factor*188.2/(width + 1.41)
let delta = celsius - 25
let expected = units*(body + 2*head*(1 - 4.3e-4*delta - 1.3e-5*delta^2))

* SANITY OF EACH ANALYSIS
let ok = 1
if r_corner < 1e6 | r_corner > 1e9
  let ok = 0
end
if density < 1e-20 | density > 1e-9
  let ok = 0
end
if rs_corner < 1000 | rs_corner > 3000
  let ok = 0
end

* COUNT AGAINST THE DRAWN STRING
* A unit is 0.7 % of the string, inside the resistance row, so the count that
* benches/string_size.spice gives is held to the extracted string on its own.
let drawn_units = r_corner/(expected/units)
if abs(drawn_units - units) > 0.5
  echo "string bench: the string reads as $&drawn_units units against $&units in string_size.spice"
  let ok = 0
end

* FIGURES
if ok = 1
  let r_err_pct = 100*(r_corner/expected - 1)
  let noise_err_pct = 100*(density/johnson - 1)
  let r_mohm = r_corner/1e6
  echo "r_err_pct = $&r_err_pct"
  echo "noise_err_pct = $&noise_err_pct"
  echo "r_mohm = $&r_mohm"
else
  echo "string bench: a check failed, no figures printed"
end
.endc
.end
