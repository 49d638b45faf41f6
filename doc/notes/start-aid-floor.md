# Floor of the start-up aid removed

The first-cut aid had a floor (M25, M26): while the pull-up ran, a source
follower on vbn pulled vbp up to vbn less one threshold, to speed the
start at the top of band 3. With ready latched and judged on a two-sided
window, the floor could hold vbp above its settled value with ready low.
The replica output then lay below the window, ready stayed low and the
floor stayed on, a state that held in DC.

The replica_loop deck found it at slow_hot in band 3 at 0.8 V: the
replica output sat 0.37 V below vref and no margin was printed. The top
deck at slow_cold (band 3 at 0.8 V) and at fast_hot (band 1 at 0.55 V)
found no ring in the same version, though these runs also had the
narrower window.

The floor was removed. Without it the replica_loop deck gave 71.5 deg at
slow_hot, with the replica output 80 mV below vref at the top of band 3,
where the replica has no range left (vbp 0.07 V).
