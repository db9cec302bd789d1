* clocks, reset and mode, 1 ns edges, clocks through 50 ohm
vclk clksrc 0 pulse(0 {vdd} 17n 1n 1n 30.25n 62.5n)
rclk clksrc clk 50
vclki clkisrc 0 pulse(0 {vdd} {t_first} 1n 1n {t_high} {t_period})
rclki clkisrc clk_i 50
vclkq clkqsrc 0 pulse(0 {vdd} {t_first + t_quarter} 1n 1n {t_high} {t_period})
rclkq clkqsrc clk_q 50
vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
vmode chop_en 0 {vdd * chopped}
