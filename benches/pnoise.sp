Postar pnoise: phase noise at 1 MHz from 800 MHz, an estimate from .noise
* ============================================================================
* pnoise.sp  phase-noise estimate at the nominal point from .noise
* ============================================================================
* This is an estimate, as ngspice has no periodic noise analysis, and the
* whole macro has no DC solution that ngspice finds with en high. The deck
* therefore holds the bias chain, the replica and one delay cell with its
* inputs and outputs joined, which is the ring's balance point. It runs at
* the nominal point (band 1, 0.55 V, about 800 MHz at typical in the top
* deck) and is not moved to 800 MHz at the other corners.
*
* The bias chain's part is its noise referred to vctrl by .noise at vbn,
* times a tuning slope that takes the frequency as proportional to the tail
* current, which overstates it (the ring follows about I^0.6), as narrowband
* FM. The ring's own part comes from the pair's gm and the tail current at
* balance, by the differential-ring expression of Hajimiri, Limotyrakis and
* Lee (Jitter and phase noise in ring oscillators, 1999), with gamma taken
* as 1. The reduction adds the two. The replica amplifier's noise on vbp is
* not in it.

.include ../build/xschem/postar_bias.spice
.include ../build/xschem/postar_v2i.spice
.include ../build/xschem/postar_replica.spice
.include ../build/xschem/postar_start_aid.spice
.include ../build/xschem/postar_delay_cell.spice

.param vctrl = 0.55

* ----------------------------------------------------------------------------
* Supply, controls and blocks
* ----------------------------------------------------------------------------

vdd      vdd   0     {vdd}
ven      ven   0     {vdd}
ren      ven   en    1k
vband0   vb0   0     {vdd}
rband0   vb0   band0 1k
vband1   vb1   0     0
rband1   vb1   band1 1k
vcontrol vcs   0     dc {vctrl} ac 1
rcontrol vcs   vctrl 2k noisy=0

xbias    en iref vref vdd 0 postar_bias
xv2i     vctrl band0 band1 iref en vbn vdd 0 postar_v2i
xrep     vbn vref band0 band1 en vbp vbpa vbpb replica vdd 0 postar_replica
xaid     vbn iref vref band0 band1 en replica ready vbp vdd 0 postar_start_aid
xcell    balance balance balance balance vbn vbp vbpa vbpb vdd 0 postar_delay_cell
cwiren   vbn   0     30f
cwirep   vbp   0     30f
cwirer   vref  0     20f

.control

* gmin and source stepping fail at some corners; a 20 ns transient ramp
* finds the operating point
optran 0 0 0 100p 20n 0

* tuning slope, frequency taken as proportional to the tail current
let tail = vector(3)
let step = 0
while step < 3
  let level = 0.525 + 0.025 * step
  alterparam vctrl = $&level
  reset
  op
  let tail[step] = @n.xcell.xm3.nsg13_lv_nmos[ids]
  let step = step + 1
end
let kvco_hz_per_v = 800e6 * (tail[2] - tail[0]) / (0.05 * tail[1])
echo "kvco_hz_per_v = $&kvco_hz_per_v"

* balance at the nominal point
alterparam vctrl = 0.55
reset
op
let pair_gm_s = @n.xcell.xm1.nsg13_lv_nmos[gm]
let tail_current_a = @n.xcell.xm3.nsg13_lv_nmos[ids]
echo "pair_gm_s = $&pair_gm_s"
echo "tail_current_a = $&tail_current_a"

* bias chain noise at vbn, referred to vctrl, at 1 MHz
noise v(vbn) vcontrol lin 1 1e6 1e6 1
let input_noise_v = inoise_spectrum
let vbn_gain = onoise_spectrum / inoise_spectrum
echo "input_noise_v = $&input_noise_v"
echo "vbn_gain = $&vbn_gain"
print all > pnoise_devices.txt
rusage time
.endc
.end
