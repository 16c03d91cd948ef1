* kit_terms
* ngspice turns the kit's res_xhigh_po body into a behavioural resistor and drops its
* tc1 and tc2, so every res_xhigh_po (strings, nulling resistors, any drawn later) takes
* its sheet resistance at the corner's temperature from the corner's xhigh_po_rs instead.
* The kit's GAUSS term must stay: ngspice evaluates the kit's own definition, which has
* one, after plain parameters, and a plain redefinition is silently lost.
* The terms hold at the corner's temperature only, so no deck changes the temperature
* inside a run.
.param sw_sky130_fd_pr__res_xhigh_po_rs = {xhigh_po_rs} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
