.subckt divider VOUT FB VSS

* UPPER STRING
xru1 VOUT U1 VSS rppd w=1u l=29u      ; 7.5 kOhm units, 60 kOhm in all, 20 uA keeps the pass device fast at light load
xru2 U1 U2 VSS rppd w=1u l=29u      ; equal units, so the ratio is set by count
xru3 U2 U3 VSS rppd w=1u l=29u      ; equal units, so the ratio is set by count
xru4 U3 FB VSS rppd w=1u l=29u      ; equal units, so the ratio is set by count

* LOWER STRING
xrl1 FB L1 VSS rppd w=1u l=29u        ; placed alternately with the upper units
xrl2 L1 L2 VSS rppd w=1u l=29u      ; equal units, so the ratio is set by count
xrl3 L2 L3 VSS rppd w=1u l=29u      ; equal units, so the ratio is set by count
xrl4 L3 VSS VSS rppd w=1u l=29u      ; equal units, so the ratio is set by count

.ends divider
