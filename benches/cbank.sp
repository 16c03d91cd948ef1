gebq_cbank capacitance ratio of the two RNG states against the schematic bank, and the range-L switch
.include $ROOT/build/xschem/gebq_cbank_schematic.spice
.include $ROOT/benches/kit_terms.spice

* SELECTION
* rangel: 1 for range L. The bottom plate sits at VSS (low-pass and high-pass),
* at VCM (band-pass and notch) or at the positive peak of a 100 mV tone there.
.param rangel=1 mid=0 peak=0
.param vcm={vdd/2}
.param vbot={vcm*mid + 0.1*peak}

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vrng rng 0 dc {vctl*rangel}

* BANKS
* The drawn bank (extracted under signoff) and the schematic's netlist renamed
* at build time, each between its own top source at VCM and bottom source.
vtop top 0 dc {vcm} ac 1
vbot bot 0 dc {vbot}
xdrawn top bot rng vdd 0 gebq_cbank
vtop_schematic top_schematic 0 dc {vcm} ac 1
vbot_schematic bot_schematic 0 dc {vbot}
xschematic top_schematic bot_schematic rng vdd 0 gebq_cbank_schematic

.option gmin=1e-18
.control
set num_threads=1
let omega = 2*3.14159265358979*40
set worst_err = 0
set worst_kohm = 0
set worst_level = 0

* CAPACITANCE FROM TOP AT 40 HZ
* The current into TOP over its unit AC voltage, with BOT and VSS at AC ground
* as the channel's poles see them. In range L the switch's series resistance is
* Im(V(E))^2 / Re(Y): E rides at j omega Cx R above BOT, and the extension's loss
* is omega^2 Cx^2 R, so the extension's value drops out.
foreach level 1 2 3
  alterparam mid=0
  alterparam peak=0
  if $level > 1
    alterparam mid=1
  end
  if $level = 3
    alterparam peak=1
  end
  foreach rl 1 0
    alterparam rangel=$rl
    reset
    ac lin 1 40 40
    let c_drawn = imag(-i(vtop))/omega
    let c_schematic = imag(-i(vtop_schematic))/omega
    if $rl = 1
      let kohm = imag(v(xdrawn.e))^2/real(-i(vtop))/1e3
      set c_l = "$&c_drawn"
      set c_l_schematic = "$&c_schematic"
      set kohm = "$&kohm"
    else
      set c_h = "$&c_drawn"
      set c_h_schematic = "$&c_schematic"
    end
    destroy all
  end

  let ratio = $c_l/$c_h
  let ratio_schematic = $c_l_schematic/$c_h_schematic
  let err = 100*(ratio/ratio_schematic - 1)
  echo "level $level: C_L $c_l C_H $c_h ratio $&ratio, schematic $&ratio_schematic, switch $kohm kohm"

  * SANITY OF EACH RUN
  if $c_h < 5p | $c_h > 50p | $c_l_schematic < 20p | $c_l_schematic > 200p | $kohm <= 0 | $kohm > 1e4
    echo "cbank bench: a run at level $level gave no plausible capacitance, no figures printed"
    quit 1
  end
  if $worst_level = 0 | abs(err) > abs($worst_err)
    set worst_err = "$&err"
    set worst_level = $level
    set ratio = "$&ratio"
    set ratio_schematic = "$&ratio_schematic"
    set c_l_pf = "$c_l"
    set c_h_pf = "$c_h"
  end
  if $kohm > $worst_kohm
    set worst_kohm = "$kohm"
  end
end

* FIGURES
* the ratio error at the worst level, with that level's capacitances
let c_l_pf = $c_l_pf*1e12
let c_h_pf = $c_h_pf*1e12
echo "cbank_ratio_err_pct = $worst_err"
echo "cbank_ratio = $ratio"
echo "cbank_ratio_schematic = $ratio_schematic"
echo "cbank_c_l_pf = $&c_l_pf"
echo "cbank_c_h_pf = $&c_h_pf"
echo "cbank_worst_level = $worst_level"
echo "cbank_switch_kohm = $worst_kohm"
.endc
.end
