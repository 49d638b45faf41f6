bias_start  reference start-up from supply ramps
* ============================================================================
* bias_start.sp  Bias reference start-up from supply ramps
* ============================================================================

.include ../build/xschem/postar_bias.spice

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
* en is tied to the supply through 10 k, so it rises with the ramp. For the
* en edge the supply is up and en_start = 0 holds en low until 10 ns.

.param start    = 0
.param tramp    = 10n
.param en_start = 1
vsup     vdd 0 pwl(0 {start*vdd} {tramp} {vdd})
venramp  enable_ramp 0 pwl(0 {en_start} 10n {en_start} 10.1n 1)
benable  enable_source 0 v = v(vdd) * v(enable_ramp)
ren      enable_source en 10k

xbias en iref vref vdd 0 postar_bias

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* iref: input diode of the V-to-I. vref: one input device of the replica
* amplifier, its source on the amplifier tail.

viref  iref irefd 0
xdiode irefd irefd 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 m=1

vtail  tail 0 0.25
vdrain drain 0 0.7
xota   drain vref tail 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* The 100 us ramp stops with "timestep too small" on en at 1.32 V and
* -40 C under the macro decks' relative tolerance of 1e-3, so this cheap
* deck keeps 1e-4.
.option reltol=1e-4

* The forced-on run starts from these node voltages with the supply already
* up. They only seed the operating point and are ignored once the ramp runs
* start from 0 V.
.nodeset v(xbias.n1)=0.39 v(xbias.pg)=0.75 v(xbias.pc)=0.73 v(xbias.pcas)=0.52
.nodeset v(xbias.vcn)=0.70 v(xbias.c)=0.69 v(xbias.n3)=0.33 v(xbias.ns)=0.39
.nodeset v(xbias.vcs)=0.64 v(xbias.stn)=0 v(xbias.st)=0

.control
set noaskquit

* forced on
alterparam start = 1
reset
tran 1n 300n
meas tran iforced avg i(viref) from=280n to=300n
set iforced = "$&iforced"

* 10 ns ramp
alterparam start = 0
alterparam tramp = 10n
reset
tran 0.2n 300n
meas tran ifast avg i(viref) from=280n to=300n
set ifast = "$&ifast"

* 100 us ramp
alterparam tramp = 100u
reset
tran 100n 101u
meas tran islow avg i(viref) from=100.8u to=101u
set islow = "$&islow"

* en rising with the supply up
* The settling time is the last instant after the en edge (10 ns) at which
* iref or vdd - vref lies more than 1 % from its value at the end of the run.
alterparam start = 1
alterparam en_start = 0
reset
tran 20p 150n
let current = i(viref)
let swing = v(vdd) - v(vref)
let last = length(time) - 1
let current_end = current[last]
let swing_end = swing[last]
set settle_ns = 9999
if current_end > 1e-6
  let outside = (abs(current / current_end - 1) gt 0.01) | (abs(swing / swing_end - 1) gt 0.01)
  let settle = (vecmax(time * outside) - 10n) * 1e9
  set settle_ns = "$&settle"
end

* A reference that never came on forced gives no valid ratio, so the
* figure is set to 0 rather than to a quotient of two leakages.
let iforced_v = $iforced
let ifast_v   = $ifast
let islow_v   = $islow
let valid     = iforced_v gt 1e-6
let ratio_10ns  = valid * ifast_v / (iforced_v + 1e-15)
let ratio_100us = valid * islow_v / (iforced_v + 1e-15)
let ratio       = ratio_10ns
if ratio_100us lt ratio_10ns
  let ratio = ratio_100us
end
let iref_ua        = iforced_v * 1e6
let iref_10ns_ua   = ifast_v * 1e6
let iref_100us_ua  = islow_v * 1e6

echo "ratio = $&ratio"
echo "ratio_10ns = $&ratio_10ns"
echo "ratio_100us = $&ratio_100us"
echo "iref_ua = $&iref_ua"
echo "iref_10ns_ua = $&iref_10ns_ua"
echo "iref_100us_ua = $&iref_100us_ua"
echo "settle_ns = $settle_ns"
rusage totaltime
rusage time
.endc

.end
