.subckt divider VOUT FB VSS

* UPPER STRING
xru1 VOUT U1 VSS rppd w=1u l=58u      ; 15 kOhm units, 120 kOhm in all, 10 uA; the GATE standing current keeps light-load gm
xru2 U1 U2 VSS rppd w=1u l=58u      ; equal units, so the ratio is set by count
xru3 U2 U3 VSS rppd w=1u l=58u      ; equal units, so the ratio is set by count
xru4 U3 FB VSS rppd w=1u l=58u      ; equal units, so the ratio is set by count

* LOWER STRING
xrl1 FB L1 VSS rppd w=1u l=58u        ; placed alternately with the upper units
xrl2 L1 L2 VSS rppd w=1u l=58u      ; equal units, so the ratio is set by count
xrl3 L2 L3 VSS rppd w=1u l=58u      ; equal units, so the ratio is set by count
xrl4 L3 VSS VSS rppd w=1u l=58u      ; equal units, so the ratio is set by count

* FEED-FORWARD
* Matches the input gates on FB, so the 30 kOhm tap pole leaves the loop.
xcff VOUT FB cap_cmim w=14.2u l=14.2u ; 0.3 pF

.ends divider
