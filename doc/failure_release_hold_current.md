# Loop run with the release path held on

## What failed

The loop run with the path conducting (`benches/loop_release.sp`) holds a DC sink on N1, so the loop settles with FB above VREF by whatever the input pair and the release path need to supply it. The first sweep took the sink from 3 to 8 uA, sized for the 20:1 mirror. With the 1:1 mirror, 3 uA already put VOUT at 1.30 to 1.33 V (FB 52 to 66 mV above VREF), and 4 uA or more at 1.62 V at ss_cold, where the loop has left regulation and |T| never crosses 1. The measure script refuses those points (VOUT outside 1.1 to 1.3 V). At ss_cold with the 20:1 mirror the operating point also jumped between 1.17 and 1.30 V from one sink value to the next.

## Cause

The input pair can supply at most its 4 uA tail into N1, and it is already well compressed at 30 mV of offset. The release path adds at most about 1.75 uA with a 1:1 mirror and 0.9 uA with the present 2:1. A sink beyond the sum cannot be balanced in regulation, and near that sum the operating point is ill defined.

## Fix

The sink is swept over 1, 1.5, 1.7, 1.9 and 2.2 uA at 50 uA of load, which holds FB from about 20 mV, near the path's threshold, to about 47 mV above VREF, with VOUT below 1.3 V. The gain margin was lowest between 1.7 and 2 uA, where the path has just taken over from the compressed input pair, so the sweep is dense there.

## Runs

`signoff sim signoff/ldo.toml loop_release` at tt, ss_cold and ff_hot, on the schematic and with the amplifier extracted.
