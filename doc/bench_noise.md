# Phase-noise bench

ngspice has no periodic noise analysis and its devices are silent in transient, so the
phase-noise floor is an estimate built from `.noise` of each stage of the Q path biased at its
trip point (benches/noise.sp, figures by vq/noise.py). The slew rates come from the running
circuit in the same deck (code held at tap 3, code 0; the interpolator core from its extraction),
the noise from copies of the leaf cells (schematic). Both estimates turn a timing variance per
edge into a floor L = (2 pi)^2 fclk sigma^2 at 100 MHz offset, with the stages' variances added.

## Two estimates

**Wideband** (`pn_floor_wideband_dbc`). Each copy's output noise is integrated from 1 MHz to
100 GHz and divided by the stage's slew. This counts the stage's small-signal gain over its whole
bandwidth. A passing edge never sees that gain: it crosses the trip point in a few tens of ps,
while the node's time constant at the trip point is about 0.4 ns (pole near 0.4 GHz at tt). In
the interpolator copy the mix node's noise is amplified by the output inverter before it is
integrated, which is why its term dominates (16 mV rms against 2 mV for a single inverter).

**Transition** (`pn_floor_dbc`, the row's figure). For each node we take the noise current of the
devices that drive it, at the trip point, and integrate it into the node capacitance over the
transition only. With Si the white current density and C the node capacitance,
sigma_v^2 = Si dt / (2 C^2) with dt = (vdd / 2) / slew, and sigma_t = sigma_v / slew. Si / C^2
is read from the node's own spectrum above its pole, where S(f) (2 pi f)^2 is flat (5 to 30 GHz),
using ngspice's per-device spectra (pts_per_summary = 1) of the driving devices only: the output
inverters of the multiplexer and interpolator copies, the two branches at the interpolator's mix
node (counted as a node of its own). No node counts more than its noise over the whole band.
The multiplexer's transmission-gate node and the keepers are left out.

The row reads the transition estimate because it models what an edge sees. Its weak point is the
bias: the noise current is taken with the input at the trip point, while during the output's
transition the driving device has most of the supply on its gate. That is why it falls at ss
(small overdrive at 1.62 V and -20 C) while the wideband estimate is worst there.

## Results

`signoff sim signoff/vicinal_quad.toml noise --corner C --at fclk=800e6` (about 4 to 5 CPU min a
corner), runs build/runs/pn2_{tt,ss,ff}:

| corner | wideband (dBc/Hz) | transition (dBc/Hz) | jitter, transition (fs rms) |
|---|---|---|---|
| tt | -138.1 | -150.8 | 162 |
| ss | -133.0 | -155.9 | 90 |
| ff | -143.1 | -148.3 | 217 |

The stretch row (-150 dBc/Hz or lower) is met at tt and ss by the transition estimate and missed
at ff by 1.7 dB; the wideband estimate misses it everywhere. At ff the mix node's slew in the
deck is the slowest of the three corners (1.1e10 V/s), because the held code (tap 3, code 0)
leaves the Q interpolator's inputs farther apart than the calibrated ff code would.
