* gebq_follow_wires
* The schematic follower with its estimated wire loads, which the benches call
* until the follower is drawn; the drawn follower's extraction then replaces
* this level, and LVS never sees it. Each net takes the capacitance that Magic
* extracts on the same net of the drawn core (build/pex/gebq_ccii.spice, make
* pex on e85a423): its capacitance to both rails as one capacitor to VSS, with
* every coupling under 10 fF and every coupling to a bias or control net folded
* in half to each side, and the couplings of 10 fF or more among the pair's
* signal nets kept. Couplings to the Z copy, which the follower has not, are
* dropped, the Miller capacitor's bottom plate scales with its area, and the
* pull stack's nets and gates scale with its width. The four nets that the
* core shares between its buffers (drive, bias_n, bias_p, SETTLE) keep the
* core's figure, which runs to both buffers, so theirs are upper estimates.
.subckt gebq_follow_wired X XS Y IREF SETTLE RNG VDD VSS
xf X XS Y IREF SETTLE RNG VDD VSS gebq_follow

* PORTS
cw_x X VSS 158.5f         $ buffer output spine
cw_xs XS VSS 184.9f       $ X side wells
cw_y Y VSS 184.9f         $ Y side wells
cw_iref IREF VSS 195.2f   $ reference diode and hold sinks
cw_settle SETTLE VSS 108.1f $ resets and hold switches
cw_rng RNG VSS 75.5f      $ tail switch and inverter
cc_xs_y XS Y 20.4f        $ the two well spines side by side

* BIAS
cw_bias_n xf.bias_n VSS 322.6f    $ Widlar diode to the pull gates, their share the core's by width
cw_bias_p xf.bias_p VSS 121.5f    $ fold diode to the tail and push caps
cw_tail xf.tail VSS 67.2f         $ pair sources
cw_sb xf.xbias.sb VSS 139.6f      $ Widlar source and its poly
cw_vbm xf.xbias.vbm VSS 38.3f     $ mirror diode
cw_tg xf.xbias.tg VSS 43.6f       $ dropped fingers' gates
cw_rngb xf.xbias.rngb VSS 23.7f   $ inverter output
cw_nb1 xf.xbias.nb1 VSS 9.8f      $ Widlar diode stack
cw_nb2 xf.xbias.nb2 VSS 10.1f     $ Widlar diode stack
cw_nf1 xf.xbias.nf1 VSS 13.6f     $ fold stack
cw_nf2 xf.xbias.nf2 VSS 14.3f     $ fold stack
* The Widlar resistor's three units join at rb1 and rb2, which the drawn
* core's merged body has not: each takes a whole unit's fringe, 133 fF, its
* outline of 2409 um at poly's 55.27 aF/um unshielded edge (perimeter.tcl's
* bound), half from each unit beside it; SB and VDD already carry more than
* their halves in the core's figure.
cw_rb1 xf.xbias.rb1 VSS 133f      $ Widlar units' fringe
cw_rb2 xf.xbias.rb2 VSS 133f      $ Widlar units' fringe

* INPUT PARTS
cw_gla xf.xota.gla VSS 35.9f      $ Y gate, part A
cw_glb xf.xota.glb VSS 27.3f      $ Y gate, part B
cw_glc xf.xota.glc VSS 32.7f      $ Y gate, part C
cw_gra xf.xota.gra VSS 21.6f      $ X gate, part A
cw_grb xf.xota.grb VSS 28.7f      $ X gate, part B
cw_grc xf.xota.grc VSS 44.7f      $ X gate, part C
cc_y_gla Y xf.xota.gla 39.3f      $ coupling plate edge
cc_xs_gra XS xf.xota.gra 39.6f    $ coupling plate edge
cc_gla_glb xf.xota.gla xf.xota.glb 32.7f  $ common-centroid neighbours
cc_glb_glc xf.xota.glb xf.xota.glc 35.6f  $ common-centroid neighbours
cc_glc_gra xf.xota.glc xf.xota.gra 28.6f  $ common-centroid neighbours
cc_gra_grb xf.xota.gra xf.xota.grb 35.5f  $ common-centroid neighbours
cc_grb_grc xf.xota.grb xf.xota.grc 38.5f  $ common-centroid neighbours
cc_tail_gla xf.tail xf.xota.gla 21.2f     $ source strap over the gates
cc_tail_gra xf.tail xf.xota.gra 10.3f     $ source strap over the gates

* GATE HOLDS AND WELL FOLLOWERS
cw_mla xf.xota.mla VSS 2.2f       $ pseudo-resistor well
cw_mlb xf.xota.mlb VSS 2.2f       $ pseudo-resistor well
cw_mlc xf.xota.mlc VSS 2.2f       $ pseudo-resistor well
cw_mra xf.xota.mra VSS 2.2f       $ pseudo-resistor well
cw_mrb xf.xota.mrb VSS 2.2f       $ pseudo-resistor well
cw_mrc xf.xota.mrc VSS 2.2f       $ pseudo-resistor well
cw_ry xf.xota.ry VSS 27.1f        $ Y well follower
cw_rx xf.xota.rx VSS 33.9f        $ X well follower
cw_sy xf.xota.sy VSS 4.0f         $ follower sink stack
cw_sx xf.xota.sx VSS 4.2f         $ follower sink stack

* RECYCLING MIRRORS
cw_dal xf.xota.dal VSS 55.3f      $ part A drain, Y side
cw_dar xf.xota.dar VSS 36.6f      $ part A drain, X side
cw_dbl xf.xota.dbl VSS 20.1f      $ part B drain, Y side
cw_dbr xf.xota.dbr VSS 15.5f      $ part B drain, X side
cw_dcl xf.xota.dcl VSS 20.2f      $ part C drain, Y side
cw_dcr xf.xota.dcr VSS 26.7f      $ part C drain, X side
cw_pd xf.xota.pd VSS 15.7f        $ output mirror diode
cc_tail_dal xf.tail xf.xota.dal 45.1f     $ source strap over the drains
cc_tail_dar xf.tail xf.xota.dar 34.1f     $ source strap over the drains
cc_tail_dbl xf.tail xf.xota.dbl 11.3f     $ source strap over the drains
cc_tail_dbr xf.tail xf.xota.dbr 11.3f     $ source strap over the drains
cc_tail_dcl xf.tail xf.xota.dcl 11.3f     $ source strap over the drains
cc_tail_dcr xf.tail xf.xota.dcr 11.3f     $ source strap over the drains
cc_y_dar Y xf.xota.dar 11.2f              $ well spine beside the drain
cc_xs_dbr XS xf.xota.dbr 12.4f            $ well spine beside the drain
cc_dar_dbl xf.xota.dar xf.xota.dbl 13.7f  $ mirror row neighbours
cc_dar_gra xf.xota.dar xf.xota.gra 17.9f  $ drain beside its gate
cc_dbl_dbr xf.xota.dbl xf.xota.dbr 12.1f  $ mirror row neighbours
cc_dbl_glb xf.xota.dbl xf.xota.glb 11.9f  $ drain beside its gate
cc_dbr_dcl xf.xota.dbr xf.xota.dcl 12.4f  $ mirror row neighbours
cc_dbr_grb xf.xota.dbr xf.xota.grb 12.4f  $ drain beside a gate
cc_dcl_dcr xf.xota.dcl xf.xota.dcr 12.9f  $ mirror row neighbours
cc_dcl_glc xf.xota.dcl xf.xota.glc 10.4f  $ drain beside its gate
cc_dcr_grc xf.xota.dcr xf.xota.grc 10.8f  $ drain beside its gate

* BUFFER
cw_drive xf.drive VSS 155.1f      $ OTA output to the push gate and the core's CB
cw_mc xf.xxbuf.mc VSS 131f        $ Miller capacitor's bottom plate, the core's by area
* The nulling resistor's units join at rz1 and rz2: each takes a whole 160 um
* unit's fringe, 18.2 fF (outline 329 um at 55.27 aF/um); MC and X keep the
* core's figures, which hold its 3489 um body's 101 fF at each end, far more
* than the follower's 9.1 fF halves.
cw_rz1 xf.xxbuf.rz1 VSS 18.2f     $ nulling units' fringe
cw_rz2 xf.xxbuf.rz2 VSS 18.2f     $ nulling units' fringe
cw_pn1 xf.xxbuf.pn1 VSS 176f      $ pull stack, the core's by width
cw_pn2 xf.xxbuf.pn2 VSS 165f      $ pull stack, the core's by width
.ends gebq_follow_wired
