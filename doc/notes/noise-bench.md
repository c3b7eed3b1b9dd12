# Noise bench

The noise bench places each OTA in the switched-capacitor network that surrounds it in the channel, freezes the switches in one phase, and writes the differential output noise spectrum of a `.noise` run. The noise post script, which the bench calls at the end with the same netlist, splits each spectrum at 20 kHz, refers it to the OTA input, applies the channel's noise gains and adds the kT/C terms. The hand calculation behind the gains is in the note on in-band flicker and the channel's noise gains (noise-03).

It is a command bench, because the bench reads capacitors, wire loads and switch devices of `dac_array`, `integrator` and `biquad` from `$SIGNOFF_NETLIST`, and a deck bench's netlist holds only the cells that its deck instantiates.

```toml
[[bench]]
name = "noise"
command = "python3 scripts/noise_bench.py"
cell = ["bias", "ota1", "ota2", "ota3", "dac_array", "integrator", "biquad"]
```

## Runs

| Run | OTA | Frozen in | Feedback | On the virtual ground | Output load |
|---|---|---|---|---|---|
| ota1 | OTA1 | p2 (integrating) | Cint1 | Cd, Cdamp | wires |
| ota2 | OTA2 | p2 (integrating) | CA | Cin, Cfb | wires |
| ota3 | OTA3 | p1 (integrating) | CB | Cc, Cq | wires, output pins (2 pF each) |
| ota3_hold | OTA3 | p2 (holding) | CB | none | wires, Cfb, Cq |

Every capacitor value is read from the netlist at the nominal MIM corner and is rebuilt in the bench as one kit MIM instance with the netlist's layer count, so the simulation applies the corner's capacitance. Each switched capacitor has its own top and bottom plate node, with the switches of both phases on each plate, as the cells wire them. Bottom plates that the cells short to their twin are shorted in the bench too.

The wire loads are the `CW*` capacitors that the integrator and biquad cells carry on the output, the virtual ground and the plate nodes (510, 670 and 470 fF per side on the outputs of OTA1, OTA2 and OTA3). The bench fails when a named wire is missing or differs between the sides.

## Switches

A closed switch is a noiseless resistor of the real on-resistance of its devices, so that the switch bandwidth limits the network and kT/C is not counted twice. The bench first runs an operating point of every switch instance, copied from the netlist with its parameters at the corner, with the gate at its on level, the bulk as wired and 1 mV across the channel. Top-plate switches sit at VCMI (0.5 V) and bottom-plate and output switches at VCM. Transmission gates are measured as the pair. Open switches are left out. The settling transient uses ideal switches with the same on-resistance.

The `dac` cell is not in the bench's cell list, so the top switches and the bottom-plate short of Cd take the integrator's devices of the same role and size, and Cd's plate wires (15 and 55 fF) are left out.

Each run is done twice:

1. A settling transient of 60 cycles with the clocks running, and one of 200 cycles where the last cycle of the first still moves by more than 0.5 mV (OTA1 at ss_cold needs about 150 cycles for its input common mode). The drift check then fails a stage that still moves. The stage nodes are sampled 1 ns before the end of the frozen phase in the last two cycles.
2. A frozen deck with the clock ports held in that phase. It runs an operating point, started by `.nodeset` from every settled level it sampled, and `.noise` of v(outp, outn) from 1 Hz to 10 GHz at 20 points per decade.

Without the settled `.nodeset`, OTA3 with its 27 uA tail found a second operating point in its frozen integrating state, with the virtual ground at 1.38 V instead of 0.50 V, and the bench failed its 5 mV check.

## Bench DC paths

With the switches frozen, the virtual grounds and some nodes inside the OTA see only capacitors and gates. Every DC path that the bench adds is noiseless (`noisy=0`), so `.noise` sees the OTA and the bias cell alone.

- Each virtual ground is tied to the opposite output through a battery equal to their settled difference. In the frozen deck the battery's path is a noiseless 1 TH inductor, a short in the operating point and an open in the band (6 TΩ at 1 Hz against 3 GΩ for Cint1), and in the settling transient it is 1 GΩ. With 1 GΩ in the frozen deck too, the junction leakage of the switches and chopper at OTA1's virtual grounds (about 9 pA at ss_hot) moved vgp by 8.9 mV at ss_hot and 11.1 mV at ff_hot in the operating point, so the 5 mV check refused both corners. The clocked circuit returns that leakage every cycle, which the frozen deck cannot, so the inductor carries it instead. With it, OTA1's operating point at ss_hot lies within 0.53 mV of the settled transient (`signoff sim signoff/alcyra.toml noise --corner ss_hot` on the working tree after commit 57e6b10).
- Shorted bottom-plate pairs and open output pins get 1 GΩ to VCM.
- Nodes inside the OTA that have no DC path to a port in the frozen state are found from the netlist. A transistor counts as open when its gate is a clock port at its off level, and every other transistor counts as conducting. Each such group of nodes gets 10 MΩ to a behavioural source that holds its charge: its settled voltage plus the settled change of every node it shares a capacitor with, weighted by that capacitance. Gate capacitance is left out of the weights.

The bench probes inner nodes only through this list, so it works with any OTA that keeps the cell ports.

## Checks

The bench exits non-zero, and signoff gets no figure, when any of these holds:

| Check | Limit |
|---|---|
| ngspice exit code, an `Error` line, KLU selected, a transient operating point | any |
| a switch instance, capacitor or wire load missing from the netlist | any |
| switch on-resistance | outside 1 Ω to 1 MΩ |
| change of a sampled node over the last cycle of the transient | 0.5 mV |
| outputs and virtual grounds near a rail, settled or frozen | 100 mV |
| frozen operating point against the settled transient (outputs, virtual grounds, held groups) | 5 mV |

## Figures

The bench prints, for each run, `onoise_RUN` in V rms, `beta_RUN` and `op_error_RUN_mv`, then the post script's figures. Progress lines give the noise integrated up to 20 kHz, 1 MHz, 100 MHz and 1 GHz. The post script prints:

| Figure | Meaning |
|---|---|
| `otaN_inband_uv` | noise below 20 kHz, referred to the input by β and weighted by the gain of a slow input noise to the pins |
| `otaN_folded_uv` | variance above 20 kHz, referred to the input by β, over the OSR, times the sampled noise gain |
| `ota3_hold_uv` | OTA3's holding-phase output variance above 20 kHz over the OSR, gain 1 |
| `ktc_uv`, `hold_uv` | kT/C of the network and of the output pins |
| `inband_uv` | the power sum, judged by the row noise |

β comes from the frozen network's capacitors (feedback over feedback plus the capacitors and wire on the virtual ground). The OTA's own input capacitance is left out, which makes β and the figure slightly high.

Run it alone with `signoff sim CONFIG noise --corner tt`. It takes about 2 minutes per corner on one core. For a quick run outside signoff, pass `--dir`, `--netlist`, `--header` and `--vdd`, and `--runs` to pick runs. The post script runs only when all four runs are made.
