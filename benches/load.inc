* LIMITING AMPLIFIER INPUT
Cla_p outp 0 100f
Cla_n outn 0 100f

* ROUTE TO THE LIMITING AMPLIFIER
Croute_p outp 0 10f
Croute_n outn 0 10f
