* ============================================================================
* postar_core.spice  ring and replica bias, the drawn core
* ============================================================================

.subckt postar_core ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbn vref band0 band1 en ready vbp replica vdd vss

xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbn vbp vbpa vbpb en ready vdd vss postar_ring
xreplica vbn vref band0 band1 en vbp vbpa vbpb replica vdd vss postar_replica

.ends postar_core
