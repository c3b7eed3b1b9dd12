# Noise bench

The noise bench places each OTA in the closed-loop network of its integrating phase, freezes the switches, and integrates the differential output noise of a `.noise` run. The folding into the band and the kT/C terms are left to the noise post script, which the bench calls at the end with the same netlist.

It is a command bench, because the post script reads the capacitors of `dac_array`, `integrator` and `biquad` from `$SIGNOFF_NETLIST`, and a deck bench's netlist holds only the cells that its deck instantiates.

```toml
[[bench]]
name = "noise"
command = "python3 scripts/noise_bench.py"
cell = ["bias", "ota1", "ota2", "ota3", "dac_array", "integrator", "biquad"]
```

## Networks

Every capacitor value is read from the netlist at the nominal MIM corner and is rebuilt in the bench as one kit MIM instance with the netlist's layer count, so the simulation applies the corner's capacitance. Values are per side.

| OTA | Integrates in | Feedback | Inputs, on the virtual ground | Load while holding | Load while integrating |
|---|---|---|---|---|---|
| OTA1 | p2 | Cint1 | Cd, Cdamp | Cdamp, Cin | none |
| OTA2 | p2 | CA | Cin, Cf | Cc | none |
| OTA3 | p1 | CB | Cc, CF | Cf, CF | output pins, 2 pF each |

The OTA is biased from the bias cell with 10 µA into its pin. Each stage is run twice:

1. A settling transient of 50 cycles with the clocks running. The switches are ideal (100 Ω). The stage nodes are sampled 1 ns before the end of the integrating phase in the last two cycles.
2. A frozen deck with the clock ports held in the integrating state. Closed switches become 100 Ω resistors and open ones are left out. It runs an operating point and `.noise` of v(outp, outn) from 1 Hz to 10 GHz at 20 points per decade.

## Bench DC paths

With the switches frozen, the virtual grounds and some nodes inside the OTA see only capacitors and gates. Every DC path that the bench adds is noiseless (`noisy=0`), so `.noise` sees the OTA and the bias cell alone.

- Each virtual ground is tied to the opposite output through 1 GΩ and a battery equal to their settled difference.
- Nodes inside the OTA that have no DC path to a port in the frozen state are found from the netlist. A transistor counts as open when its gate is a clock port at its off level, and every other transistor counts as conducting. Each such group of nodes gets 10 MΩ to a behavioural source that holds its charge: its settled voltage plus the settled change of every node it shares a capacitor with, weighted by that capacitance. Gate capacitance is left out of the weights.

The bench probes inner nodes only through this list, so it works with any OTA that keeps the cell ports. Without the charge holders the OTA1 operating point falls to 14 mV at both outputs and the integrated noise reads 36 µV instead of 87 µV.

## Checks

The bench exits non-zero, and signoff gets no figure, when any of these holds:

| Check | Limit |
|---|---|
| ngspice exit code, an `Error` line, KLU selected, a transient operating point | any |
| change of a sampled node over the last cycle of the transient | 0.5 mV |
| outputs and virtual grounds near a rail, settled or frozen | 100 mV |
| frozen operating point against the settled transient (outputs, virtual grounds, held groups) | 5 mV |

## Figures

The bench prints `onoise_ota1` to `onoise_ota3` in V rms and `op_error_ota1_mv` to `op_error_ota3_mv`, then the post script's figures, with `inband_uv` judged by the row noise. Progress lines give the noise integrated up to 20 kHz, 1 MHz, 100 MHz and 1 GHz.

Note that the spectrum does not fall to zero at 10 GHz. Above 1 GHz the body-resistance noise of the input pair reaches the output through junction capacitance at about 0.3 nV/√Hz, which adds about 35 µV of the 87 µV of OTA1 between 1 and 10 GHz. A real sampling switch filters this, so the figure is pessimistic by that share.

Run it alone with `signoff sim CONFIG noise --corner tt`. It takes about 45 s per corner on one core. For a quick run outside signoff, pass `--dir`, `--netlist`, `--header` and `--vdd`, and `--otas` to pick stages.
