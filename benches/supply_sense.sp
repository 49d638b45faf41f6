supply_sense  bias and V-to-I supply sensitivity
* ============================================================================
* supply_sense.sp  Bias and V-to-I supply sensitivity
* ============================================================================

.include ../build/xschem/postar_bias.spice
.include ../build/xschem/postar_v2i.spice

* ----------------------------------------------------------------------------
* Supply, pins and blocks
* ----------------------------------------------------------------------------
* en and the band pins follow vdd, so that only the supply moves in the DC
* sweeps. en_start = 0 holds en low until 10 ns for the settling runs.

.param en_start = 1
.param band0_level = 0 band1_level = 0 vctrl_level = 0.55

vsup     vdd 0 {vdd}
venramp  enable_ramp 0 pwl(0 {en_start} 10n {en_start} 11n 1)
benable  enable_source 0 v = v(vdd) * v(enable_ramp)
renable  enable_source en 1k
bband0   band0 0 v = {band0_level} * v(vdd)
bband1   band1 0 v = {band1_level} * v(vdd)
vcontrol vctrl_source 0 {vctrl_level}
rcontrol vctrl_source vctrl 2k

xbias en iref_out vref vdd 0 postar_bias
viref iref_out iref 0
xv2i  vctrl band0 band1 iref en vbn vdd 0 postar_v2i

cwire_iref iref 0 20f
cwire_vref vref 0 20f
cwire_vbn  vbn  0 30f

* The shunts (5 pA at 1 V) let the operating point solve by Newton at
* slow_cold, where it otherwise falls back to a transient op. The deck
* cannot see that fallback, so run.log must show no "Transient op" note.
* 1e11 and 5e11 each left some points to the fallback at slow_cold.
.option rshunt=2e11

.nodeset v(xbias.n1)=0.39 v(xbias.pg)=0.75 v(xbias.pc)=0.73 v(xbias.pcas)=0.52
.nodeset v(xbias.vcn)=0.70 v(xbias.c)=0.69 v(xbias.n3)=0.33 v(xbias.ns)=0.39
.nodeset v(xbias.vcs)=0.64 v(xbias.stn)=0 v(xbias.st)=0

.control
set noaskquit
save v(vdd) v(vref) v(vbn) i(viref)

* Loop state is kept in shell variables, because every analysis opens a
* new plot and vectors of the old one drop out of sight.
let vnom = @vsup[dc]
let vlow = vnom - 0.025
let vhigh = vnom + 0.025
set vlow = "$&vlow"
set vhigh = "$&vhigh"
set valid = 1
set v2i_worst = 0
set ratio_worst = 9999
set iref_change = 9999
set vsw_change = 9999
set iref_ua = 0
set vsw_v = 0
set expected0 = 0
set expected1 = 0
set reference0 = 0
set reference1 = 0

* ----------------------------------------------------------------------------
* DC sweeps of vdd
* ----------------------------------------------------------------------------
* Each point is an operating point of its own, solved without a transient.

foreach band 0 1 2 3
  set level0 = 0
  set level1 = 0
  if $band = 1
    set level0 = 1
  end
  if $band = 2
    set level1 = 1
  end
  if $band = 3
    set level0 = 1
    set level1 = 1
  end
  alterparam band0_level = $level0
  alterparam band1_level = $level1
  set low = 0
  set high = 0
  foreach control 0.3 0.55 0.8
    alterparam vctrl_level = $control
    reset
    let current = vector(3)
    let gate = vector(3)
    let reference = vector(3)
    let swing = vector(3)
    let index = 0
    foreach supply $vlow $&vnom $vhigh
      alter vsup dc = $supply
      op
      let current[index] = @n.xv2i.xmvbn.nsg13_lv_nmos[ids]
      let gate[index] = v(vbn)
      let reference[index] = i(viref)
      let swing[index] = v(vdd) - v(vref)
      let index = index + 1
    end
    if current[1] > 0
      let change = abs(current[2] - current[0]) / current[1] / 0.05 * 100
      let middle = current[1]
      if change > $v2i_worst
        set v2i_worst = "$&change"
      end
      if $control = 0.3
        set low = "$&middle"
      end
      if $control = 0.8
        set high = "$&middle"
      end
      if $band = 0
        if $control = 0.3
          let gate_v = gate[1]
          let reference_a = reference[1]
          set expected0 = "$&gate_v"
          set reference0 = "$&reference_a"
        end
        if $control = 0.55
          let change_iref = abs(reference[2] - reference[0]) / reference[1] / 0.05 * 100
          let change_vsw = abs(swing[2] - swing[0]) / swing[1] / 0.05 * 100
          let reference_ua = reference[1] * 1e6
          let swing_v = swing[1]
          set iref_change = "$&change_iref"
          set vsw_change = "$&change_vsw"
          set iref_ua = "$&reference_ua"
          set vsw_v = "$&swing_v"
        end
      end
      if $band = 3
        if $control = 0.8
          let gate_v = gate[1]
          let reference_a = reference[1]
          set expected1 = "$&gate_v"
          set reference1 = "$&reference_a"
        end
      end
    else
      set valid = 0
    end
  end
  let ratio = 0
  if $low > 0
    let ratio = $high / $low
  end
  echo "ratio_band$band = $&ratio"
  if ratio < $ratio_worst
    set ratio_worst = "$&ratio"
  end
end

* ----------------------------------------------------------------------------
* Settled state
* ----------------------------------------------------------------------------
* The DC points count only where a start from en rising ends in the same
* state, within 1 mV on vbn and 1 % on iref: band 0 at 0.3 V and band 3 at
* 0.8 V, 10 us after en.

alterparam en_start = 0
foreach run 0 1
  if $run = 0
    alterparam band0_level = 0
    alterparam band1_level = 0
    alterparam vctrl_level = 0.3
    set expected = $expected0
    set expected_iref = $reference0
  else
    alterparam band0_level = 1
    alterparam band1_level = 1
    alterparam vctrl_level = 0.8
    set expected = $expected1
    set expected_iref = $reference1
  end
  reset
  tran 10n 10u
  let last = length(time) - 1
  let gate_end = v(vbn)[last]
  let iref_end = i(viref)[last]
  let gate_error_mv = abs(gate_end - $expected) * 1000
  let iref_error_pct = 100
  if $expected_iref > 0
    let iref_error_pct = abs(iref_end / $expected_iref - 1) * 100
  end
  echo "settle_vbn_error_mv$run = $&gate_error_mv"
  echo "settle_iref_error_pct$run = $&iref_error_pct"
  if gate_error_mv > 1
    set valid = 0
  end
  if iref_error_pct > 1
    set valid = 0
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

set v2i_pct_per_v = 9999
set vsw_pct_per_v = 9999
set iref_pct_per_v = 9999
set ratio_min = -9999
if $valid = 1
  set v2i_pct_per_v = $v2i_worst
  set vsw_pct_per_v = $vsw_change
  set iref_pct_per_v = $iref_change
  set ratio_min = $ratio_worst
  echo "iref_ua = $iref_ua"
  echo "vsw_v = $vsw_v"
end
echo "v2i_pct_per_v = $v2i_pct_per_v"
echo "vsw_pct_per_v = $vsw_pct_per_v"
echo "iref_pct_per_v = $iref_pct_per_v"
echo "ratio_min = $ratio_min"
rusage totaltime
rusage time
.endc

.end
