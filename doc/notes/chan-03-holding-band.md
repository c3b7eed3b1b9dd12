# Settling band in the holding phase

The settle benches time both phases of a stage. In the holding phase an OTA only recharges the
next stage's sampling capacitors and nets almost no step, so a band of 0.1% of the phase's own
step shrank to fractions of a microvolt and no real amplifier could meet it (settle1 with ideal
OTAs failed with a band of 0.8 nV).

The band of every phase is now 0.1% of the stage's integrating step (settle_post.py
--step-from integrating), which is the largest per-cycle step of that stage.

The first settle stimulus also kept its bit pattern running through the stretched phases, so the
DAC switched its reference plates in the middle of the stretched p1 and OTA1's held output showed
0.4 mV steps at the bit edges (the holding window of settle1 read 866 ns). The modulator never
changes BIT inside a phase, so benches/settle.inc now holds the measured cycle's bit from the end
of its p1 onwards (bit_hold in each settle deck).
