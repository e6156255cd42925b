# Current limit drain hold, first version

## What failed

The first drain hold used an 8 um by 2 um xmc with its bulk on VIN, and its reference xmv also had its bulk on VIN. With VOUT shorted at tt the input current fell only from 18.6 to 18.0 mA on the schematic, with 13.7 mA in the short. SENSE stayed at 0.52 V, below the 0.6 V threshold, while N1 sat at VSS.

## Cause

In the short HG sits at VSS, so the replica drain RD rises to one Vsg of xmc above it. At 26 uA the narrow, long xmc needed 1.48 V of Vsg with its body effect, which left the replica only 0.32 V of drain voltage and put it in triode. The replica then carried far less than its share of the pass current, and the pass device reached the end of the drive chain before SENSE reached VREF.

## Fix

xmc is 40 um by 1 um with its bulk on its own source, and xmv has its bulk on VOUT, so the body effect is the same for both and does not raise RD. In the short RD now stops at 0.76 to 0.92 V, which costs 2 to 3 % of the short-circuit current. xmv was later made 4 um long, because at 1 um its current density was a fifth of that of xmc and RD sat up to 150 mV above VOUT at the knee.

## Runs

`signoff sim benches/datasheet.toml short --corner tt --schematic` and `limit` at tt, ss_cold and ff_hot, with SENSE, RD and N1 saved in a copy of the run deck, on the cells as they stood, not kept.
