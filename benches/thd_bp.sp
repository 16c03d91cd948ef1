gebq thd_bp: band-pass in range L, 100 mV peak at 40 Hz
.include $ROOT/cells/gebq_ccii.spice
.include $ROOT/build/pex/gebq_channel_hier.spice
.include $ROOT/benches/kit_terms.spice
.param vcm={vdd/2} amp=0.1 tone=40

vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {iref}
vrng rng 0 dc {vctl}
vsettle settle 0 0

* INPUTS THROUGH 10 KOHM
v1s s1 0 dc 0
v2s s2 0 dc {vcm}
v3s s3 0 dc {vcm} sin({vcm} {amp} {tone})
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

xdut v1 v2 v3 out rng settle iref vdd 0 gebq_channel
cload out 0 0.3p

* PUSH CURRENT AND ITS CAP
* Each buffer's push current is set by its stack ML to ML4 on VBP. Copies of
* that stack, sized as drawn, read it without loading the core: their gates
* and drains follow VBP and the buffers' PS nodes through controlled sources
* that draw no current. The cap is the copy whose drain sits at VSS.
ebias_p push_g 0 xdut.xccii.bias_p 0 1
eps_x push_dx 0 xdut.xccii.xxbuf_ps 0 1
eps_z push_dz 0 xdut.xccii.xzbuf_ps 0 1
vpush_x push_sx push_dx 0
vpush_z push_sz push_dz 0
vpush_cap push_scap 0 0
xpush_x vdd push_g push_sx vdd gebq_push_stack
xpush_z vdd push_g push_sz vdd gebq_push_stack
xpush_cap vdd push_g push_scap vdd gebq_push_stack

.subckt gebq_push_stack top gate bottom well
xml1 top gate c1 well sky130_fd_pr__pfet_01v8_lvt w=27 l=4 ad=7.83 pd=54.58 as=7.83 ps=54.58
xml2 c1 gate c2 well sky130_fd_pr__pfet_01v8_lvt w=27 l=4 ad=7.83 pd=54.58 as=7.83 ps=54.58
xml3 c2 gate c3 well sky130_fd_pr__pfet_01v8_lvt w=27 l=4 ad=7.83 pd=54.58 as=7.83 ps=54.58
xml4 c3 gate bottom well sky130_fd_pr__pfet_01v8_lvt w=27 l=4 ad=7.83 pd=54.58 as=7.83 ps=54.58
.ends gebq_push_stack

* The run starts from the operating point and runs 60 periods. The post
* script reads THD over the last 4 (1.4 to 1.5 s) and over the 4 ending at
* 0.5 s and at 1.0 s, so that a record still walking away from its steady
* state shows.
* The integration is ngspice's default trapezoidal rule, because Gear's damps
* a growing mode and a record that is clean only under Gear proves nothing.
* The operating point's own stability is shown at 20 ns steps by the kick
* bench.
* At 100 mV the range-L band-pass swings A to about 0.45 V. A buffer that runs
* out of push current there clips for a fraction of each positive peak, and at
* 100 us the trapezoidal rule steps past such an event, so the maximum step
* is 20 us (1250 points a period). The swing of A and the largest lead of X
* over A are printed beside THD to show whether a record has stayed on the
* rails. The push peaks of both buffers are printed against the cap, their
* largest ratio as push_ratio.
.param guess={vcm}
.include $ROOT/benches/first_guess.spice
.option gmin=1e-18
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(xdut.a) v(xdut.x) i(vpush_x) i(vpush_z) i(vpush_cap)

tran 20u 1.5 0 20u

* SWING AT A AND TRACKING OF X
let a_min = 1
let a_max = -1
let x_lead = -1
let lead = v(xdut.x) - v(xdut.a)
meas tran a_min min v(xdut.a) from=1.4 to=1.5
meas tran a_max max v(xdut.a) from=1.4 to=1.5
meas tran x_lead max lead from=1.4 to=1.5
let x_lead_mv = 1000*x_lead
print a_min a_max x_lead_mv

* PUSH AGAINST ITS CAP
let push_x_peak = -1
let push_z_peak = -1
let push_cap = -1
let ratio_x = -1
let ratio_z = -1
let push_x_ratio = i(vpush_x)/i(vpush_cap)
let push_z_ratio = i(vpush_z)/i(vpush_cap)
meas tran push_x_peak max i(vpush_x) from=1.4 to=1.5
meas tran push_z_peak max i(vpush_z) from=1.4 to=1.5
meas tran push_cap min i(vpush_cap) from=1.4 to=1.5
meas tran ratio_x max push_x_ratio from=1.4 to=1.5
meas tran ratio_z max push_z_ratio from=1.4 to=1.5
let push_x_peak_na = 1e9*push_x_peak
let push_z_peak_na = 1e9*push_z_peak
let push_cap_na = 1e9*push_cap
let push_ratio = ratio_x
if ratio_z > ratio_x
  let push_ratio = ratio_z
end
if (push_cap > 0) & (push_x_peak > 0) & (push_z_peak > 0)
  print push_x_peak_na push_z_peak_na push_cap_na push_ratio
else
  echo "thd_bp: no push current read, nothing printed"
end

linearize v(out)
wrdata thd_bp_l.txt v(out)
.endc
.end
