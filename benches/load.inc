* LIMITING AMPLIFIER INPUT
Cla_p outp 0 100f
Cla_n outn 0 100f
