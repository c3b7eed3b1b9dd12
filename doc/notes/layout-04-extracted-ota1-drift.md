# Extracted OTA1 drifts in the noise bench

With the drawn OTA1 extracted, the noise bench stops at tt: "ota1: the transient has not settled,
its last cycle moves 8.760 mV". The settling run of the frozen OTA1 network (100 cycles, clocks
running, no input) grows differentially from 0.16 mV after 5 cycles to 234 mV after 99 cycles,
doubling about every 9 cycles. The outputs sit at 0.915 V and 0.681 V at the end while the virtual
grounds stay within 63 uV of each other.

Three hand runs of the bench's own settling deck (`ngspice` on a copy of ota1_settle.sp with
signoff's start-up file, only the ota1 subcircuit changed) narrow it down:

| OTA1 in the deck | Differential output after 20 / 60 / 99 cycles |
|---|---|
| extracted, as signoff writes it | 0.51 / 11.2 / 233.6 mV |
| extracted, only its capacitances to VDD and VSS kept | 0.51 / 11.1 / 232.4 mV |
| extracted, no parasitic capacitance | 0.0 / 0.0 / 0.0 mV |
| schematic | 0.0 / 0.0 / 0.0 mV |

The growth therefore comes from the grounded parasitics of the drawn OTA1 (177 fF on xp and xn
against the 20 fF the schematic estimated, 193 fF on sp and sn) in the network that the noise
bench builds, which holds Cd and Cdamp with their switches around OTA1. The loop1 bench on the same
extracted OTA1 gives 79.2 deg at tt with both outputs settled at 0.815 V, and in CI the whole
channel with the same extracted OTA1 gives 98.5 dB in the tone at tt and offsets from -0.8 to
5.6 mV over 20 mismatch samples, so the channel does not show the growth. Its cause in the noise
bench's network is not found yet, and the noise row gives no figure on the drawn core until it is.

## Cause and fix

The bench wired the damping capacitor the wrong way round. In the integrator cell, Cdamp of the P
side samples OUTN in p1 and gives its charge to VGP in p2, which with Cint1 from VGP to OUTP makes
the lossy integrator's negative feedback. The bench's network sampled OUTP instead, which is
positive feedback of Cdamp/Cint1 = 0.081 a cycle and doubles an error every 8.9 cycles, exactly the
growth seen. The schematic OTA1 is symmetric enough that the run never left zero, and the drawn
OTA1's small asymmetry seeded the growth. Every plate in the bench's stage table now names the
opposite output as "cross" where the cell samples it (Cdamp around OTA1, Cc and the damping Cq
around OTA3), and an unknown destination fails. The frozen networks are unchanged, because in
them these plates are loads of the output.
