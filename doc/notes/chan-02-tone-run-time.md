# The tone bench was too slow for CI

A 30 us run of the whole channel with transistor OTAs and a fixed bit pattern from a pulse source
took 238 s at reltol = 1e-4 and 86 s at the default reltol = 1e-3 (signoff sim, tt). The
2,304-cycle tone record planned at first (450 us) would have needed about an hour at 1e-4.

The co-simulated modulator costs another factor of 2.5. The same 30 us took 231 s with the
modulator in d_cosim, 220 s with a plain XSPICE flip-flop in its place, and 224 s with a pulse
source driving BIT while an adc_bridge still watched CLK. The cost therefore comes from the
adc_bridge on the analog clock, not from Icarus: the run takes about three times as many time
points in the first 10 ns of each phase. Slower bridge edges (2 ns) changed nothing, and a
separated pair of bridge thresholds is not an option because Verilog counts 0 to x and x to 1 as
two rising edges.

Records of 800 and then 640 cycles still ran for 25 to 30 minutes with the transistor OTAs at tt,
even on an idle core: the OTAs' internal nodes cost the solver about 2.5 times as many points as
ideal OTAs (about 10 s per simulated microsecond against 3.9 s).

The tone bench therefore records 512 cycles after 128 cycles of settling (640 cycles, 125 us) at
the default tolerance, which is the shortest record that keeps a free bin in the band. The band
then holds bins 1 and 2 (10 and 20 kHz). With the tone in bin 1, its second harmonic would fill the
last in-band bin and leave the SNDR estimate no free bin (tone_post.py stopped with a math domain
error on such a record), so the tone sits in bin 2, at 20 kHz. Its harmonics fall above the band,
where hd2_dbc to hd5_dbc report them and the distortion row judges them, and the SNDR counts the
in-band noise of bin 1 scaled to the band. The Hann window suppresses what is left of the filter's
start-up transient (time constants near 3 us) at the start of the record. The network with ideal
OTAs at the default tolerance measured 125 dB on a 2048-cycle record, so the tolerance does not
limit the 80 dB judgement.
