# Interpolator core (pi_quad): layout record

pi_quad holds the four interpolators of the I and Q paths (ck0 = pi(a, b), ck90 = pi(c, n0),
ck270 = pi(cb, p0), ck180 = pi(ab, bb)) and a dummy pi at each end of the row. It is drawn by one
Magic script, `layout/pi_quad.tcl`, which places the kit's own transistor generators
(`sky130::sky130_fd_pr__pfet_01v8` and `..._nfet_01v8` through `magic::gencell`) and paints the
wiring, taps and pins. `make layout` runs it and writes `build/layout/pi_quad.gds`, which is not
committed. The schematic is `spice/pi_quad.spice` on top of the xschem leaf `pi`.

![pi_quad layout](pi_quad_layout.png)

The picture is made by `klayout -zz -rd gds=build/layout/pi_quad.gds -rd png=doc/pi_quad_layout.png
-r tools/plot_layout.py` from the GDS of this tree (wells, diffusion, poly, met1 to met3).

## Floorplan

The block is 89.8 x 20.1 um (1805 um2). Six pi sit side by side, each 14.3 um wide, in the order
dummy, ck0, ck90, ck270, ck180, dummy. I takes positions 1 and 4 and Q positions 2 and 3, so both
pairs have their centroid in the middle of the row. Every pi is an exact copy of the others, and
only its pin names change.

Inside a pi the transistors stand in 13 columns at a 1.1 um pitch, a pmos finger above an nmos
finger in each column. From the bottom up the block has:

| y (um) | what |
|---|---|
| 0.6 to 1.4 | vss rail on met1 over a substrate tap strip |
| 1.9 to 4.3 | nmos source/drain tracks on met2 (outp, enb, mix, nb, na) |
| 4.8 to 6.3 | nmos row, gate contacts on top |
| 6.9 to 10.5 | gate tracks on met2 (vdd tie, mix, en, b, vss tie, a, enb) |
| 11.2 to 15.1 | pmos row in the n-well, gate contacts at the bottom |
| 15.7 to 18.1 | pmos source/drain tracks on met2 (pa, pb, mix, enb, outp) |
| 18.7 to 19.5 | vdd rail on met1 over an n-well tap strip |

Source and drain strips run vertically on met1 to their track and meet it with one via. Vertical
met3 lines join the three channels for mix and enb, take each output down to its pin and bring
each input down from its pin. Every local track ends at its last via, to keep the nodes light.
The en track and the two tie tracks run the full width. The tie tracks reach the rails at both
ends of the row and hold the gates of the disable devices of branch b on. A met3 line tied to the
vss rail stands at each end of the row and at every boundary between two pi, as a shield.

Every branch device is split into two single fingers (pmos 2 x 3.4 um, nmos 2 x 1.0 um) and the
output inverter into four (pmos 4 x 2.6 um, nmos 4 x 1.0 um), all at L = 0.15 um. The columns of
one pi are

    dA  iA  iB  dB  dB  iB  iA  dA  O  O  O  O  E

where d is a disable device, i an input device, O the output inverter and E the en inverter. The
two branches are interleaved finger by finger as A B B A, so that both have one centroid. LVS
merges parallel fingers, so the schematic keeps one device for each of them.

The dummies have both inputs tied to vdd, share en with the live pi and leave their outputs
unconnected, so every live pi sees the same neighbours in poly and metal as its partner.

## Pins

Every pin is labelled on metal in the top cell. x is the centre of the pin, from the left edge.

| signal | direction | layer, edge | x (um) | description |
|---|---|---|---|---|
| a, b | in | met3, top | 18.5, 22.9 | A and B, inputs of ck0 |
| c, n0 | in | met3, top | 32.8, 37.2 | C and N0, inputs of ck90 |
| cb, p0 | in | met3, top | 47.1, 51.5 | C' and P0, inputs of ck270 |
| ab, bb | in | met3, top | 61.4, 65.8 | A' and B', inputs of ck180 |
| ck0, ck90, ck270, ck180 | out | met3, bottom | 27.3, 41.6, 55.9, 70.2 | interpolated clocks |
| en | in | met2, left | y 8.1 | enable of branch a in every pi |
| vdd, vss | supply | met1, full width | y 19.1, 1.0 | rails with their taps |

## Matching

Each input reaches its pi by the same met3 line and met2 track as its partner (a with c, b with
n0, ab with cb, bb with p0), and each output leaves by the same line, because the four pi are
copies. The C-only extraction (`signoff extract signoff/pi_quad.toml pi_quad`) confirms it: the
wiring capacitance is 5.43 fF on each of a, c, ab and cb, 5.23 fF on each of b, n0, bb and p0,
14.25 fF on each output and 16.11 fF on each mix node.

The gate channel keeps a quiet track between the two inputs and between the inputs and mix
(a, vss tie, b, en, mix), so a couples to b by 0.90 fF and each input to mix by 0.35 to 0.40 fF.
The shields between the pi matter more. Without them each output coupled by 0.13 fF into the
input line of its right-hand neighbour, so ck0 saw c and ck90 saw cb, and the extracted phase
error was 0.21 deg at ss and 0.8 GHz. With them the largest coupling from an output into
another pi is 0.012 fF, and the largest between two pi is 0.11 fF, from the enb node of one to
the na node of the next, both quiet while en is high.

## Status

| view | state | how |
|---|---|---|
| schematic | done | `spice/pi_quad.spice` and `build/sch/pi.spice` (`make netlist`) |
| layout | done | `make layout` |
| extraction | C only, 425.8 fF of wiring | `signoff run signoff/pi_quad.toml --only pex` |
| DRC | clean in KLayout's deck (one thread) and Magic's full rules | `signoff run signoff/pi_quad.toml --only drc` |
| LVS | 72 devices and 15 ports match | `signoff run signoff/pi_quad.toml --only lvs` |
| phase_error row | met at every corner | `signoff run signoff/pi_quad.toml --only spec` |

Antenna and density rules are not run on this block. The whole-circuit configuration
(vicinal_quad.toml) still simulates the schematic of pi_quad until its [[cell]] entry names this
layout.

## Bench

`benches/interp.sp` drives the extracted pi_quad alone. Two identical sources with 100 ps edges,
the second started exactly T/4 after the first, feed two chains of two inverters (0.42/1.4 um,
then 0.84/2.8 um), which make (a, ab) and (c, cb). A copy of dly_fine on (a, ab) makes (bb, b),
so b rises Dt after a as DF1 sets it, and a second copy on (c, cb) makes (p0, n0), so n0 rises
Dt after c as the calibrated replica (D = N0) sets it. With Dx1 = Dx2 and Dt = Dt' this is the
calibrated timing of the architecture's first section (C = A + T/4, N0 = C + Dt), and the ideal
ck90 - ck0 is T/4 at every corner and frequency. The driven nodes carry 4 fF of wire, the fine
delay outputs 10 fF for the next stage, and each output four sky130_fd_sc_hd__dfxtp_1 clock pins
(one instance with m = 4) on their own supply and 20 fF.

The figure is phase_err_deg = |t(ck90 rising) - t(ck0 rising) - T/4| x 360 / T at vdd/2, the
worse of the fourth and fifth periods. The bench also prints the duty cycle of ck0 and ck90 and
the spacing Dt at each pi.

## Results

All figures come from the C-only extraction of `build/layout/pi_quad.gds` as drawn by this tree's
`layout/pi_quad.tcl`, with the bench's dly_fine copies at their earlier size (Wn 1.4 / Wp 4.6 um;
the fine delay is now Wn 2.4 / Wp 8.0 um, so Dt in this bench is shorter in the final CI run),
one run each of
`signoff sim signoff/pi_quad.toml interp --corner CORNER --at fclk=F` (reltol 1e-4). CPU is the
user time of that whole command on one thread, model loading included.

| corner | fclk (GHz) | phase_err_deg | ck0 duty (%) | ck90 duty (%) | Dt (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.5 | 0.0011 | 49.99 | 49.99 | 89.9 | 20 |
| tt | 0.8 | 0.0017 | 49.99 | 49.99 | 89.9 | 17 |
| ss | 0.5 | 0.0014 | 50.23 | 50.23 | 119.9 | 24 |
| ss | 0.8 | 0.0017 | 50.36 | 50.36 | 119.9 | 19 |
| ff | 0.5 | 0.0009 | 49.91 | 49.91 | 68.0 | 24 |
| ff | 0.8 | 0.0014 | 49.86 | 49.86 | 68.0 | 19 |

`signoff run signoff/pi_quad.toml --only spec` gave the same six values (worst 0.0017 deg)
against the limit of 4 deg. 0.0017 deg is about 6 fs at 0.8 GHz, so the extracted I and Q
paths are equal to within a few femtoseconds. On the schematic (`--schematic`)
the bench gives 0.000 deg at tt, ss and ff at 0.8 GHz, because the four pi are then identical.
The bench therefore shows the layout's own share of the error. It simulates no device
mismatch.

The drawn wiring lengthens Dt. At 0.8 GHz the bench's Dt is 74.5 ps (tt), 99.1 ps (ss) and
56.9 ps (ff) on the schematic against 89.9, 119.9 and 68.0 ps extracted. Each pi input carries
5.4 fF of wire besides its gates, where the input buffer's bench assumed 4 fF for the whole
interpolator input. The calibration absorbs a longer Dt, but the delay line's shortest replica
grows with it. With the faster fine delay the whole circuit still locks at ss and 0.8 GHz on
tap 1, code 0 (top bench with the extracted core, README).

## Planted fault

`tests/faults/pi_quad_inputs_crossed.patch` swaps the two input lines of ck90 in the script's row
table, so c lands on the branch that stays on and n0 on the branch that en switches. It is the
[[fault]] of `signoff/pi_quad.toml` (built with `make layout`) and fails lvs: netgen finds the
branch nets of xck90 (pa, na, pb, nb) wired differently. With en high the two branches are
electrically alike, so the phase figure alone would not see this slip.
