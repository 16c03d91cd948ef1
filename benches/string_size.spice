* gebq_rstring size
* The drawn string (layout/gebq_rstring.tcl) for the noise injector and the string
* bench, because an extracted netlist carries no parameters. The string bench gives
* no figures when the extracted string's resistance reads as another count. The body
* of one unit is the kit's equation on the corner's sheet (benches/kit_terms.spice).
.param string_units = 135
.param string_unit_length = 50
.param string_body = {sw_sky130_fd_pr__res_xhigh_po_rs*(string_unit_length - 0.0592)/(0.35 - 0.056 + 2*sw_polycd - 0.0672*(0.69 - 0.35))}
