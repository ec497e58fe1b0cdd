* PHOTODIODE MODEL
* Cathode on vdd_pd, a copy of vdd, so that supply power counts the IP alone.
Cpd vdd_pd iin 0.35p
Rpd vdd_pd iin 10k

* BUMP
* The pad and the route from it to the IP's iin pin, on the die's substrate.
Cbump iin 0 30f
