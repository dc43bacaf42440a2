# Pump up current read with up alone on

The first pump deck of the model bench read each pump's up current from an operating point with up on and dn off. It gave 130.8 uA at trim code 9 and 0.9 V, twice the 65.4 uA that the same deck read for dn alone (the pump deck run alone at tt on the first-cut cells, run folder build/runs/model_dev/pump).

The cause is the replica loop. With up alone on, the dn current is dumped into the replica node, and at DC the op-amp raises the source gate drive until the source carries both. A real up pulse lasts a fraction of a nanosecond, far shorter than the op-amp can follow, so the source keeps the drive it had while idle.

The deck now reads dn alone, where the sink is set by its mirror only, and the net current with up and dn both on, where the replica sees its own branch as it does while idle. The up current is the net current plus the dn current. At code 9 and 0.9 V this gives 65.42 uA up and 65.42 uA down at tt.
