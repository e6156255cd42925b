# Loop bench operating point

## What failed

After the drive chain's second version, the loop bench stopped at tt with "Transient op failed, timestep too small" at 50 uA. A nodeset of 1.2 V on VOUT and a 1e13 Ohm shunt on every node (`rshunt` in `[spice] options`) got that load through, but at tt and ss_cold most loads still converged only by ngspice's transient fallback. Loads of 350 uA and 600 uA at tt failed outright, with every node at NaN, although the loop gain is smooth there. With the lockout and its cells in, five of the seven loads failed at tt.

## Cause

Three things added up.

- ngspice sets the circuit up again for every `op`, `dc` and `ac` command, so each analysis starts from zero and only nodesets steer it. A previous solution is never reused, and each of the four AC runs of a load solved its operating point from scratch.
- A nodeset is held through the first iterations. Held on VOUT alone, it opened the regulation loop, the amplifier ran into a rail, and Newton had to pull the loop back from there once the nodeset was released. Whether that worked depended on how far the held 1.2 V lay from the true output, which is why it changed from load to load.
- A nodeset on only some nets (the top level of `ldo_core`, or the amplifier and bias nets) also failed. The nets left at zero then sit far from the held ones, and the resistor units see most of VIN across one unit (the "voltage is greater than specified by vmax" warnings).

## Fix

The bench first wakes the regulator from EN in a 6 us transient at the first load, as the transient benches do. The end of that run gives a nodeset on every named net, set through `alterparam` and `reset`. Each load then solves its operating point at once from the solution of the load before, and that solution becomes the nodeset of its four AC runs. The VOUT nodeset is gone. The supply rejection bench does the same, with its wake at 50 uA and the load raised in steps to 5 mA, because a wake at 5 mA left a state that the operating point at tt could not start from.

The nodesets do not reach the internal nodes of the OSDI devices. Resistor taps need their own nodesets, device nodes do not. The lists of nets in `benches/loop.sp`, `benches/loop_release.sp` and `benches/psrr.sp` are written from the cells by `scripts/nodesets.py`, and a unit test fails while they differ from what the cells give. A stale list would otherwise show up only as the transient fallback, or as a syntax error for a net that is gone. The post script refuses any run whose log shows the transient fallback.

## LP at ss_cold

With the saturation clamp of the current limit (xsat) in the netlist, the operating point at ss_cold did not converge even from a wake settled for 30 us, and the transient fallback ended in shutdown because EN starts low. With xsat taken out of a copy of the netlist, the whole loop deck converged at once. LP, the output mirror input of the current limit, sat 16 mV above VIN at the end of the wake, held only by leakage at -40 C, while xsat's exponential turn-on hangs on it. A 0.3 um by 20 um PMOS with its gate at VSS (xlk) now holds LP at VIN with a few nA when the limit and the clamp are idle, and the loop deck converges at ss_cold with no fallback (72 s).

## Runs

`signoff sim signoff/ldo.toml loop --samples 0 --corner tt` (and ss_cold, ff_hot), with and without xlk, and copies of the ss_cold deck run by hand with longer wakes, `.ic` in place of the nodesets, a smaller `rshunt`, and xsat or the lockout taken out. Outside CI and not kept.
