gebq records thd: low-pass in range H, 10 to 300 mV peak at 40 Hz, through the Verilog-A model
.include corner.spice
.param vcm={vdd/2} amp=0.1 tone=40

vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {iref}
vrng rng 0 dc 0
vsettle settle 0 0

* INPUTS THROUGH 10 KOHM
v1s s1 0 dc 0
v2s s2 0 dc {vcm} sin({vcm} {amp} {tone})
v3s s3 0 dc 0
rs1 s1 v1 10k
rs2 s2 v2 10k
rs3 s3 v3 10k

xdut v1 v2 v3 out rng settle iref vdd 0 gebq_channel
cload out 0 0.3p

* Each amplitude starts from the operating point and runs 40 periods at a
* 250 us step. The last 4 periods are measured and the 4 before them show
* whether the record has settled.
.param guess={vcm}
.include $ROOT/benches/first_guess.spice
* Gear integration and a raised chgtol, as in the mode record: with the
* default trapezoidal rule the 300 mV record at ss_cold stopped at 0.63 s with
* the step too small at the model's X inductance node.
.option method=gear gmin=1e-18 chgtol=1e-11
.control
pre_osdi $ROOT/build/models/gebq_ccii.osdi
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out)
foreach amp 10 20 30 50 70 100 150 200 250 300
  alterparam amp={$amp}m
  reset
  tran 250u 1 0 250u
  linearize v(out)
  wrdata model_thd_lp_h_{$amp}mv.txt v(out)
  destroy all
end
.endc
.end
