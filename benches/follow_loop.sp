gebq follow_loop: follower X-terminal loop gain under channel 2's input network, every function, both ranges, both SETTLE states
.include $ROOT/build/pex/gebq_channel_hier.spice
.include $ROOT/benches/kit_terms.spice

* The loop is broken between the follower's X output and its XS sense input,
* which the cascade joins at FOUT. Every state is set by alter, with no reset,
* so that the deck is parsed once; each state's operating point is solved
* afresh from the same nodesets.
.param vcm={vdd/2}
.param open=1e15

vdd vdd 0 {vdd}
.param iref=10n
iref vdd iref {iref}
ifollow vdd iref_follow {iref}
vctl ctl 0 dc {vctl}
vrng rng 0 dc 0
vsettle settle 0 dc 0

* CHANNEL 1'S OUTPUT
* Channel 1's R1 into a VCM source in place of its low-impedance X. Channel
* 1's C1, which would hold Y near its rest at the loop's frequencies in
* every function, is left out, so Y sees the string's 50 Mohm alone.
vx1 x1 0 dc {vcm}
xr1_source x1 y 0 gebq_rstring

* FOLLOWER WITH THE BREAK
* Two S-parameter ports form the break: port 1, with its 1 kohm in series
* from X to FOUT, and port 2, with its 1 Tohm from VCM to FOUT, so that
* neither moves the operating point. The Z matrix of one sweep gives Tian's
* voltage and current injections about one operating point, where two AC
* sweeps would solve it twice; at tt it agreed with two AC sweeps within 0.02
* degrees.
xfollow fo fout y iref_follow settle rng vdd 0 gebq_follow
vinj fo fout dc 0 ac 1 portnum 1 z0 1k
vport fout 0 dc {vcm} ac 1 portnum 2 z0 1e12

* CHANNEL 2
* Each input joins FOUT through 1 ohm or its rest level through 10 kohm, by
* the function table; the control block opens the other path of each pair.
v1s s1 0 dc 0
v2s s2 0 dc {vcm}
v3s s3 0 dc 0
r1f fout v1 {open}
r1r s1 v1 10k
r2f fout v2 1
r2r s2 v2 {open}
r3f fout v3 {open}
r3r s3 v3 10k
xdut v1 v2 v3 out rng settle iref vdd 0 gebq_channel
cload out 0 0.3p

.param guess={vcm}
.include $ROOT/benches/first_guess.spice
.nodeset v(fout)={guess} v(y)={guess}
* Each state's point comes from a plain Newton solve from the corner's own
* levels of channel 2's core and the follower, with a shunt on each bank's
* node E (benches/follow_start.spice), and not from gmin stepping
* (benches/dc_start.spice), which at ss_cold and 7 nA fell to a transient
* ramp in state nt_l (Design failures, "Drawn follower's loop bench on a
* false operating point at ss_cold").
.include $ROOT/benches/follow_start.spice
.option gmin=1e-18
* For a solve that falls back to gmin stepping: pivots down to 1e-22, and
* 1e-18 S from every node to VSS, which ngspice adds only while it steps
* gmin. With ngspice's defaults, gmin stepping at ss_cold ended on a singular
* matrix (in the strings' behavioural bodies, at the pull gates) in some
* SETTLE-low states and fell back to a transient operating point. The shunt
* matches the deck's gmin and is a millionth of the input gates' path to
* their followers there (1.55 Tohm at 10 nA).
.option pivtol=1e-22 gshunt=1e-18

.control
set num_threads=1
let level = @vctl[dc]
set high = "$&level"

* STATES
* Range H and L, SETTLE low and high, and for each the four functions, whose
* paths to FOUT are 1 for V2 (low-pass), V3 (band-pass), V1 and V2 (notch)
* and V1 (high-pass).
set least = 1000
foreach rangel 0 1
  set range = h
  alter vrng dc = 0
  if $rangel = 1
    set range = l
    alter vrng dc = $high
  end
  foreach settle 0 1
    if $settle = 0
      alter vsettle dc = 0
      set state = $range
    else
      alter vsettle dc = $high
      set state = {$range}s
    end
    foreach code 1 2 3 4
      alter r1f = 1e15
      alter r2f = 1e15
      alter r3f = 1e15
      alter r1r = 10k
      alter r2r = 10k
      alter r3r = 10k
      if $code = 1
        set function = lp
        alter r2f = 1
        alter r2r = 1e15
      end
      if $code = 2
        set function = bp
        alter r3f = 1
        alter r3r = 1e15
      end
      if $code = 3
        set function = nt
        alter r1f = 1
        alter r1r = 1e15
        alter r2f = 1
        alter r2r = 1e15
      end
      if $code = 4
        set function = hp
        alter r1f = 1
        alter r1r = 1e15
      end

      * With port 1 driven and port 2 open, FOUT reads Z21/Z11 and the
      * current out of X through port 1 is -1/Z11; with port 2 driven by a
      * unit current and port 1 shorted, FOUT reads Z22 - Z21 Z12/Z11.
      sp dec 40 1 1meg
      let v_voltage = Z_2_1/Z_1_1
      let i_voltage = -1/Z_1_1
      let v_current = Z_2_2 - Z_2_1*Z_1_2/Z_1_1
      let z2 = v_voltage/i_voltage
      let z1 = -v_current/v_voltage
      let forward = -1/v_voltage - 1 - z1/z2
      let gain = forward*z2/(z1+z2)
      let gain_db = db(gain)
      let phase = 180*cph(gain)/pi

      * A false operating point (one seen at ff_hot with FOUT above VDD and
      * channel 2's A below VSS) leaves the loop no gain; the run stops there
      * rather than read a margin off it.
      let gain_low = gain_db[0]
      if gain_low < 20
        echo "follow_loop: loop gain of $&gain_low dB at 1 Hz in state {$function}_{$state}, a false operating point"
        quit 1
      end
      * meas reads the sweep as an ac plot: ngspice 45 stops on meas sp
      meas ac fu_{$function}_{$state}_hz when gain_db=0 fall=last
      meas ac phase_{$function}_{$state} find phase at=fu_{$function}_{$state}_hz
      let pm_{$function}_{$state}_deg = 180 + phase_{$function}_{$state}
      print pm_{$function}_{$state}_deg
      let margin = pm_{$function}_{$state}_deg
      if margin < $least
        set least = "$&margin"
      end
      destroy all
    end
  end
end

* LEAST OF ALL CASES
let pm_deg = $least
print pm_deg
.endc
.end
