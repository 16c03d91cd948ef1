gebq_rstring resistance and noise against the kit's res_xhigh_po equations
.include $ROOT/benches/string_noise.spice
.include $ROOT/benches/kit_terms.spice

* KIT CORNER PARAMETERS
.csparam rs = {sw_sky130_fd_pr__res_xhigh_po_rs}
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

* CORNER TEMPERATURE
op
let r_corner = (v(a) - v(b))/100p
let celsius = @r.xnoise.rnoise[temp]
let units = @r.xnoise.rnoise[scale]
let unit_length = @r.xnoise.rnoise[l]*1e6
set r_corner = $&r_corner
set celsius = $&celsius
set units = $&units
set unit_length = $&unit_length

noise v(b) Vmid lin 1 100 100
setplot noise1
let density = mean(onoise_spectrum)^2
set density = $&density

* 0 C AND 70 C
option temp=0
op
let r_cold = (v(a) - v(b))/100p
set r_cold = $&r_cold
option temp=70
op
let r_hot = (v(a) - v(b))/100p
let r_cold = $r_cold
let r_corner = $r_corner
let celsius = $celsius
let units = $units
let unit_length = $unit_length
let density = $density
let johnson = 4*1.380649e-23*(celsius + 273.15)*r_corner

* KIT EQUATION
let width = 0.35 - 0.056 + 2*polycd - 0.0672*(0.69 - 0.35)
let body = rs*(unit_length - 0.0592)/width
let head = head_factor*188.2/(width + 1.41)
let tc_body = -1.47e-3 - 5e-7*rs
let d_cold = 0 - 25
let d_hot = 70 - 25
let eq_cold = units*(body*(1 + tc_body*d_cold + 2.7e-6*d_cold^2) + 2*head*(1 - 4.3e-4*d_cold - 1.3e-5*d_cold^2))
let eq_hot = units*(body*(1 + tc_body*d_hot + 2.7e-6*d_hot^2) + 2*head*(1 - 4.3e-4*d_hot - 1.3e-5*d_hot^2))

* SANITY OF EACH ANALYSIS
let ok = 1
if r_corner < 1e6 | r_corner > 1e9
  let ok = 0
end
if r_cold < 1e6 | r_cold > 1e9
  let ok = 0
end
if r_hot < 1e6 | r_hot > 1e9
  let ok = 0
end
if density < 1e-20 | density > 1e-9
  let ok = 0
end

* FIGURES
if ok = 1
  let r_0c_err_pct = 100*(r_cold/eq_cold - 1)
  let r_70c_err_pct = 100*(r_hot/eq_hot - 1)
  let noise_err_pct = 100*(density/johnson - 1)
  let r_mohm = r_corner/1e6
  echo "r_0c_err_pct = $&r_0c_err_pct"
  echo "r_70c_err_pct = $&r_70c_err_pct"
  echo "noise_err_pct = $&noise_err_pct"
  echo "r_mohm = $&r_mohm"
else
  echo "string bench: an analysis failed, no figures printed"
end
.endc
.end
