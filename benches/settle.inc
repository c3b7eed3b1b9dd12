* Settling stimulus: a full-scale step inside the modulator clip, then three stretched phases

* Regular clock until cycle measured, then a stretched p1, p2 and p1
* The first stretched phase lets every stage settle, so the step of the next phase runs between
* two settled levels. The edges fall at t_measured + 1, 2 and 3 times stretch.
.param t_measured={2n + measured*period}
.param stretch=1u
vregular clk_regular 0 pulse(0 {vdd} 2n 0.5n 0.5n {period/2-0.5n} {period})
vlate clk_late 0 pwl(0 0 {t_measured} 0 {t_measured+0.5n} {vdd} {t_measured+stretch} {vdd}
+ {t_measured+stretch+0.5n} 0 {t_measured+2*stretch} 0 {t_measured+2*stretch+0.5n} {vdd}
+ {t_measured+3*stretch} {vdd} {t_measured+3*stretch+0.5n} 0)
vhandover handover 0 pwl(0 0 {t_measured-period/4} 0 {t_measured-period/4+0.5n} 1)
bclk clk_src 0 v=v(clk_regular)*(1-v(handover))+v(clk_late)*v(handover)
rclk clk_src clk 1k

* Bit density -0.6 (one 1 in five) for 20 cycles, then +0.6 (one 0 in five)
.param t_step={2n + 20*period}
vnegative bit_negative 0 pulse(0 {vdd} 3n 0.5n 0.5n {period-0.5n} {5*period})
vpositive bit_positive 0 pulse({vdd} 0 3n 0.5n 0.5n {period-0.5n} {5*period})
vswap swap 0 pwl(0 0 {t_step+0.5n} 0 {t_step+1n} 1)

* Hold the measured cycle's bit through the stretched phases, as the modulator would
vhold hold 0 pwl(0 0 {t_measured+period/2} 0 {t_measured+period/2+0.5n} 1)
bbit bit_src 0 v=(v(bit_negative)*(1-v(swap))+v(bit_positive)*v(swap))*(1-v(hold))+{bit_hold*vdd}*v(hold)
rbit bit_src bit 1k

xdut vdd vss clk bit vrefp vrefn vcm vcmi ibias outp outn alcyra

* Start every stage at its settled level for density -0.6
.include $ROOT/benches/settle_start.inc
