* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vpd vdd_pd 0 {vdd}
Ibias vdd ibias 50u
Rbias vdd ibias 1meg
