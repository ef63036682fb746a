* ==============================================================================
* pad_inductor.sp
* Series pad inductor with the resistance of its Q
* ==============================================================================

.subckt pad_inductor node pad

* ------------------------------------------------------------------------------
* Values
* ------------------------------------------------------------------------------
* The kit has no inductor, so this is an ideal inductance with the series
* resistance that gives a Q of 10 at 6 GHz. Its inductance follows cap_scale
* (10 % either way) and its resistance follows res_scale (20 % either way),
* so the passive crossings spread the two apart. The replica carries the
* same resistance, so a change here must be made in replica_leg too.
* 0.5 nH: with the driver's own capacitance and the 200 fF pad and ESD it
* forms a pi section. At ss with fast passives and doubled wires, where the
* driver shows 221 fF, it gives 14.3 dB of return loss, and 0.4 nH 12.7 dB.
.param inductance = 0.5n
.param q_ohm      = {2*3.14159265*6e9*inductance/10}

* The node between the two parts is inside one device, not a wire, so it
* carries no wire load.
Lseries node coil {inductance*cap_scale}
Rseries coil pad  {q_ohm*res_scale}

.ends pad_inductor
