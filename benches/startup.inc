* CLOCK, RESET AND ENABLE
* rst_n is held low across the rising clock edges at 10 and 30 ns. en rises
* en_delay after the reset release.
.param t_release=45n
.param en_delay=0
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Rclk clk_src clk 50
Cclk clk 0 5f
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
Rrst rst_src rst_n 50
Crst rst_n 0 5f
Ven en_src 0 pwl(0 0 {t_release+en_delay} 0 {t_release+en_delay+100p} {vdd})
Ren en_src en 50
Cen en 0 5f
