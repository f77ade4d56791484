* =============================================================================================
* txdac_load.sp: on-chip 50 ohm rppd output loads
* =============================================================================================

.subckt txdac_load outp outn avdd avss
* 260 ohm/sq x 3.58/20 + 70 ohm um / 20 um = 46.5 + 3.5 = 50.0 ohm at tt
xrp avdd outp avss rppd w=20u l=3.58u
xrn avdd outn avss rppd w=20u l=3.58u
.ends
