* Channel bench clock

* Master clock through 1 kOhm to both the modulator and the clock generator
vclk clk_src 0 pulse(0 {vdd} 2n 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src clk 1k
